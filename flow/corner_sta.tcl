set corner $::env(STA_CORNER)
set report $::env(REPORTS_DIR)/7_sta_$corner.rpt

proc section {report title} {
  set file [open $report a]
  puts $file "== $title"
  close $file
}

# DESIGN
# A session with both corners drops arcs of the fast library, whose XOR and half-adder cells carry
# more timing groups than the slow one's (STA-1111), so each corner is read alone.
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(STA_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# PATHS
close [open $report w]
section $report "check_setup"
check_setup -verbose >> $report
section $report "setup"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 2 >> $report
section $report "hold"
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 2 >> $report
section $report "electrical"
report_check_types -max_slew -max_capacitance -violators >> $report

# CELLS
# Fillers, decaps and well taps are left out of the count.
set block [ord::get_db_block]
set cells 0
set cell_area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE CORE_TIEHIGH CORE_TIELOW}} {
    incr cells
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
  }
}
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]

# FIGURES
section $report "figures"
set file [open $report a]
puts $file "corner $corner"
puts $file "time_unit_s [sta::unit_scale time]"
puts $file "setup_slack [format %.3f [worst_slack -max]]"
puts $file "hold_slack [format %.3f [worst_slack -min]]"
puts $file "cells $cells"
puts $file "cell_area_um2 [format %.2f [expr {double($cell_area) / $dbu / $dbu}]]"
puts $file "core_area_um2 [format %.2f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]"
close $file

# CLOCKS
# ck4 is timed at 320 ps, a quarter of the top of band 15's control window at ss models with R and C
# at 0.8 (0.665 V, 105 C), 12.49 GHz in the divider bench on the present cells. No calibration step
# counts a faster ring. A forced band 15 skips coarse fs and is trimmed at tap 5 with fs at 64, which
# runs 12.21 GHz there (12.24 GHz in Crossings, slow_rc_low), so the window top leaves 2 % for the
# ring's mismatch. The coarse count of band 15 at tap 3, which runs at every calibration, reaches
# 11.96 GHz there, and 11.32 GHz at ff, 0.665 V and 105 C. Every other count has fs at 64 or below,
# or above 64 only because band 15 at tap 3 fell short of the target. fdiv divides the same ring by
# at least 16, so four ck4 periods bound it.
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name ck4 -period 320 [get_ports ck4]
create_clock -name fdiv -period 1280 [get_ports fdiv]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs] ;# fF

# REGISTER PORT
set register_inputs [get_ports {addr[*] wdata[*] write}]
set_input_delay -clock ref_clk -max 1600 $register_inputs
set_input_delay -clock ref_clk -min 0 $register_inputs
set_output_delay -clock ref_clk -max 1600 [get_ports {rdata[*]}]
set_output_delay -clock ref_clk -min 0 [get_ports {rdata[*]}]

# COMPARATORS
# vcmp's latches fire on the reference edge and settle within half a period.
set comparator_inputs [get_ports {above below outside}]
set_input_delay -clock ref_clk -max 2000 $comparator_inputs
set_input_delay -clock ref_clk -min 0 $comparator_inputs

# ANALOG CONTROLS
# The divider takes m3, m2 and div at the fdiv falling edge, which in lock comes half a
# reference period after the rising edge, so every control must settle by then.
set analog_outputs [get_ports {en_bias en_cp en_vco en_pre fast sel[*] band[*] code[*] fs[*] m3 m2 div[*] pfd_rst gate locked cal_fail}]
set_output_delay -clock ref_clk -max 2000 $analog_outputs
set_output_delay -clock ref_clk -min 0 $analog_outputs

# CROSSINGS
# Each synchroniser's first stage and the count that the drain handshake qualifies are bounded
# at one ck4 period, with no hold check. The raw reset reaches the reset synchronisers of all
# three clocks, so it is bounded the same way.
set crossing_bound 320

set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

set run_sample [get_pins {ck4_count.run_meta*/D}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks ref_clk] -to $run_sample
set_false_path -hold -from [get_clocks ref_clk] -to $run_sample

set echo_sample [get_pins {ck4_count.echo_meta*/D}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks ck4] -to $echo_sample
set_false_path -hold -from [get_clocks ck4] -to $echo_sample

set count_sample [get_pins {ck4_count.count*/D}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks ck4] -to $count_sample
set_false_path -hold -from [get_clocks ck4] -to $count_sample

set gray_sample [get_pins {fdiv_count_unit.gray_meta*/D}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks fdiv] -to $gray_sample
set_false_path -hold -from [get_clocks fdiv] -to $gray_sample

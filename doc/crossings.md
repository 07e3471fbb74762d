# Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the corner table that the
specification's ranges allow. The pump bench covers the bias, PFD, charge pump and preset, the loop
bench covers the oscillator's tuning sweep and the model's loop figures, and the divider bench
covers exact division. Tuning, pump and divider figures come from the schematic netlists with
estimated wire loads (wirex 1). Bandwidth, margin, lock time, jitter and spurs are model figures,
with parameters benched by the loop bench at the same crossing.

The tables were written by `dev/crossings.py report` from the run of `make -j2 crossings`, which
took 60.7 CPU minutes for the 12 bench runs, all on the same netlists (digest ad5ce470ba52 of
build/netlist and spice). Limits are the specification's rows that hold at the crossing's base
corner with single wire loads. A bench that stopped after printing some figures still has those
figures judged.

| Crossing | Models | Supply (V) | Temperature (C) | rspread | cspread |
|---|---|---|---|---|---|
| slow_cold (slow and cold) | ss | 0.665 | 0 | 1.2 | 1.2 |
| fast_hot (fast and hot at low supply) | ff | 0.665 | 105 | 0.8 | 0.8 |
| slow_rc_low (slow devices, low R and C) | ss | 0.665 | 105 | 0.8 | 0.8 |
| fast_rc_high (fast devices, high R and C) | ff | 0.735 | 0 | 1.2 | 1.2 |

## Results

### slow_cold

| Row | Figure | Value | Limit | Result |
|---|---|---|---|---|
| range_low | loop.fmin_ghz | 1.3704 | at most 4 GHz | met |
| range_high | loop.fmax_ghz | 8.7487 | at least 7.5 GHz | met |
| band_overlap | loop.overlap_pct | 12.593 | at least 3 % | met |
| bandwidth_low | loop.bw_min_mhz | 8.157 | at least 6 MHz | met |
| bandwidth_high | loop.bw_max_mhz | 9.988 | at most 12 MHz | met |
| phase_margin | loop.pm_min_deg | 60.63 | at least 55 deg | met |
| lock_time | loop.lock_time_us | 2.572 | at most 4 us | met |
| jitter | loop.jitter_ps | 2.9622 | at most 4 ps | met |
| quarter_spur | loop.spur_quarter_dbc |  | at most -40 dBc | not measured (stretch) |
| reference_spur | loop.spur_ref_dbc | -134.99 | at most -35 dBc | met (stretch) |
| divider_exact | divider.errors | 0 | at most 0 | met |

| Bench | Command | Exit | CPU minutes |
|---|---|---|---|
| pump | `python3 benches/pump.py --corner ss --wirex 1 --vdd 0.665 --temp 0` | 0 | 6.86 |
| loop | `python3 benches/loop.py --corner ss --wirex 1 --vdd 0.665 --temp 0` | 0 | 6.85 |
| divider | `python3 benches/divider.py --corner ss --wirex 1 --vdd 0.665 --temp 0` | 0 | 3.06 |

### fast_hot

| Row | Figure | Value | Limit | Result |
|---|---|---|---|---|
| range_low | loop.fmin_ghz | 3.6234 | at most 4 GHz | met |
| range_high | loop.fmax_ghz | 11.8933 | at least 7.5 GHz | met |
| band_overlap | loop.overlap_pct | 8.768 | at least 3 % | met |
| bandwidth_low | loop.bw_min_mhz | 8.668 | at least 6 MHz | met |
| bandwidth_high | loop.bw_max_mhz | 10.263 | at most 12 MHz | met |
| phase_margin | loop.pm_min_deg | 60.97 | at least 55 deg | met |
| lock_time | loop.lock_time_us | 2.552 | at most 4 us | met |
| jitter | loop.jitter_ps | 1.9763 | at most 4 ps | met |
| quarter_spur | loop.spur_quarter_dbc |  | at most -40 dBc | not measured (stretch) |
| reference_spur | loop.spur_ref_dbc | -140.04 | at most -35 dBc | met (stretch) |
| divider_exact | divider.errors | 0 | at most 0 | met |

| Bench | Command | Exit | CPU minutes |
|---|---|---|---|
| pump | `python3 benches/pump.py --corner ff --wirex 1 --vdd 0.665 --temp 105` | 0 | 6.71 |
| loop | `python3 benches/loop.py --corner ff --wirex 1 --vdd 0.665 --temp 105` | 0 | 4.97 |
| divider | `python3 benches/divider.py --corner ff --wirex 1 --vdd 0.665 --temp 105` | 0 | 3.11 |

### slow_rc_low

| Row | Figure | Value | Limit | Result |
|---|---|---|---|---|
| range_low | loop.fmin_ghz | 3.1898 | at most 4 GHz | met |
| range_high | loop.fmax_ghz | 11.9758 | at least 7.5 GHz | met |
| band_overlap | loop.overlap_pct | 3.561 | at least 3 % | met |
| bandwidth_low | loop.bw_min_mhz | 6.065 | at least 6 MHz | met |
| bandwidth_high | loop.bw_max_mhz | 8.025 | at most 12 MHz | met |
| phase_margin | loop.pm_min_deg | 58.05 | at least 55 deg | met |
| lock_time | loop.lock_time_us | 2.576 | at most 4 us | met |
| jitter | loop.jitter_ps | 1.6987 | at most 4 ps | met |
| quarter_spur | loop.spur_quarter_dbc |  | at most -40 dBc | not measured, the bench failed |
| reference_spur | loop.spur_ref_dbc |  | at most -35 dBc | not measured, the bench failed |
| divider_exact | divider.errors | 0 | at most 0 | met |

| Bench | Command | Exit | CPU minutes |
|---|---|---|---|
| pump | `python3 benches/pump.py --corner ss --wirex 1 --rspread 0.8 --cspread 0.8` | 0 | 6.59 |
| loop | `python3 benches/loop.py --corner ss --wirex 1 --rspread 0.8 --cspread 0.8` | 1 | 4.63 |
| divider | `python3 benches/divider.py --corner ss --wirex 1 --rspread 0.8 --cspread 0.8` | 0 | 3.05 |

The loop bench stopped at slow_rc_low with exit 1: `calibration does not reach a usable band and
code at N = 30`

### fast_rc_high

| Row | Figure | Value | Limit | Result |
|---|---|---|---|---|
| range_low | loop.fmin_ghz | 1.3136 | at most 4 GHz | met |
| range_high | loop.fmax_ghz | 7.5607 | at least 7.5 GHz | met |
| band_overlap | loop.overlap_pct | 26.42 | at least 3 % | met |
| bandwidth_low | loop.bw_min_mhz | 8.184 | at least 6 MHz | met |
| bandwidth_high | loop.bw_max_mhz | 10.419 | at most 12 MHz | met |
| phase_margin | loop.pm_min_deg | 60.65 | at least 55 deg | met |
| lock_time | loop.lock_time_us | 2.54 | at most 4 us | met |
| jitter | loop.jitter_ps | 3.0496 | at most 4 ps | met |
| quarter_spur | loop.spur_quarter_dbc |  | at most -40 dBc | not measured, the bench failed |
| reference_spur | loop.spur_ref_dbc |  | at most -35 dBc | not measured, the bench failed |
| divider_exact | divider.errors | 0 | at most 0 | met |

| Bench | Command | Exit | CPU minutes |
|---|---|---|---|
| pump | `python3 benches/pump.py --corner ff --wirex 1 --rspread 1.2 --cspread 1.2` | 1 | 3.58 |
| loop | `python3 benches/loop.py --corner ff --wirex 1 --rspread 1.2 --cspread 1.2` | 1 | 6.81 |
| divider | `python3 benches/divider.py --corner ff --wirex 1 --rspread 1.2 --cspread 1.2` | 0 | 4.45 |

The pump bench stopped at fast_rc_high with exit 1: `ngspice failed: doAnalyses: TRAN:  Timestep too
small; time = 4.00036e-08, timestep = 2.5e-22: trouble with node "ibp"; run simulation(s) aborted`

The loop bench stopped at fast_rc_high with exit 1: `calibration does not reach a usable band and
code at N = 30`

### Figures without a row

These figures have no row of their own in the specification. They show whether each block still
works at the crossing, and the pump figures reach the rows through the model's parameters.

| Figure | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|
| pump.cp_unit_ua | 0.923 | 1.978 | 1.961 | failed |
| pump.cp_code_range | 2.684 | 2.477 | 2.029 | failed |
| pump.cp_mismatch_pct | 0.6623 | 1.712 | 2.795 | failed |
| pump.cp_offset_ps | 0.7657 | 0.225 | 0.3922 | failed |
| pump.cp_offset_window_ps | 3.085 | 2.221 | 1.57 | failed |
| pump.pfd_ref_lead_ps | 99.85 | 99.96 | 99.84 | failed |
| pump.pfd_div_lead_ps | -100.3 | -100.7 | -100.6 | failed |
| pump.pfd_reset_min_ps | 63.41 | 41.89 | 58.31 | failed |
| pump.pfd_reset_ps | 63.69 | 42.24 | 58.72 | failed |
| pump.cp_leak_hot_na | 1.623 | 1.76 | 1.623 | failed |
| pump.preset_leak_na | 0.1225 | 1.639 | 1.067 | failed |
| pump.bias_start_ns | 26.22 | 9.887 | 16.31 | failed |
| pump.preset_settle_ns | 121.6 | 52.1 | 57.91 | failed |
| pump.preset_centre_frac | 0.4616 | 0.4463 | 0.3654 | failed |
| pump.cp_start_ns | 0.5 | 0.5 | 0.5 | failed |
| pump.cp_dump_mv | -4.953 | -7.506 | -10.93 | failed |
| pump.pump_uw | 42.11 | 90.15 | 86.12 | failed |
| loop.band_7g5 | 15 | 9 | 9 | 15 |
| loop.vctrl_7g5_v | 0.2951 | 0.2933 | 0.3818 | 0.5268 |
| loop.kvco_7g5_ghz_per_v | 7.312 | 5.019 | 3.471 | 7.391 |
| loop.drift_below_pct | 7.937 | 5.927 | 8.239 | 31.8 |
| loop.drift_above_pct | 5.326 | 3.707 | 3.353 | 0.81 |
| loop.step_min_pct | 10.44 | 5.574 | 6.792 | 9.039 |
| loop.step_max_pct | 11.86 | 8.154 | 9.115 | 9.475 |
| loop.tuning_min_pct | 26.71 | 16.57 | 11.23 | 47.83 |
| loop.tuning_max_pct | 31.45 | 18.57 | 13.16 | 51.28 |
| loop.slope_ratio_worst | 0.9122 | 0.9567 | 0.9278 | 0.9402 |
| loop.buf_duty_pct_band0 | 50.81 | 50.93 | 50.66 | 50.98 |
| loop.buf_duty_pct_band15 | 51.54 | 52.14 | 52.1 | 51.55 |
| loop.icp_code6_ua | 12.58 | 26.26 | 24.41 | 12.81 |
| loop.offset_ps | 0.76 | 0.225 | 0.393 | 0.4 |
| loop.leakage_na | -0.002 | -0.002 | -0.001 | -0.003 |
| loop.code_min | 5 | 8 | 14 | 3 |
| loop.code_max | 7 | 9 | 15 | 6 |
| loop.bw_max_icp_held_mhz | 9.8 | 16.17 | 11.99 | 10.27 |
| loop.pm_min_icp_held_deg | 56.57 | 60.97 | 58.05 | 56.61 |
| divider.periods | 10 | 10 | 10 | 10 |
| divider.power_mw | 0.5984 | 0.9166 | 0.5305 | 1.472 |

## Findings

Every block works at slow_cold and fast_hot, and every row that the benches print is met there.
At the two passive crossings every printed row is met as well, but calibration fails at the top
of the modulus range, so the loop bench stops in its spur estimate, and the pump bench stops on a
convergence stall at fast_rc_high. No cell was changed for this record. The calibration results
below come from `model.calibrate` over N = 16 to 30 on the parameter file that the loop bench
wrote in its folder under build/hand (for example loop_ss_v0.665_t105_r0.8_c0.8_w1), so they are
model figures.

### Trim saturation at slow_rc_low

- The trim saturates at N = 18, 23, 25 and 27 to 30, which sets cal_fail. The logic then keeps
  the nearest band and code and still closes the loop, and the spur estimate refuses such a lock
  point, which is why the loop bench exits 1.
- The cause is a low oscillator gain. At ss models, 105 C and R and C at 0.8 a band tunes only
  11.2 to 13.2 %, and Kvco at 7.5 GHz is 3.47 GHz/V in band 9 (7.31 GHz/V at slow_cold). The
  count difference between the trim taps is then too small for 23 units.
- The pump's code range is compressed as well. Code 15 gives 31.9 uA against 15.7 uA at code 0,
  a ratio of 2.03 where exact units give 23/8, so code 15 falls about 13 uA short of the 45 uA
  that 23 units would give. bandwidth_low is met by 1 % (6.065 MHz at N = 30, code 15).
- A mend needs more tuning per band at the hot end with low R, or a code range that reaches
  further (a wider code or a larger unit), and top codes that keep their units at 0.665 V and
  105 C.

### Top band at fast_rc_high

- At ff models, 0.735 V, 0 C and R and C at 1.2, band 15 reaches 7.56 GHz only at the top of
  the control window, so range_high is met by 0.8 %. At the search tap (0.365 V) band 15 runs at
  6.27 GHz, the band search finds every target from N = 26 up beyond the top band, and cal_fail
  is set for N = 26 to 30. The loop bench exits 1 in its spur estimate at N = 30.
- The 7.5 GHz lock point sits at vctrl 0.527 V in band 15 with 0.81 % of drift room above it.
- The ring's bias and V-to-I currents scale with 1/R and its band capacitors with C, so this
  crossing is the slowest of all. The low end has little room to give, because fmin is 3.62 GHz
  at fast_hot and 3.19 GHz at slow_rc_low, so the bands cannot simply move up by the 20 % that
  band 15 lacks at the search tap. A mend needs about 10 % more span over the 16 bands, or a
  ring current that follows the resistor spread less.

### Pump bench stall at fast_rc_high

- The preset-taps deck of the pump bench stopped with "Timestep too small" at the enable edge
  (40 ns, trouble at ibp). That deck has no step ceiling. Run alone, the same deck stalls in the
  same way at the ff corner's own R and C (0.8), so the stall is not due to the crossing.
- With a 10 ps ceiling on that deck (and with 5 ps and 1 ps) the deck runs. The whole pump
  bench with the 10 ps ceiling, run from a scratch copy of the tree with the same pump cells, ran
  to the end at fast_rc_high in 8.3 CPU minutes: unit 0.93 uA, code range 2.76, offset 0.40 ps
  at mid window and 3.59 ps at worst over the window, PFD reset pulse 40.1 to 40.3 ps, leakage
  at 105 C 1.76 nA, preset settling 110 ns. The 10 ps ceiling went into benches/pump.py after
  this record, so the record above is of the bench without it.

### Other observations

- The PFD reset pulse runs from 41.9 ps (fast_hot) to 63.7 ps (slow_cold), inside the spread
  already listed as open for the ss and ff corners.
- band_overlap at slow_rc_low is 3.56 % against 3 %, the smallest margin of any met row here.
- Drift room above the 7.5 GHz lock point is 5.3 % at slow_cold, 3.7 % at fast_hot, 3.4 % at
  slow_rc_low and 0.81 % at fast_rc_high.
- The divider counted exactly at every crossing. At fast_rc_high two of its runs (the 3.5 GHz
  pre-run and the 9.1 GHz run) stalled and were rerun at a finer step by the bench, and that
  bench run took 4.45 CPU minutes against about 3.1 elsewhere.

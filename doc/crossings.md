# Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the corner table that the
specification's ranges allow. The pump bench covers the bias, PFD, charge pump and preset, the loop
bench covers the oscillator's tuning sweep and the model's loop figures, and the divider bench
covers exact division. Tuning, pump and divider figures come from the schematic netlists with
estimated wire loads (wirex 1). Bandwidth, margin, lock time, jitter and spurs are model figures,
with parameters benched by the loop bench at the same crossing.

The tables were written by `dev/crossings.py report` from the run of `make -j3 crossings`, which
took 101.3 CPU minutes for the 12 bench runs, all on the same netlists (digest 5676cba5e39d of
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
| range_low | loop.fmin_ghz | 1.4013 | at most 4 GHz | met |
| range_high | loop.fmax_ghz | 8.8547 | at least 7.5 GHz | met |
| band_overlap | loop.overlap_pct | 11.971 | at least 3 % | met |
| bandwidth_low | loop.bw_min_mhz | 8.23 | at least 6 MHz | met |
| bandwidth_high | loop.bw_max_mhz | 9.898 | at most 12 MHz | met |
| phase_margin | loop.pm_min_deg | 60.69 | at least 55 deg | met |
| lock_time | loop.lock_time_us | 3.256 | at most 4 us | met |
| jitter | loop.jitter_ps | 3.0365 | at most 4 ps | met |
| quarter_spur | loop.spur_quarter_dbc |  | at most -40 dBc | not measured (stretch) |
| reference_spur | loop.spur_ref_dbc | -130.4 | at most -35 dBc | met (stretch) |
| divider_exact | divider.errors | 0 | at most 0 | met |

| Bench | Command | Exit | CPU minutes |
|---|---|---|---|
| pump | `python3 benches/pump.py --corner ss --wirex 1 --vdd 0.665 --temp 0` | 0 | 15.19 |
| loop | `python3 benches/loop.py --corner ss --wirex 1 --vdd 0.665 --temp 0` | 0 | 6.84 |
| divider | `python3 benches/divider.py --corner ss --wirex 1 --vdd 0.665 --temp 0` | 0 | 5.66 |

### fast_hot

| Row | Figure | Value | Limit | Result |
|---|---|---|---|---|
| range_low | loop.fmin_ghz | 3.7662 | at most 4 GHz | met |
| range_high | loop.fmax_ghz | 12.192 | at least 7.5 GHz | met |
| band_overlap | loop.overlap_pct | 7.713 | at least 3 % | met |
| bandwidth_low | loop.bw_min_mhz | 8.268 | at least 6 MHz | met |
| bandwidth_high | loop.bw_max_mhz | 9.806 | at most 12 MHz | met |
| phase_margin | loop.pm_min_deg | 60.71 | at least 55 deg | met |
| lock_time | loop.lock_time_us | 3.304 | at most 4 us | met |
| jitter | loop.jitter_ps | 1.9409 | at most 4 ps | met |
| quarter_spur | loop.spur_quarter_dbc |  | at most -40 dBc | not measured (stretch) |
| reference_spur | loop.spur_ref_dbc | -112.34 | at most -35 dBc | met (stretch) |
| divider_exact | divider.errors | 0 | at most 0 | met |

| Bench | Command | Exit | CPU minutes |
|---|---|---|---|
| pump | `python3 benches/pump.py --corner ff --wirex 1 --vdd 0.665 --temp 105` | 0 | 14.96 |
| loop | `python3 benches/loop.py --corner ff --wirex 1 --vdd 0.665 --temp 105` | 0 | 5.47 |
| divider | `python3 benches/divider.py --corner ff --wirex 1 --vdd 0.665 --temp 105` | 0 | 3.50 |

### slow_rc_low

| Row | Figure | Value | Limit | Result |
|---|---|---|---|---|
| range_low | loop.fmin_ghz | 3.4247 | at most 4 GHz | met |
| range_high | loop.fmax_ghz | 12.5157 | at least 7.5 GHz | met |
| band_overlap | loop.overlap_pct | 1.556 | at least 3 % | missed |
| bandwidth_low | loop.bw_min_mhz | 5.732 | at least 6 MHz | missed |
| bandwidth_high | loop.bw_max_mhz | 7.28 | at most 12 MHz | met |
| phase_margin | loop.pm_min_deg | 57.38 | at least 55 deg | met |
| lock_time | loop.lock_time_us | 3.48 | at most 4 us | met |
| jitter | loop.jitter_ps | 1.7907 | at most 4 ps | met |
| quarter_spur | loop.spur_quarter_dbc |  | at most -40 dBc | not measured, the bench failed |
| reference_spur | loop.spur_ref_dbc |  | at most -35 dBc | not measured, the bench failed |
| divider_exact | divider.errors | 0 | at most 0 | met |

| Bench | Command | Exit | CPU minutes |
|---|---|---|---|
| pump | `python3 benches/pump.py --corner ss --wirex 1 --rspread 0.8 --cspread 0.8` | 0 | 13.86 |
| loop | `python3 benches/loop.py --corner ss --wirex 1 --rspread 0.8 --cspread 0.8` | 1 | 5.35 |
| divider | `python3 benches/divider.py --corner ss --wirex 1 --rspread 0.8 --cspread 0.8` | 0 | 3.63 |

The loop bench stopped at slow_rc_low with exit 1: `calibration does not reach a usable band and
code at N = 30`

### fast_rc_high

| Row | Figure | Value | Limit | Result |
|---|---|---|---|---|
| range_low | loop.fmin_ghz | 1.374 | at most 4 GHz | met |
| range_high | loop.fmax_ghz | 7.7423 | at least 7.5 GHz | met |
| band_overlap | loop.overlap_pct | 25.141 | at least 3 % | met |
| bandwidth_low | loop.bw_min_mhz | 8.014 | at least 6 MHz | met |
| bandwidth_high | loop.bw_max_mhz | 9.779 | at most 12 MHz | met |
| phase_margin | loop.pm_min_deg | 60.52 | at least 55 deg | met |
| lock_time | loop.lock_time_us | 3.376 | at most 4 us | met |
| jitter | loop.jitter_ps | 3.1264 | at most 4 ps | met |
| quarter_spur | loop.spur_quarter_dbc |  | at most -40 dBc | not measured (stretch) |
| reference_spur | loop.spur_ref_dbc | -134.61 | at most -35 dBc | met (stretch) |
| divider_exact | divider.errors | 0 | at most 0 | met |

| Bench | Command | Exit | CPU minutes |
|---|---|---|---|
| pump | `python3 benches/pump.py --corner ff --wirex 1 --rspread 1.2 --cspread 1.2` | 0 | 14.14 |
| loop | `python3 benches/loop.py --corner ff --wirex 1 --rspread 1.2 --cspread 1.2` | 0 | 6.89 |
| divider | `python3 benches/divider.py --corner ff --wirex 1 --rspread 1.2 --cspread 1.2` | 0 | 5.80 |

### Figures without a row

These figures have no row of their own in the specification. They show whether each block still
works at the crossing, and the pump figures reach the rows through the model's parameters.

| Figure | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|
| pump.cp_unit_ua | 0.8977 | 1.977 | 1.814 | 1.011 |
| pump.cp_code_range | 2.652 | 2.513 | 2.281 | 2.697 |
| pump.cp_mismatch_pct | 0.347 | -2.228 | -3.687 | 0.2139 |
| pump.cp_offset_ps | 1.023 | 1.155 | 1.171 | 0.5813 |
| pump.cp_offset_window_ps | 3.572 | 3.336 | 3.404 | 4.187 |
| pump.pfd_ref_lead_ps | 99.81 | 100 | 99.84 | 99.94 |
| pump.pfd_div_lead_ps | -100.4 | -100.9 | -100.8 | -100.5 |
| pump.pfd_reset_min_ps | 63.73 | 42.22 | 58.51 | 40.54 |
| pump.pfd_reset_ps | 64.07 | 42.65 | 59.01 | 40.83 |
| pump.cp_leak_hot_na | 0.0494 | 0.05201 | 0.129 | 0.002899 |
| pump.preset_leak_na | 0.02966 | 2.581 | 1.36 | 0.09447 |
| pump.bias_start_ns | 10.93 | 7.491 | 8.617 | 3.68 |
| pump.preset_settle_ns | 188 | 78.14 | 96.32 | 159.8 |
| pump.preset_centre_frac | 0.494 | 0.4732 | 0.4827 | 0.4857 |
| pump.cp_start_ns | 148.5 | 68.5 | 136.5 | 76.5 |
| pump.cp_dump_mv | -1.961 | -4.324 | -5.128 | -1.445 |
| pump.pump_uw | 70.53 | 150.8 | 141.2 | 85.98 |
| loop.band_7g5 | 15 | 8 | 9 | 15 |
| loop.vctrl_7g5_v | 0.2779 | 0.3488 | 0.2445 | 0.5016 |
| loop.kvco_7g5_ghz_per_v | 6.605 | 4.508 | 2.825 | 7.261 |
| loop.drift_below_pct | 6.147 | 8.726 | 1.676 | 28.94 |
| loop.drift_above_pct | 6.616 | 6.512 | 0.107 | 3.231 |
| loop.step_min_pct | 10.43 | 5.537 | 6.608 | 9.017 |
| loop.step_max_pct | 11.84 | 8.133 | 9.093 | 9.462 |
| loop.tuning_min_pct | 25.8 | 15.32 | 9.166 | 45.27 |
| loop.tuning_max_pct | 30.4 | 17.19 | 10.84 | 48.49 |
| loop.slope_ratio_worst | 0.9036 | 0.9479 | 0.9066 | 0.9396 |
| loop.buf_duty_pct_band0 | 50.79 | 50.92 | 50.63 | 50.96 |
| loop.buf_duty_pct_band15 | 51.53 | 52.17 | 52.12 | 51.56 |
| loop.icp_code6_ua | 12.14 | 26.23 | 23.38 | 13.72 |
| loop.offset_ps | 1.02 | 1.154 | 1.171 | 0.579 |
| loop.leakage_na | -0.002 | 0.052 | 0.129 | -0.003 |
| loop.code_min | 6 | 8 | 15 | 2 |
| loop.code_max | 8 | 10 | 15 | 6 |
| loop.bw_max_icp_held_mhz | 9.703 | 15.33 | 10.6 | 9.574 |
| loop.pm_min_icp_held_deg | 56.68 | 60.71 | 57.38 | 56.36 |
| divider.periods | 8 | 8 | 8 | 8 |

## Findings

The record is of the cells with the fs DAC, its thermometer switches at 8 fins, the tap string and
vcmp, and the calibration with coarse and fine fs. Every block works at slow_cold, fast_hot and
fast_rc_high, and every row that the benches print is met there. At slow_rc_low the loop bench
stops because calibration fails at every modulus. The calibration results below come from
`model.calibrate` over N = 16 to 30 on the parameter file that the loop bench wrote in its folder
under build/hand (loop_ss_v0.665_t105_r0.8_c0.8_w1), so they are model figures.

### Top band at fast_rc_high, now met

- Coarse fs moves the whole bank toward the target before band search, so band 15 at the search
  tap no longer stops calibration for N = 26 to 30. range_high is met at 7.74 GHz, lock time
  is 3.38 us at N = 30, and the trimmed code runs 2 to 6.
- The 7.5 GHz lock point still sits high in band 15 (vctrl 0.50 V), with 3.2 % of drift room above
  it.

### Trim saturation at slow_rc_low

- At ss models, 105 C, 0.665 V and R and C at 0.8 the trim saturates at code 15 for every N from 16
  to 30 (fs 28 to 36), which sets cal_fail. bandwidth_low is missed at 5.73 MHz and band_overlap at
  1.56 %, against 3.56 % in the record before the fs DAC.
- The cause is the oscillator's gain. The fixed share carries 91 % of the ring current at this
  crossing (74 to 85 % at tt, ss and ff), because both the DAC and the bias scale with 1/R while
  the V-to-I share at the hot end does not, so a band tunes only 9.2 to 10.8 % and Kvco at 7.5 GHz
  is 2.8 GHz/V in band 9. The count difference between the trim taps is then too small for the
  code range.
- Two attempts are recorded. Coarse and fine fs (the present calibration) did not lift the gain,
  since fs moves the fixed share only by about 1.2 % of frequency a code. With the thermometer
  switches at 4 fins the line also fell from code 55 to 56 here, which stopped the loop bench
  before calibration; the switches at 8 fins mended that (the line now rises at every code) and
  left the trim saturated.
- The third attempt, run by hand and not adopted, took the V-to-I degeneration rdeg from 1200 to
  800 ohm (`python3 benches/loop.py --corner ss --wirex 1 --rspread 0.8 --cspread 0.8` on a scratch
  copy of this commit with that one resistor changed). At this crossing the fixed share fell to
  77 %, a band tuned 11.6 to 13.7 %, band_overlap rose to 4.04 % and bandwidth_low to 7.15 MHz, and
  calibration failed only at N = 27, 29 and 30 (code 15). At tt and ff the trim then sat at codes
  2 to 3 and 2, with Kvco at 7.5 GHz of 8.8 and 9.6 GHz/V, so the pump's code range would have to
  move down with it. This is the best figure so far.
- A mend needs a fixed share that follows the resistor spread less than the V-to-I share does,
  or more V-to-I range at the hot end together with a pump code range that follows it.

### Divider bench at slow_rc_low

- The 14.08 GHz count stopped once on a last fdiv edge beyond the record's last input edge. The
  count now leaves out such an edge, and the divider counted exactly at every crossing.

### Other observations

- The pump bench ran at every crossing. Its mismatch is -3.7 % at slow_rc_low and -2.2 % at
  fast_hot against the 2 % budget, and the offset over the window reaches 4.2 ps at fast_rc_high.
- Drift room above the 7.5 GHz lock point is 6.6 % at slow_cold, 6.5 % at fast_hot, 0.1 % at
  slow_rc_low and 3.2 % at fast_rc_high.

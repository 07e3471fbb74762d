Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and who
were given only the requirements and the plan. Each finding below is a failing case worked
through the plan by hand or by a small script. A second review of the same plan added cases S1
to S4. The last column names the bench or run that must show the fault stays fixed, or says
plainly that it is not built yet. Items that are not built yet also stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - The second divide-by-2, clocked by the 25 % pulses of the first, stops in their dead
       gaps at the low end of the range (Design of a 5.8 GHz Multi-Modulus Prescaler, section
       5.1). Band 0 at ff miscounts.
     - The second stage is clocked by complementary 50 % signals from matched OR gates of
       phases 2 and 3, and 4 and 1.
     - divider bench: exact N at 3.5 GHz and 9.1 GHz at every corner (rows divider_exact,
       divider_exact_wire2x).
   * - R2
     - serious
     - Binary band capacitors give a 6 % top step and 2.8 % overlap, and a search at mid window
       can keep a band that cannot reach N = 30.
     - Equal-ratio band steps, at least 12 % tuning and 5 % overlap per band; equal 32-cycle
       windows on ck4 and a final comparison with the neighbouring band.
     - loop bench rows range_low, range_high, band_overlap at every corner and both wire
       loads; logic bench cases lock_ss_27, lock_ss_29, lock_ss_30, lock_ff_27, lock_ff_29,
       lock_ff_30.
   * - R3
     - serious
     - Counting fdiv at N = 16 gives 8.7 to 18 % per count, and the trim cannot see the bias
       current, so bandwidth lands at 5.4 MHz at ff and 12.3 MHz at ss.
     - Count ck4, and spread the trim taps by a mirrored bias current in resistors of the
       filter's kind.
     - loop bench rows bandwidth_low, bandwidth_high at every corner and both wire loads;
       logic bench case checking the RTL's trim code against the model's rule.
   * - R4
     - serious
     - The trim measures the secant slope while the loop sees the local slope, which varies by
       ten times in a lightly starved ring.
     - Source-degenerated V-to-I ahead of the starved stages.
     - loop bench prints slope_ratio_worst (1.11 to 1.15 at tt, ss and ff); the model takes
       the local slope of the benched curve at the lock point.
   * - R5
     - serious
     - With C1/C2 near 24 and each passive at its worst spread, the phase margin is 54.2 deg.
     - C2 = 0.3 pF (C1/C2 near 40), sampling modelled as exp(-s T/2).
     - loop bench rows phase_margin, phase_margin_wire2x at every corner.
   * - R6
     - serious
     - A modulus written on the reference edge, where fdiv sits, gives one cycle of any N from
       16 to 31. A target out of the band's reach rails vctrl while lock stays set.
     - Retime the modulus on the falling edge of fdiv; relock in the band or calibrate again.
       fdiv is the first divide-by-2/3 cell's modout inverted, so it falls one multiplexer
       period before it rises, while neither cell is deciding on a swallow.
     - divider bench: a modulus change launched at an fdiv rising edge, at every corner (row
       divider_exact); logic bench cases step_write_16, step_write_29 and write_leaves_band.
   * - R7
     - moderate
     - Sampling the fdiv count at the reference edge needs a one-count tolerance, so a band
       0.5 % short holds the lock flag while it slips.
     - Sample at the reference falling edge and demand exact counts.
     - logic bench case band_short.
   * - R8
     - moderate
     - 5 % pump mismatch, 40 nA of leakage and 2 ps of skew give 12 ps of static offset.
     - Up and dn within 2 %, reset at most 60 ps, leakage at most 10 nA at 105 C.
     - lock bench rows lock_typical and lock_corners; the pump hand bench prints mismatch and
       leakage.
   * - R9
     - moderate
     - At 1.0 ps sigma the worst of 120 spacings exceeds 3 ps in a quarter of runs; a 53 %
       duty mean exceeds 55 % in 17 % of runs.
     - Spacing sigma at most 0.75 ps (ten fins or more in the divide-by-2 stages), duty mean
       48 to 52 %.
     - spacing bench rows phase_spacing, phase_spacing_samples, phase_spacing_wire2x and duty
       bench rows duty_low, duty_high, duty_samples and their wire2x rows, 30 fixed seeds at
       every corner and both wire loads; fault div2_weak_phase (one weak pull-up in the
       divide-by-2 cell) must fail phase_spacing.
   * - R10
     - moderate
     - The plan's benches add to 337 CPU minutes.
     - CPU budgets per bench, and the two-run form at a corner whose transistor run exceeds
       30 minutes.
     - CI wall time recorded in the README.
   * - R11
     - minor
     - The fdiv counter was timed at 250 MHz and overflows above 8 GHz.
     - Time the ck4 counter at its highest rate and size it for the largest count.
     - flow bench rows flow_setup_slack and flow_hold_slack with ck4 timed at 414 ps; a trim in
       a forced band 15 at ss drives ck4 at 404 ps, which stands in signoff/pending.
   * - R12
     - minor
     - Closing the loop from the high trim preset slips about 1.4 cycles and lock takes 3.6 to
       3.9 us.
     - Preset to the tap interpolated from the two trim counts.
     - loop bench rows lock_time, lock_time_wire2x at every corner.
   * - S1
     - serious
     - A band chosen at 0 C or one supply has about 0.5 % of range left for drift, and a 5 %
       supply change alone moves a lightly starved ring by more, so lock is lost after the
       chip heats. Every row passes because each corner calibrates at its own conditions.
     - Size each band's tuning to hold lock over the full temperature and supply range after
       calibration at either extreme.
     - drift bench (ends at 0 C and 105 C with 0.665 V and 0.735 V in both pairings, tt, ss and
       ff, benched in the same run): row drift_lock_held, met with tracking (0 of 180 cases lose
       lock); rows drift_relock_failures, drift_relock_cases and drift_relock_time show that
       after a drift too fast to track the logic confirms each loss and locks again with clk_out
       low (logic against the model).
   * - S2
     - serious
     - With the select registers clocked by output edges, the select delay must lie between T
       and 2T, which no delay meets from 4.0 to 7.5 GHz, so phase switching adds false edges.
     - Each select register is clocked by the OR of the two phases its select does not switch,
       so a select changes only while both phases it switches are low, a fixed gate delay after
       that window opens, at any input frequency.
     - divider bench: exact N at 3.5 GHz and 9.1 GHz for N = 16, 29 and 30 and across a modulus
       change, at every corner (row divider_exact).
   * - S3
     - serious
     - A 250 MHz step that forces a new band search sends clk_out to the middle band (about
       6.5 GHz) for at least 32 reference cycles while the cores expect 4.25 GHz.
     - A glitch-free gate in the buffer holds clk_out low from before calibration until lock
       (port gate, a latch transparent while the clock is low feeding a NAND).
     - logic bench case write_leaves_band (clk_out held low through the new calibration) and
       the bench's watch that the gate stays low during every calibration.
   * - S4
     - serious
     - A modulus written during gain trim or before the lock flag closes the loop in a band
       that cannot reach the new target, and nothing starts a new calibration.
     - The logic latches the target when calibration starts and calibrates again whenever the
       modulus register differs from it before lock.
     - logic bench cases of writes during search, trim and settling.

Review of the first loop
------------------------

The first loop on transistors was read as netlists and plots, its sign-off run was repeated on a
clean clone, and the loop and divider benches were run at two crossings. These findings are
repairs of the built design, not new limits.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - serious
     - Bands of 30 to 56 % on binary capacitors put Kvco near 10 GHz/V at 7.5 GHz, so the loop
       crosses over near 35 MHz at any pump code, and a ring of 0.16 to 0.38 mW cannot meet its
       jitter share.
     - Thermometer band bank in equal ratios near 9 %, 25 to 30 % of tuning a band, light
       starving with a filtered fixed share, ring power for the jitter share, pump unit from
       the benched gain.
     - loop bench: rows range_low, range_high, band_overlap, bandwidth_low, bandwidth_high,
       phase_margin at every corner and both wire loads; it prints Kvco, each band step, each
       band's tuning and ring power.
   * - F2
     - serious
     - The locked loop sat 7 ps off at tt and 11 ps at ss against a 5 ps budget, so lock_corners
       missed at ss.
     - Cause found on the pump bench as net charge per cycle at zero phase and fixed in the
       pump (see the design failures).
     - pump hand bench offset at every corner; lock bench rows lock_typical, lock_corners,
       lock_settle.
   * - F3
     - moderate
     - At ff models, 0.665 V and 105 C the first fdiv edge at 9.1 GHz came 10.5 input periods
       in, the modulus sequence shifted by one period and the divider bench stopped.
     - The modulus changes are placed from measured fdiv edges.
     - divider bench at every corner and at the crossings (rows divider_exact,
       divider_exact_wire2x).
   * - F4
     - moderate
     - A lock run retried at a finer step did not rerun the pre-run that placed the reference,
       so the step came out at 479 ps at ff.
     - Each retry reruns the pre-run and the main run together.
     - lock bench rows lock_step and lock_settle_step.
   * - F5
     - moderate
     - The leaf cells were written by a schematic generator from text descriptions.
     - The generator and descriptions are gone, and xschem/cells holds the hand-edited
       sources; the reworked cells are drawn as circuits.
     - make netlists builds every cell from xschem/cells; vco.sch and cp.sch are drawn with
       wires and labelled groups, and are left to be read at the next review.
   * - F6
     - minor
     - The loop bench loaded the split with gate stand-ins, and the lock bench imported the loop
       bench.
     - The split drives the real first divide-by-2, and what benches share is in the waiquad
       package.
     - loop bench; lock bench.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - V1
     - serious
     - The pump had been sized for 8.5 MHz of crossover, but the bandwidth row is the
       closed-loop -3 dB point, which lies about 1.4 times above crossover. Code 8 was not the
       centre of the code range, so the ss part saturated the code.
     - Crossover near 6 MHz (8.5 MHz at -3 dB), nominal part near code 6, the geometric centre
       of 8 to 23 units, unit from the benched Kvco, leakage at most 3 nA.
     - loop bench rows bandwidth_low, bandwidth_high, phase_margin at every corner; logic bench
       cases with the ss and ff parameter sets.
   * - V2
     - serious
     - Sixteen bands of 7 to 9 % steps with 18 to 22 % tuning span only 4.44 at tt against
       4.52 needed, and the drift room falls to 1.2 % with the centre tap at a third of the
       window.
     - Steps near 9 % and 25 to 30 % a band, centre tap within 10 % of the window's middle,
       at least 5 % of drift room.
     - loop bench rows range_low, range_high, band_overlap at every corner and both wire
       loads; it prints the drift room at the 7.5 GHz lock point.
   * - V3
     - serious
     - The fixed share mirrors the 10 uA bias about 170 to 1, so the bias's thermal noise
       reaches the ring unattenuated and alone gives 7 to 9 ps of jitter.
     - RC filter of 200 kHz or below on the mirror line, shorted at start-up (port fast), and
       a 4 us wait before band search.
     - The logic's start-up sequence in the logic bench. Loop bench rows jitter and
       jitter_wire2x (model estimate from the ISF and .noise), which print the bias's share.
   * - V4
     - moderate
     - A one-step modulus write while locked always recalibrated, because the register was
       compared with the target of the last calibration.
     - Latch the new target when a write is accepted while locked, and decide the same-band
       case from the band's reach along the trim slope, with clk_out running.
     - logic bench cases of one-step writes at N = 16 and 29 while locked.
   * - V5
     - serious
     - With a loop of 8.5 MHz the whole transistor run at ss needs 0.8 to 0.95 us, 64 to 75
       CPU minutes, and the CPU ceiling did not count both wire loads.
     - The specification's two-run form at every corner whose whole run passes 30 minutes;
       power from the hold run; both wire loads in the ceiling.
     - lock bench rows lock_settle, lock_settle_step, lock_hold_count, lock_hold_sign at every
       corner; CPU minutes of each bench in the README.

Findings of the mismatch, noise and drift benches
-------------------------------------------------

These came out of the benches added with the doubled wire loads: the spacing and duty benches
under mismatch, the jitter estimate, the drift case and the crossings run. Like the findings of
the first loop they are repairs or open faults of the built design, not new limits.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - W1
     - serious
     - The first jitter estimate was 4.84 ps at tt and 5.23 ps at ff, over the 4 ps row, with
       93 % from the oscillator's bias lines: the fixed-share filter resistor on ibf, which moves
       the ring about 12 times as hard as vctrl, and the footer mirror's noise on nb.
     - cf from 2 pF to 20 pF, and the footer mirror from 40 and 20 fins to 160 and 80 at the
       same nb.
     - loop bench rows jitter and jitter_wire2x at every corner, with each source's share.
   * - W2
     - serious
     - A band just past its reach flapped between lock and loss with clk_out running, because
       one clean window after a missed one sent the logic back to acquisition.
     - The loss state watches 64 windows, and a further missed window confirms the loss and
       recalibrates with clk_out low.
     - drift bench rows drift_relock_failures, drift_relock_cases, drift_relock_time (logic
       against the model); tests/logic/test_drift_relock.py.
   * - W3
     - serious
     - With the passives against the transistors, calibration fails: the trim saturates for
       N = 18 to 30 at ss models, 105 C and R and C at 0.8, and band 15 does not reach N = 26 to
       30 at the search tap at ff models, 0 C and R and C at 1.2.
     - Not mended yet: more tuning a band hot with low R, a wider code range, and about 10 %
       more span over the 16 bands.
     - `make crossings`, recorded in doc/crossings.md; crossing_slow_rc_low and
       crossing_fast_rc_high in signoff/pending.
   * - W4
     - moderate
     - The whole transistor run at tt took 35.9 CPU minutes, over the 30 minutes the
       specification allows a corner, and with the mismatch benches CI passed its ceiling.
     - The two-run form at tt too; the whole run is made by `make run`.
     - lock bench rows lock_settle, lock_settle_step, lock_hold_count, lock_hold_sign at every
       corner; lock_typical, lock_corners and lock_step in signoff/pending.
   * - W5
     - moderate
     - The phase-select register stepped one safe window late in every period at ss with the
       wire loads doubled and in a few mismatch samples at ss, because the accumulator's
       blocking inputs reached its master 17 to 31 ps before the write closed.
     - The master is written from the register's clock delayed by two inverters, with 6-fin
       write stacks against 1-fin pull-ups.
     - spacing bench at every corner and both wire loads, which counts the late steps and fails
       on a select that steps out of turn; divider bench row divider_exact.
   * - W6
     - moderate
     - With the mismatch benches the clean-clone sign-off took about 210 CPU minutes, over the
       200-minute ceiling.
     - The lock bench sweeps only the bands its calibration asks for and probes the frequency
       before its one pre-run; duty and ISF runs take 100 steps a cycle, which moved the figures by
       0.4 % at most in hand runs at tt.
     - CPU minutes of each bench in the README, from the clean-clone sign-off.

Review of the second loop
-------------------------

The second loop was read as netlists, RTL, benches and plots, and its sign-off was repeated on a
clean clone. The cases were found by reading, and each was then confirmed or refuted by the run
named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - G1
     - serious
     - The fixed share is a copy of the beta multiplier, close to PTAT and scaling with 1/R, and
       carries 73 to 85 % of the ring current, so a band calibrated at one end of temperature and
       supply cannot hold lock at the other (77 of 90 drift cases lose lock).
     - The fixed share is a 7-bit DAC ahead of the mirror-line filter, about 1.2 % of frequency a
       code at code 64, and calibration sets it (coarse fs from bands 15 and 0, fine fs after the
       trim). From loop closure on, the logic samples vcmp every 256 cycles and steps fs by one
       after two like samples above tap 4 or below tap 2, at most once in 25,088 cycles, and at
       either end of fs it stops and sets track_limit. Confirmed and mended: in the drift bench,
       which benches both pairings at each process in the same run, no case of 180 loses lock
       over a 4 ms drift, and the logic's fs and code follow the model's tracker exactly in all 12
       logic cases. With six bits the fs room left after the drift was 4 steps at ss (105 C,
       0.735 V to 0 C, 0.665 V), under the project's 8; with the seventh bit the drift bench run
       by signoff sim on commit 1a98199 and in the clean-clone sign-off of d60e7bb leaves at
       least 35 steps (ss, 105 C, 0.735 V to 0 C, 0.665 V, N = 21).
     - loop bench rows fs_step, fs_monotonic, fs_up and fs_down at every corner; drift bench rows
       drift_lock_held, drift_cases, drift_fs_room and drift_track_failures; logic bench cases
       track_to_top and track_to_bottom.
   * - G2
     - serious
     - The mirror-line filter's 20 pF is left short of its final value when band search starts,
       because fast falls long before the filter has charged.
     - fast is held from reset until the loop closes, the fast switch is 20 fins, and the DAC's
       diode sets a fast time constant of 13 to 38 ns. The rest at band search, 32 cycles after a
       coarse step of 16 codes, was 0.03 / 0.66 / 0.006 mV at tt / ss / ff in hand runs of the
       start bench. The 2-fin switch was not run again, so the 50 to 114 mV of the case are the
       reading's figures.
     - start bench rows start_rest, start_ring and start_ring_kick at every corner (the ring runs
       in the last 50 ns: it starts within 0.3 ns and moves the line by under 0.08 mV).
   * - G3
     - serious
     - The replica devices (5 fins) set the up side against mains of 10 fins, so up and dn part by
       15 to 19 % at one sigma and the worst of 30 parts sits 28 to 33 ps off.
     - The up source is servoed to the dn sink from the dump node, where both main currents meet
       between pulses; the replica loop and the dump follower are gone.
     - match bench rows match_offset and match_samples at tt, ss and ff; pump hand bench.
   * - G4
     - serious
     - The preset's tap current and Icp come from different devices, and the bias core's 5-fin
       devices move its current by more than 30 % at one sigma, so the trim cancels Ibias R but
       not the pump's mismatch, and parts leave 6 to 12 MHz.
     - Bias core of 40 fins or more; the tap current is a copy of the pump's dn sink that shares
       its code DAC and mirrors, and carries the base 8 units whatever the held code.
     - match bench rows match_bandwidth_low, match_bandwidth_high and match_phase_margin at tt,
       ss and ff.
   * - G5
     - serious
     - Lock detect passes a loop 0.05 to 0.78 % off frequency at the end of its range, opens the
       gate with cal_fail set and flaps below 0.05 %.
     - Lock needs exact counts and vz inside taps 1 and 5 (vcmp, outside low) for 128 cycles, and
       a calibration that set cal_fail is never declared locked, so the gate stays shut and the
       calibration is tried again at most twice. Confirmed: with band 15 0.5 % and 0.05 % short
       of N = 30 the logic calibrates three times, never locks, never opens the gate, makes no
       change between LOCKED and LOSS and ends with cal_fail set.
     - logic bench cases band_short, band_short_slightly, no_band_reaches and saturated_code;
       match bench rows vcmp_offset_sigma, vcmp_kickback and vcmp_decision.
   * - G6
     - serious
     - The first acquisition has no time-out, so the logic waits for ever with fdiv stuck.
     - Every acquisition is timed at 2048 cycles. On expiry the logic calibrates again, and after
       the third expiry of a calibration it sets cal_fail and holds the loop closed with clk_out
       low until a start, a modulus write or reset. A ck4 that stops inside a count window made
       later windows read the old count again; such windows now read zero, so a dead oscillator
       reads as a band far too slow. Confirmed: fdiv stopped in ACQUIRE ended in three
       calibrations and cal_fail, fdiv stopped while locked was a confirmed loss and a new
       calibration, and ck4 stopped while locked kept the lock.
     - logic bench cases fdiv_stopped_acquire, fdiv_stopped_locked, ck4_stopped_acquire and
       ck4_stopped_locked.
   * - G7
     - moderate
     - A forced band takes effect at once on a running clk_out, and the gate drops on the same
       reference edge as a band or modulus step.
     - A forced band or code is stored and loads only when a calibration starts. A calibration
       that starts on a running clk_out drops the gate first and moves band, fs, sel and the
       modulus one reference cycle later. Confirmed: a band written while locked leaves band, gate
       and lock alone until a start.
     - logic bench cases forced_band_locked, the 24 write cases (write_*_preset to
       write_*_tracking), and the gate-order check on every calibration started from LOCKED or
       LOSS.
   * - G8
     - serious
     - The logic, drift and quarter-spur rows read committed parameter files written before the
       oscillator last changed; band frequencies were 0.80 % low to 0.58 % high at tt against the
       run's own benches.
     - Each committed parameter set and spacing record names the netlists it was benched on by a
       digest that ignores comment lines, and the benches that read one fail when a digest is
       missing or differs.
     - logic, drift and loop benches; tests/test_digest.py and the readers' tests with a changed
       netlist.
   * - G9
     - serious
     - model_agreement compared the model only with the settling run, whose oscillator and
       divider are fitted to the model's own curve, so a factor-2 error in Kvco read about 1 %.
     - The model is also compared with each all-transistor hold run from its first error, and
       the worst is judged. With Kvco doubled or halved the hold-run figure is 21 to 43 %.
     - lock bench row model_agreement at tt, ss and ff; tests/test_lockbench.py.
   * - G10
     - moderate
     - The divider bench ran at a fixed 9.1 GHz while band 15 at the trim's high tap runs 9.2 to
       9.7 GHz.
     - The divider bench measures the preset taps and bands 0 and 15 in the same run and counts
       from the lowest drive over 1.05 to the highest drive times 1.15.
     - divider bench rows divider_exact and divider_exact_wire2x at every corner.
   * - G11
     - moderate
     - The layout fault was left out of the sign-off, and the model took the pump's leakage with
       the pump off rather than enabled and idle.
     - The fourth [[fault]] (the detailed router stopped after its first pass) is wired; the
       model takes the idle leakage.
     - fault flow_route_passes, caught by flow_violations; loop bench row reference_spur.
   * - G12
     - minor
     - xschem/cells/pfd.sch carried a stale note about a generator that no longer exists.
     - The note is removed.
     - Read in xschem/cells/pfd.sch.

Review of the drift plan
------------------------

The plan for the fixed share under calibration, vcmp, tracking and the cold start was read again
and worked by hand before it was built. All five are built.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - serious
     - Lock qualified on vz between taps 2 and 4 while nearest-band search leaves the lock point up
       to 5.5 % off, so many targets never lock and a one-step write never qualifies.
     - Fine fs after the trim puts the lock point at the centre tap, and lock is qualified on taps
       1 and 5. Confirmed on the model: every lock and midway case sat within 0.7 % of the centre
       tap. A write from N = 16 to 17 at tt still lands beyond tap 5, so the logic calibrates again
       (3.74 us) rather than relocking in the band.
     - logic bench cases midway_tt_24, midway_ss_29, midway_ff_17, step_write_16, step_write_29,
       step_write_ss_20, step_write_ff_24.
   * - D2
     - serious
     - fs moved by 8 steps with the filter open reaches the ring over 20 us, so a repeated search
       sees part of it and lock runs past 4 us.
     - Coarse fs inside the wait from counts of bands 15 and 0, fast held through every step, band
       search once. Confirmed on the model: lock in 3.21 to 3.37 us at tt, ss and ff, and with
       every band at 0.7, 0.84, 1.2 and 1.45 times.
     - loop bench row lock_time at every corner; logic bench cases coarse_084_tt_30,
       coarse_084_ss_30, coarse_120_ff_16, coarse_070_ss_30, coarse_145_ff_16; `make crossings`
       (Crossings, Results), where calibration now succeeds at fast_rc_high.
   * - D3
     - serious
     - Shifting a band's reach by the fs steps counts the drift twice.
     - The reach is the span between the trim counts at taps 1 and 5 narrowed by one tap step at
       each end, shifted by the fine fs step only, and set when the loop closes, so tracking never
       moves it. Confirmed: after a modelled drift from 0 C to 105 C at tt, with fs tracked from
       33 to 15, writes of N = 17 and 25 from N = 21 both lie outside the reach and calibrate again
       with clk_out low, and a copy of the logic whose reach follows the fs steps accepted the write
       of 17. With the narrowed reach no one-step write lies inside it at the benched taps, so
       every such write calibrates again.
     - logic bench cases drift_write_17, drift_write_25, step_write_16, step_write_29,
       step_write_ss_20, step_write_ff_24 and relock_timeout.
   * - D4
     - serious
     - Icp follows the PTAT bias while Kvco is flat, so the bandwidth leaves 6 to 12 MHz after drift.
     - Refuted in part: the drift bench shows that Kvco falls by 20 to 30 % from 0 to 105 C while
       Icp rises by about 40 %, and both move with supply, so the loop gain is close to flat over
       temperature at ss and rises about 12 to 23 % at tt and ff, while a 5 % supply step moves it
       by 8 to 21 %. Rescaling 8 + code by the DAC's ratio over-corrects (5.25 to 13.79 MHz after
       drift). The code now moves by a quarter of the DAC's change in units since closure, which
       gave 6.48 to 12.62 MHz and a margin of at least 65.7 deg on the six-bit cell, and 6.48 to
       12.40 MHz with a margin of at least 65.7 deg on the seven-bit cell (drift bench by signoff
       sim on commit 1a98199 and in the clean-clone sign-off of d60e7bb). The supply part is not
       seen by fs, so bandwidth_high after drift stays unmet at ff (0 C, 0.665 V to 105 C,
       0.735 V, 12.40 MHz) and at ss (105 C, 0.665 V to 0 C, 0.735 V, 12.34 MHz).
     - drift bench rows drift_bandwidth_low, drift_bandwidth_high and drift_phase_margin; logic
       bench cases track_to_top and track_to_bottom check the code at every step.
   * - D5
     - serious
     - The start, match and drift benches as first planned run the ring for microseconds.
     - The start bench keeps the ring stopped, the fs figures come from three short ring runs, a DC
       sweep and a step with the ring stopped, and CPU was made first in the spacing, divider and
       lock benches. The start bench now runs the ring in its last 50 ns on a 10 ps breakpoint grid
       (1.6 to 1.9 CPU minutes a corner). lf_c2_decade is aimed at the loop bench's phase margin
       (30.1 deg at tt in a hand run), the shortest bench that shows it, and the tuning sweep takes
       50 steps a cycle at each band's fastest level. CI is still over its 200 CPU minutes.
     - CPU minutes of each bench in the README, from the clean-clone sign-off.

Review of the calibrated loop
-----------------------------

The calibrated loop was read for faults at the limits of process, supply, temperature, passives
and mismatch, and at mode changes, with two check runs: the match bench on thirty other seeds and
the buffer's clock gate swept against the oscillator's phase. Each case was then confirmed or
refuted by the run named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - H1
     - serious
     - The pump's unit chain (mdb, mpd, mpm, mnb, mnd) ran at 8 to 17 fins, so Icp spread 15.5 %
       and the tap step 16.7 % at one sigma at tt, and after the trim the bandwidth spanned 6.91 to
       12.99 MHz over the 30 seeds. The code range was not read by any row.
     - Confirmed. The chain now runs at four times its fins and current at the same density, and
       the dn sink and its diode are stacks of four 40 nm devices, so the sink's current per code
       is kept (unit 1.224 uA against 1.239 at tt). Icp spreads 7.95 / 5.75 / 8.84 % and the
       bandwidth after trim is 7.23 to 11.02, 7.86 to 10.39 and 7.83 to 11.81 MHz at tt / ss / ff,
       with no part saturated (match bench by signoff sim on commit 087058c; on seeds 1001 to 1030
       by hand, 7.73 to 10.40 at ss and 7.41 to 11.48 at ff). Refuted for the code range: its room
       follows Kvco times the tap span, not the mirrors. At ss the nominal trim keeps 1.249 times of
       room at the top (N = 27) and the parts 1.091, short of 1.25 (pump_code_room in
       signoff/pending). Pump power rose from 100 to 218 uW.
     - Match bench rows match_bandwidth_low, match_bandwidth_high, match_saturated_parts at tt, ss
       and ff; match bench figures code_room_low and code_room_high; the crossings run
       (Crossings), in which the trim sits at codes 3 to 10 at three crossings and saturates at
       slow_rc_low.
   * - H2
     - serious
     - The trim ran the tap string from a 40-fin copy on vbn and lock from a 20-fin copy on ibn, two
       chains that shared only ibn.
     - Confirmed by reading. One 78-fin copy on ibn, which never carries the code legs, feeds the
       string in both modes. Its nominal taps sit within 0.03 mV of the trim's taps before, and the
       largest shift between a seed's trim taps and its lock taps is 0.007 mV. The match bench now
       models each seed with the taps it reads in lock.
     - Match bench with each seed's lock-time taps (figure lock_tap_shift_mv_worst). The logic case
       of a write at 0.8 of the narrowest seed's span is not built (narrowest_span_write in
       signoff/pending).
   * - H3
     - moderate
     - The gate latch's 1-fin output drove 19 fins and gate arrived at a phase that the divider
       fixes, so opening or closing could cut a pulse on the spine.
     - Confirmed at ss: the narrowest pulse was 43.4 % of the period with a 7.0 % runt, and 34.9 %
       with an 11.2 % runt with the wires doubled (gate bench on the cell before). gate is now
       sampled on tap's rising edge and retimed by a latch open while tap is high, so the gate latch
       changes only in tap's low half, and its output is 6 fins. The narrowest pulse is 47.8 to
       48.6 % at tt, ss and ff and both wire loads, with no runt above 0.12 %.
     - Gate bench rows gate_narrowest_pulse, gate_narrowest_pulse_wire2x and gate_placements.
   * - H4
     - moderate
     - ck4 was timed at 414 ps while a forced band 15 trimmed at tap 5 with fs 64 counts 12.21 GHz
       at ss models, 105 C, 0.665 V and R and C at 0.8 (divider bench by hand).
     - Confirmed. ck4 is timed at 320 ps, a quarter of band 15's window top there (12.49 GHz), and
       the ck4 counter's upper part is split behind registered carries so that no incrementer is
       longer than four bits. The flow by signoff sim at 320 ps gave +0.017 ns of setup and
       +0.024 ns of hold slack and no route violation.
     - Flow rows flow_setup_slack, flow_hold_slack and flow_violations.
   * - H5
     - moderate
     - The fs DAC's least step fell below a quarter of the mean step on other seeds.
     - Answered by the seven-bit DAC's wider binary units: the least step over the mean is 0.393 /
       0.476 / 0.366 at tt / ss / ff with no reversal.
     - Match bench row fs_step_ratio_low at every corner.
   * - H6
     - minor
     - The whole run ended at the model's settling time plus 16 cycles and the settling run later,
       so their residuals were read at different points.
     - The whole run now runs to the settling run's end, and the lock bench prints both residuals
       over the same cycles. A run cut to 70 ns at tt exercised the path (211.00 ps against
       210.63 ps, still slewing); the whole runs at tt, ss and ff on these cells are not yet made.
     - make run at tt, ss and ff (whole_runs_final_cells in signoff/pending).

# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from hand
runs of the named bench at the named corner, on schematics.

## Prescaler
- The multiplexer's rising edge depended on which NAND4 input fired, 0.88 ps of nominal spacing
  error at tt and 7.5 GHz. The NAND4 NMOS went from 8 fins to 2, which keeps the stack nodes
  small (0.33 ps of nominal spacing error now).
- With the select registers stepped by multiplexer edges, DIV = 2 or 3 spread their steps over
  several output periods, and no select delay served from 3.5 to 9.1 GHz. Each register is now
  clocked by the OR of the phases its select does not switch, so a select changes only while
  both phases it switches are low.
- The register-clock OR gates load b1 and b2 on one input and b3 and b4 on the other, which
  leaves about 0.15 ps of systematic spacing error. Still open; a NOR with symmetric inputs is
  the likely fix.

## Divide-by-2/3 cells and retiming
- A swallow flag held in a flip-flop of its own never swallowed, because it arrived while out
  was high. The swallow gate now feeds out's flip-flop directly.
- Taking fdiv as the first cell's modout, not inverted, cut a period on 56 of the 256 modulus
  changes between N = 16 and 31 in a cycle model. fdiv is modout inverted, so its falling edge,
  where the modulus is retimed, comes while neither cell is deciding on a swallow.
- ngspice stopped with "timestep too small" at the first bench driver node, at quiet moments a
  whole number of cycles into the run, for steps of 4 to 8 ps and sometimes 2.5 ps. The divider
  bench caps the step at 2.5 ps, uses a smooth source into a 4-fin first stage, and reruns a
  stalled run at a smaller step.

## Oscillator and buffer
- The ring sat at its metastable DC point and never started in the bench. The loop bench starts
  it with an initial condition on the output.
- The first V-to-I barely followed vctrl because its 4-fin PMOS diode saturated. The diode has
  48 fins now, with matching mirrors.
- ngspice stopped with "timestep too small" at a corner of a PWL staircase on vctrl, even at
  1 ps. The staircase is now a smooth tanh step.
- Newton stalls at 2 to 2.5 ps steps came from an enable inverter node. The node is gone (the
  NMOS mirror turns off through its own diode), and the loop bench reruns a stalled band at a
  smaller step.
- The ring runs about 8 % fast for 0.5 ns after start-up, which read the top bands high and the
  slope ratio at 0.73. The first 0.6 ns are left out of the measurement.
- Binary band capacitors gave steps of up to 27 % at ss, because the small capacitors count for
  less than their size. The weights were refitted from the measured curves (1.16, 2.30, 4.50 and
  9.42 fF), and the steps still run from 4 % at band 0 to about 20 % at the top.
- Buffer duty was 46.9 % at ss in band 15. The NAND's series NMOS went from 12 to 16 fins
  (49.4 %).
- Still open: to cover 4.0 to 7.5 GHz at every corner with ideal capacitors and resistor at
  their spread, each band tunes 30 to 56 % and Kvco at 7.5 GHz is about 10 GHz/V, about three
  times the plan's. The ring is not lightly starved, which puts loop bandwidth and jitter at risk.
- The clock gate first took a single retiming latch on tap's falling edge. With the wires
  doubled at ss a scan still left the gate latch at mid-supply at a rising edge of tap, so gate is
  now sampled on tap's rising edge by a latch with a 4-fin keeper and retimed by a latch open
  while tap is high. The gate bench walks the gate edge over a period in 2 ps steps.

## Charge pump
- The NMOS-input error amplifier of the replica loop could not pull vbn low enough near
  vdd - 0.2 V, so up and dn differed by 13 %. The amplifier now has PMOS inputs.
- With lvt input devices the amplifier's gain at 0.2 V left the replica midpoint 12 mV off vctrl,
  2 % of mismatch at ss. The inputs are rvt now (1.4 % at ss, benches/pump.py).
- With en low and up = dn = 1, the off lvt current sources leaked 24 nA at ss. rvt header and
  footer switches are stacked on the sources (5.4 nA).
- 8-fin steering switches dropped 0.15 V at 83 uA and cost 10 % of Icp. They have 16 fins.

## Bias and preset
- At ff the bias start-up and operating point stopped with "timestep too small". 0.2 pF on ibn
  and ibp fixed it; the all-off leakage deck also needs gmin = 1e-10 to converge.
- A tap string with a pass-gate multiplexer needed about 50 fins per switch to settle the
  14.4 pF of the filter in 160 ns. The preset is now a current DAC from the bias mirror into the
  midpoint of a supply divider of the filter's resistor kind, so a tap step is still Ibias R.
- The replica loop that sets the dn sink was switched off by en and its gate held at 0 V, so on
  enable the amplifier pushed about 2 uA into 2 pF and the sink took hundreds of nanoseconds to
  come up. The loop now runs whenever the bias runs, and en gates only the source and sink gates
  (pass gates with pull-offs) and the header and footer. From a cold bias the loop still needs
  about 0.3 us, so the bias must be enabled at least 0.4 us before the pump.
- With a switch as its tail, the dump follower left the dump node 30 mV below vctrl at
  vdd - 0.2 V. Its tail is an 8 uA source from the bias now (within 1.7 mV at every corner).
- 2-fin pass gates on the source and sink gates raised the pump's offset at zero phase from 3.7
  to 4.7 ps at tt. They have 8 fins (4.1 ps).
- The leakage deck read 20 nA of trap ringing from one interpolated sample. Leakage is now the
  mean current over 10 ns (0.06 nA at tt).
- Disabled, the lvt DAC legs pulled the tap node to 0.57 V and leaked 24 nA into vctrl and vz at
  ss. rvt switches on the enable and on the divider head and foot bring it to 7.1 nA.

## Phase-frequency detector
- Delay inverters at l = 40 nm gave an 81 ps reset pulse at ss. At l = 20 nm the pulse is 48 ps
  at tt, but 71 ps at ss and 35 ps at ff: the 40 to 60 ps budget is still missed at both ends.

## Closed loop
- The first closed-loop runs on transistors never locked: the phase error ran away to several
  nanoseconds at tt and ss while vctrl barely moved. The pump's dn sink gate is set by a replica
  loop with 2 pF of compensation that slewed at about 1 to 2 mV/ns from 0 V, so for the first
  hundreds of nanoseconds after enable every dn pulse did nothing while up pulses worked. The
  replica loop now runs whenever the bias runs and en gates only the output (pass gates on the
  source and sink gates), and the lock bench starts from the operating point, as the loop is
  after calibration.
- A start without uic failed in the operating point (gmin and source stepping) until the ring's
  output was held at 0 V during it.
- The whole IP at a 2.5 ps maximum step stopped with "timestep too small" at quiet nodes. The
  lock bench uses 2 ps and retries at 1.8 and 1.6 ps when the log shows the stall.
- At ss the divider started in a different state in the main run than in the pre-run that
  placed the reference, because the operating point depended on the reference's level at
  t = 0, and the first step came out at 1022 ps. The reference is now held low until just before
  its first compared edge in both runs.
- The phase error settled towards a static offset of about -7 ps at tt with a 115 ns tail from
  the filter zero, so a 300 ps step and a 200 ns run left 10.3 ps in the last 16 cycles. The
  run is 260 ns with a 240 ps step now (8.7 ps at tt). At ss the offset is near -11 ps and the
  row is still missed.
- Still open: when the main run stalls and is retried at a smaller step, the divider can start
  in another phase than in the pre-run, so the step is not the one placed (479 ps at ff).
- The behavioural development loop took a 784 ps first step because the PFD was active before
  the first compared edge. The benches hold the PFD in reset until 1.5 ns before that edge.
- XSPICE stand-ins in the development loop stopped with "timestep too small" where their
  dac_bridge outputs drove kit gates. They are B-sources now.

## Benches
- ngspice in batch mode runs the deck's analyses a second time after a control block that does
  not quit, which doubled every bench's time and failed a second run at ff. waiquad/spice.py
  now puts a quit at the end of every control block.

## Oscillator rework
- A first ring of 220-fin inverters behind an lvt V-to-I tuned only 11.7 % a band at ss against
  30 % at tt, from the lvt threshold at 0.665 V and the ring's frequency saturating with current
  at 105 C. An slvt V-to-I, wider inverters and a wider summing diode raised it, but tuning at
  105 C stays near 0.55 of tuning at 0 C (16 to 19 % a band at ss, 37 to 40 % at ff). Still
  open: it leaves under 5 % of drift room above the 7.5 GHz lock point at both crossings.
- With a 120-fin summing diode the V-to-I ran out of drain room at the top of the ss window. A
  240-fin diode with 880-fin headers keeps the header ratio and the room.
- A 20-fin enable in series with the 1.2 k degeneration measured 265 ohm, 31 % of the resistor
  and process-dependent. The enable has 80 fins (about 66 ohm) and sits in the drain.
- Band steps are 8.4 to 9.4 % at tt but 9.2 to 11.2 % at ss and 5.8 to 8.0 % at ff, because the
  band capacitors follow cspread while the ring's own device capacitance, about half of each
  node's load at band 15, does not. Still open: kit MOS capacitors would track the devices but
  leave the plan, and more fixed capacitance costs power.
- An initial condition on the mirror-line filter froze the fixed share at a wrong value. Benches
  start the filter from the operating point with fast low.

## Charge pump and offset
- The first pump gave +5.1 ps of net charge per cycle at zero phase (tt, code 8, mid window)
  with all four switch-gate pulses equal within 1 ps. The cause was the switching order: on the
  up side the dump switch, driven from up, opened one PFD inverter delay before the vctrl switch,
  driven from upb, closed, so the source charged its drain in the gap and dumped it into vctrl,
  while the dn side switched the other way round. Every switch gate now has its own 8-fin
  driver in the pump, and each side closes its vctrl switch one stage before it opens its dump
  switch. The offset is 0.19 to 0.67 ps at mid window at every corner.
- A 5 ps step ceiling read the offset up to 3 ps wrong and stalled at ff. The pump's offset and
  start-up decks use 1 ps and 2 ps ceilings.
- Still open: the PFD reset pulse is 34.7 ps at ff and 69.8 ps at ss against 40 to 60 ps. A
  chain of about seven gate delays has an ss to ff ratio of 1.67 to 1.87 in every threshold
  flavour and length, above the 1.5 the budget allows, and the pfd has no bias port for a
  current-set delay.
- Still open: the offset drifts with vctrl, 2.6 to 3.2 ps at 0.2 V against 2 ps, and the code
  range is compressed at ss (code 15 over code 0 is 2.44 against 2.875).

## Divider bench
- At ff models, 0.665 V and 105 C the first fdiv edge at 9.1 GHz came 10.5 input periods in and
  the bench stopped with five edges. A pre-run of the same deck finds the first edge, and the
  modulus changes and the stop time are placed from it.
- A first pre-run tied the modulus bits to the rails instead of using the launch flip-flops, so
  the divider started in another state and the tt bench failed. The pre-run is the same deck
  with the first modulus held, and the main run checks its first edge against it.
- `stop when` with `resume` logs a convergence line that the log check rejects, so the pre-run
  has a fixed length.
- A stalled pre-run and its main run could end at different steps, as in the lock bench. Both
  are rerun together at each finer step.
- Still open: at ff some runs stall at the first driver node while the input sits at a rail,
  and the reruns take ff to about 5 CPU minutes.

## Logic and model
- A write 50 cycles into gain trim restarted calibration, and the aborted 64-cycle window then
  finished and was taken as the first band-search count, so band 7 was chosen for N = 26. The
  ck4 counter now reports ready, a window starts only while it is idle, and done is taken only
  while measuring.
- The first case of each logic simulation held rst_n low from time zero with no edge, so the
  fdiv-domain flip-flops never reset and an unknown count read as lock. The bench drives a real
  reset edge, and the case fails when the fdiv count is unknown while the loop is closed.
- A same-band reach symmetric about the centre tap relocked at ss inside the drift room, because
  the centre tap sits 17 mV below the window's middle there. The reach is 14 eighths of the trim
  span below and above.
- The combinational closing-tap interpolation took a quarter of the logic. It is worked out one
  tap a cycle while the trim rule runs.
- The loop gain was first written as Icp Kvco Z / (N s) with Kvco in rad/s/V, 2 pi too high
  (31.8 MHz of crossover for the plan's loop). The pump gives Icp / 2 pi per radian, so the model
  takes Icp Kvco Z / (N s) with Kvco in Hz/V, which a step against the edge-by-edge loop agrees
  with.
- With the passive spread of +-20 % applied about a corner's own R and C, the ff corner took R C1
  to 0.41 of nominal and showed 54.3 deg of margin. The sweep is taken about the nominal values,
  so that a corner's spread is one point of the +-20 % and is not applied twice.

- The model kept the oscillator's mirror-line filter at 200 kHz and its fixed share at 60 % after
  the oscillator rework and the jitter fix had made them about 80 % and 8 kHz (1 M, 20 pF), and
  the datasheet still gave 2 pF. Both constants now follow the cell. The line settles while fast
  is high, long before band search, so every logic bench case kept its band, code and lock time.

## Preset
- At ss and 105 C about 52 nA flowed into vctrl and vz from the disabled preset at sel = 3, the
  tap it holds in lock, and set the loop 12 ps early in the settling run (12.43 ps against
  10 ps) with one wrong-sign correction in the hold run. With the divider off the tap node was
  held by nothing strong, and about 120 nA of leakage from the lvt DAC legs through the rvt
  selects pulled it to 0.57 V, which left the slvt pass gates with only -0.1 V of gate drive.
  The pump bench missed it because its preset check ran at sel = 0 (7 nA). Two 300 k resistors
  now hold the tap near 0.34 V while the preset is off, so both pass gates stay reverse-biased
  by at least 0.2 V over the window (0.03 nA at 0.30 V at ss), and the settling run at ss ends
  2.7 ps off.

## Lock bench
- A cell netlist was rebuilt between the pre-run and a hold run, and the divider's start from
  the operating point moved by one oscillator period (-105 ps in place of +30 ps at ss). The
  bench copies the netlists once at its start and fails when a placed error misses by more than
  10 ps.
- At ss the settling run was rerun at double length three times, because the loop settles to a
  fixed error and never reaches zero. A loop that settles to a fixed error counts as settled,
  and the residual still reports that error.
- The settling run stalled ("Timestep too small") at maximum steps of 4 and 5 ps at tt and of 3
  to 5 ps at ff at the first pump edges. The old pump stalls the same way and the deck runs at
  0.2 ps, so no circuit node was found at fault, and the node that ngspice names after the stall
  says nothing. The settling run starts at 3 ps and retries down to 1.5 ps.
- With 664 transistors the whole run costs 13 to 17 ms a time point on a loaded machine, so no
  corner fits the 30-minute form. The whole run is kept at the typical corner for lock_typical
  and runs in a process of its own beside the hold and settling runs, and the other corners use
  the two-run form, chosen from a count of device time points rather than measured seconds.
- The whole run at tt took 35.9 CPU minutes in the clean-clone sign-off, over the 30 minutes
  that the specification allows a corner, and with the mismatch benches the sign-off no longer
  fitted the 200-minute ceiling. The whole run now runs only on request (`make run`, lock bench
  option --whole) or where its estimate fits, so tt takes the two-run form in CI too.

- At ff every IP run stalled ("Timestep too small", the reference driver's middle node named) at
  maximum steps of 2.0 to 2.5 ps, at a different time in each run, so ff runs at 1.8 ps and its
  hold runs cost about 30 % more than at tt. A 1 uV or 10 mV rest level on the held reference,
  gmin 1e-10, rshunt 1e9, itl4 of 40 and 100, gear integration and a 1 fF load on the driver's
  middle node each stalled within 16 ns in hand runs of the ff pre-run deck (the 1 uV level
  passed once and stalled in the next bench run). Still open.

- We tried larger step ceilings on the tt settling deck (456 ns, 3 ps, 7.5 CPU minutes). It
  stalled ("Timestep too small") at 3.5 ps after 15.5 ns, at 5 ps on the first reference edge,
  at 8 ps after 66 ps and at 12 ps on an fdiv edge while the PFD was still in reset. Gear
  integration at 8 ps stalled at the same fdiv edge. At 4 ps the deck ran 120 ns at tt and with
  the ss models, but the whole tt run stalled at 443.5 ns after 5.1 CPU minutes. At the last accepted point
  a bench driver is in the middle of its edge, yet the reference driver alone ran 30 ns at 12 ps.
  Each rejected step is cut by 8 down to 1e-23 s and never converges again, so ngspice does not
  recover once Newton fails on such an edge. The settling run stays at 3 ps.
- The settling run's figures move with the step ceiling by far more than 0.05 ps. Against the 3 ps
  run, the whole 2.5 ps run at tt moved settle_step_ps from 238.51 to 238.67 ps,
  settle_residual_ps from 1.14 to 1.34 ps and single phase errors by up to 0.87 ps. settle_ns
  stayed at 216.0 ns. Over the first 120 ns the 2 and 4 ps runs moved single errors by up to 0.44
  and 1.07 ps, and with the ss models the 4 ps run moved them by up to 1.42 ps. The reference
  crossings agree within 0.13 ps, so the spread comes from the phase integrator, that is from the
  pump charge of each cycle, and it does not shrink steadily with the step.
- The operating point leaves the four set-reset latches of vcmp at their metastable point
  (q = qb = 0.324 V at tt, above and below at 0.566 V), in the settling deck and in the IP decks.
  They resolve within about 60 ps and the first reference edge rewrites them, so no figure
  depends on them. At 8 ps that resolution stalled the settling run. An .ic on the latches
  removed only that stall, and it moved the ff IP stall below from 7.81 to 9.70 ns, so the
  decks are unchanged.
- The tt hold deck run with the ff models stalled at 7.808 ns at 2.5 ps in two runs alike,
  during a falling edge of clk_out and the divider's input tap. Up to there it took 9.1 Newton
  iterations a point, against 4.1 for the same deck and interval at tt, so the ff models also
  cost more than twice the iterations at every point. No node was found to mend, and the ff
  runs keep their 1.8 ps start.
- The two hold runs became one run kicked from +30 ps to about -30 ps after ten cycles, beside
  the settling run in a process of its own. At ff the bench took 26.8 minutes of wall time against
  39, and its CPU did not fall (35.3 against 35.5), since the part of a hold run before release is
  short. The early half now carries the late half's tail, and the model follows it by adding its
  two step responses: the model's largest error rose from 3.8 to 11.1 % at tt and from 5.4 to
  11.1 % at ff, against 4.4 and 3.2 % with the early half taken as a fresh step. The model moves
  with the measured start frequency error (-259 ppm at ff), and taking it as zero puts the
  figure at 27 %. In the clean-clone sign-off of 246bfc0, with the four-times pump chain as well,
  the early half read 11.63 / 5.53 / 16.43 % at tt / ss / ff (limit 20), the late half 3.96 /
  3.97 / 9.14 %.

## CI budget
- The clean-clone sign-off of 5c2d466 took about 210 CPU minutes, over the 200-minute ceiling.
  The lock bench now sweeps only the bands that calibration asks for (8, 12, 13 and 14 at tt),
  through a model parameter set whose other bands are null, and an 8 ns probe run on the
  divider's input tap sets vstart before the one 16 ns pre-run, where two pre-runs were made.
  `signoff sim` of the lock bench at tt took 14.7 CPU minutes, and 5.5 with the wires doubled.
  The clean-clone sign-off of 3bbf243 took 192.7 CPU minutes in all.
- In that sign-off the ff probe ran at 2.5 ps without a stall, the 16 ns pre-runs then stalled
  at 2.5, 2.2 and 2.0 ps, and the pre-run at 1.8 ps read 0.085 % off the probe's figure, so a
  second pre-run followed and the ff pre-runs took 7.3 CPU minutes (2.3 at ss). The ff runs now
  start at 1.8 ps, and in the clean-clone sign-off of 1ba6d65 the ff pre-runs took 2.8 CPU
  minutes and the ff lock bench 20.2, where it took 24.5.
- The ring slows by 0.07 % over its first 16 ns from the operating point at ss, as the bias
  settles, so a probe read from 2 to 6 ns left the pre-run 0.055 % slow and a second one followed.
  The probe is read from 4 to 8 ns, 0.016 % from the pre-run's own figure at ss.
- The duty sample runs take 100 steps a cycle, at most 2 ps, and the kicked ISF transients 100
  steps a cycle. In hand runs at tt the duty figures moved by 0.02 % at most and the jitter from
  2.615 to 2.606 ps, and the quadrature oscillator's ISF test still passes.
- A spacing whole run that stopped 21 input periods sooner, allowing fdiv 16 input periods to
  rise where it rose 1.2 to 1.8 in, failed once the select register changed, since fdiv then
  first rose 20.4 input periods in at tt. The start-up depends on every cell's held state, so
  the whole run keeps room for one output period and 8 input periods before the first fdiv edge.
- Windows that start 0.6 or 0.8 input periods before their edge, in place of one, missed the
  whole run by 0.056 and 0.038 ps at ff (the bench allows 0.03 ps), so the windows keep their
  lead. Tuning holds of 1.5 measured cycles a level, in place of 2.5, left too few edges in some
  levels, and the reruns at doubled holds took the tuning sweep at tt from 2.6 to 4.1 CPU
  minutes. Duty runs at 100 steps a cycle with no step ceiling stalled at 4.1 ps in band 0 and
  its reruns doubled that band's time.
- The clean-clone sign-off of bbdf4fa, with the fs DAC, the tap string and vcmp (837 devices),
  took about 225 CPU minutes for the rows, and the faults on top. The tuning sweep now takes 50
  steps a cycle at each band's fastest level, and band 0 runs at the 4 ps ceiling where it ran at
  2.5 ps from a guess of four times its lowest frequency (7,549 points against about 2,200 for the
  other bands). A hand run at tt moved fmax by 0.04 % and overlap from 15.46 to 15.44 %. The
  settling run is 1.25 times the model's settling time, where it was 1.5, and lf_c2_decade is
  caught by the loop bench's phase margin (30.1 deg at tt), which is cheaper than the match bench.
- The clean-clone sign-off of 023b556 still took 264.7 CPU minutes for the rows and 47.3 for the
  faults. Under eight benches at once every bench's own CPU figure rose (the loop bench from 5.8
  alone to 5.4 to 7.0, spacing from 5.5 to 5.9 to 7.0), so the sweep's saving did not show. The
  hold runs of the whole IP cost 13 to 18 CPU minutes a corner at 4.1 Newton iterations a point
  (9.1 at ff), the lock bench's largest part (the Lock bench section above gives the ceilings tried).
- The seventh bit of fs raised CI from 367 to 429 CPU minutes (clean-clone sign-offs of af5dfe8
  and d60e7bb) and the wall time from 56 to 68 minutes. The vco now holds 15 DAC segments and
  their decoder, so the IP has 884 devices against 837 and every tuning, lock and drift run costs
  more: the drift bench took 88.5 against 60.2 and the lock bench 99.0 against 90.4. The match
  bench's DAC sweep reads 128 codes on 30 seeds, 10.3 to 12.1 a corner against 6.6 to 7.7. Not
  mended; ci_cpu_ceiling stays in signoff/pending.
- The clean-clone sign-off of 246bfc0 took 445 CPU minutes for the rows and 46.4 for the faults
  (491 minutes of user time, 86 minutes of wall time with two crossings runs beside it). The
  buffer's clock gate added 22 devices to every tuning, lock and drift run (911 in the IP), the
  loop bench rose from 6.0 to 7.3 to 7.7 to 8.7 a run, and the lock bench at ff took 42.4. One
  kicked hold run beside the settling run cut the lock bench's wall time at ff from 39 to 26.8
  minutes in `signoff sim`, not its CPU.
- On a slow machine the clean-clone sign-off of c6cd24c took 138 minutes, and the project's CI
  stopped that of 4a1fb40 at its 120. Each bench's CPU rose 1.4 to 2 times, and the benches that
  ran their simulations one after another ran past their own limits: lock at ff (55 minutes),
  logic (10) and match at every corner (20). Benches now run what does not wait on another run
  at once. A bench's second and third threads start a run only while the load leaves a core
  idle, so under a full sign-off they add nothing, and in its tail they fill the idle cores.
  Match and logic keep all their threads whatever the load, because in series they reach their
  limits. The flow's router had run on one thread, since nproc reads the OMP_NUM_THREADS=1 that
  signoff sets, and it now takes four. No figure moved in `signoff sim` of each changed bench at
  tt, with the wire loads doubled too where rows ask for it. Drift was not run alone; its logic
  part was run on the last sign-off's parameter sets and gave the same figures.
- In the first clean-clone sign-off with these benches (ac3c163, stopped at 70 minutes) logic
  took 5 minutes of wall time, flow 12 and match 19 at tt, but the hold run at ff had not ended
  39 minutes after it started, and the lock bench was stopped at its 55. Its limit is now 85
  minutes. The hold run is the bench's longest chain, a single kicked run of twenty cycles.

## Drift after calibration
- A band chosen at one end of temperature and supply loses lock at the other in 77 of 90 cases
  (benches/drift.py over the loop bench's tuning curves at 0 C and 0.735 V and at 105 C and
  0.665 V for tt, ss and ff models). At the same vctrl the ring runs 23 to 25 % faster hot at
  low supply than cold at high supply, about two band steps, and a band tunes only 16 to 19 %
  at the hot end. Still open in the oscillator and its bias; the logic's recalibration is what
  restores lock.
- The logic went from its loss state back to acquisition after one missed and one clean
  window, so a band just past its reach flapped between lock and loss with clk_out running and
  never recalibrated (hand run of the logic against the model at tt, N = 30, band 0.5 % past
  its reach: 36 lock flags in 8000 cycles). The loss state now watches 64 windows, and any
  further missed window in that time confirms the loss and recalibrates with clk_out low. A
  band less than about 0.05 % past its reach still flaps.

## Spur estimates
- The reference spur fitted from the divider's own edge times read about 1 dB high, because
  those edges come about eight times a cycle and unevenly, so the ripple's harmonics alias into
  the fitted tone. The model now samples the phase at 32 even points a reference cycle.

## Jitter estimate
- The first estimate missed the jitter row at tt (4.84 ps) and ff (5.23 ps): 93 % of the noise
  came from the oscillator's bias lines. The fixed-share filter (1 MOhm with 2 pF), added against
  bias noise, put its own resistor noise on ibf, which moves the ring about 12 times as hard as
  vctrl, and the footer mirror (pm 40 and nd 20 fins) put its noise on nb unfiltered. cf went to
  20 pF and the mirror to 160 and 80 fins at the same nb, and the loop bench's estimate fell to
  2.62 ps at tt and 2.35 ps at ff (hand runs of the loop bench, schematic, model estimate).
- At band 13 the band-capacitor nodes whose switches are off float, start at 0 V from the
  operating point and charge for tens of ns, so the period creeps by about 1 per mille through
  a kicked run. Each kicked run is read against an unkicked run of the same deck at the same
  step, with its kicks timed from that run's own edges.
- A 1 fC kick during a falling edge added a crossing and broke the matching of edges. Each
  unkicked crossing is matched to the nearest kicked one, only settled windows are read, and a
  lost crossing fails the run.

## Duty bench
- Samples started from a nominal snapshot took about 100 ps to settle, so the third period at
  7.5 GHz was still up to 0.07 % off. A 0.4 ns run at the coarse step now comes before the
  measured period.
- Dropping the split from the buffer's tap moved the duty by 0.2 %, so the split stays as the
  tap load and only the divide-by-2 behind it is left out.
- A 31-copy deck cost 1.6 times more a device than decks of two to six copies, so samples run
  six to a deck.
- The buffer's 2-fin first inverter sets most of the spread (1.23 % sigma alone at ss, band 15).
  The rows are met with 1.4 % of margin on the fixed seeds; a wider first inverter would load
  the ring's output and is left for a later change of the oscillator.
- The retimed clock gate (two latches more in the buffer, clocked one and two stages after tap)
  leaves the duty at ss at 46.19 to 53.14 % and at 46.47 to 53.64 % with the wires doubled,
  against 47.31 to 52.71 % on the buffer before. The nominal duty moved by 0.15 % only; the
  seeds draw other offsets for the added devices, and no run has separated that from the load on
  tap.

## Spacing bench
- Windows started half an input period before the edge they measure missed the whole run by
  0.05 to 0.09 ps at ss, because the input edge that launches the multiplexer edge comes about
  0.52 T before it there. Windows now start one input period early.
- With these OSDI devices the step never drops below its maximum, and trtol has no effect. A
  2 ps step off the input's grid was about 0.1 ps out, and T/64 on a grid locked to the input
  0.2 ps out at ff, so the bench runs T/96 on the locked grid (within 0.014 ps of T/256) and
  finds crossings by cubic interpolation (linear was 0.03 ps out at ss).
- The operating point failed with all divide-by-2 phases free (the faulted cell at ss) and with
  phase 1 held high at ss with the wire loads doubled, where it fights the low input at time
  zero. Phase 2 of each divide-by-2 is held high, a state consistent with that input.
- The phase-select register missed its first safe window and stepped in the next, two input
  periods later, in every period of the nominal design at ss with doubled wires, in 5 of 120
  sample periods at ss and in 1 of 120 at tt with doubled wires. The blocking inputs reached the
  register only 17 to 31 ps before clkb closed the master, and the master took about 35 ps to
  decide, most of it while its 2-fin pull-up held out against the three-high 4-fin stack. A
  weaker pull-up and thinner data gates alone left every step late. The master is now written
  from clkb through two 1-fin inverters, so the write stays open about 20 ps past the OR clock
  edge, with 6-fin stacks against 1-fin pull-ups. In the nominal whole run at ss with doubled
  wires it decides 18 ps before the write closes (42 ps at ss, 50 ps at tt with doubled wires),
  and no sample at any corner steps late (spacing bench, 30 seeds, schematic). The selected
  step can then come up to 52 ps after the OR clock edge, inside the 133 ps safe window.
- Three trial netlists of the select register made the spacing bench's operating point fail at
  ss (NaN through gmin and source stepping), and in one of them the order of the device lines
  alone decided it. The final cell was run at tt, ss and ff with both wire loads and with the
  weak-phase fault applied.
- Spacing sigma at ss with doubled wires is 0.77 to 0.86 ps against the 0.75 ps the design
  review budgets, with the worst sample alternating in sign between phases 2 and 4, which
  points at the first divide-by-2 and the OR gates behind it. The row is met (2.45 ps).

## Crossings run
- A first crossings run read an oscillator netlist that was rebuilt while it ran, so its loop
  records mixed two versions of the cell. The runner now takes a digest of the netlists before
  and after each bench and fails when they differ, and the report refuses records from
  different netlists.
- The pump bench's preset-taps deck stalled ("Timestep too small") at the 40 ns enable edge at
  ff models with R and C at 0.8 and at 1.2, since it had no step ceiling. It now runs with a
  10 ps ceiling.
- The tuning sweep's separate operating point did not converge for some bands at ff models, 0 C
  and R and C at 1.2 with the earlier oscillator netlist; the transient's own starting point,
  with the ring node held at 0 V, converged for every band. Still open in waiquad/vcobench.py,
  where the fixed share's current is read from that operating point.

## Logic flow
- Through the kit's adder map the ck4 count became a ripple of the kit's half adders, which come
  in a half-size drive only, and it missed a 435 ps period by 13.5 ps at the slow corner. The
  adders are left to ABC (empty ADDER_MAP_FILE, ABC_AREA = 1), which gave +29.6 ps at 435 ps.
- OpenMP threads that spin while they wait took global placement from 5 to 160 CPU seconds on
  a shared machine. With OMP_WAIT_POLICY=PASSIVE, one site of padding beside each cell (pin
  access in detailed routing fell from about 55 to 11 to 16 CPU seconds) and timing-driven and
  routability-driven placement off, a flow run fell from about 15.4 to 8.5 CPU minutes.
  Detailed routing is still about 6 of them.
- The kit's fast library has more timing groups on its XOR, XNOR and half-adder cells than the
  slow one, and a session with both corners dropped those arcs (STA-1111). Each corner is timed
  in a session of its own on the final layout and its parasitics.
- Routing layer limits are stored in the database at floorplan, so a rerun of routing alone
  does not see a changed limit. A minimum routing layer of M3 stopped detailed routing with an
  error (DRT-0255) rather than a figure, and a hold margin of -20 ps cost a whole flow run for
  -5.3 ps of hold, so neither became the layout fault. The router's last pass typed 0 for 10
  did: 481 route violations against 0.
- 324 of the 4498 cells are tie cells that hold the set input of the kit's only flip-flop with
  an asynchronous reset.
- With ck4 timed at 326 ps the ck4 count's 7-bit upper incrementer missed by about 60 ps (it had
  +25.5 ps at 414 ps). The upper part is now a 4-bit and a 3-bit part behind registered carries;
  the count's final value is unchanged and its top bits settle one ck4 edge after the echo falls.
  At 320 ps the flow gave +0.017 ns of setup slack.

## Matching of the pump and trim
Figures from the match bench (30 fixed seeds, 15 mV over the root of fins on every FinFET of
bias, cp and vpreset) and the pump hand bench, at wire load 1.
- The replica loop set the up side from 5-fin copies of the 10-fin mains, so up and dn parted by
  15 to 19 % at one sigma at code 0 and the worst part sat 28 to 33 ps off. The up source is now
  servoed to the dn sink from the dump node, where both main currents meet between pulses:
  0.3 to 0.4 % at one sigma, and the worst offset is 1.8 / 1.9 / 2.5 ps at tt / ss / ff.
- The servo amplifier's first cut, lvt loads with a 2-fin follower, left the dump 5 to 7 mV above
  vctrl, so up and dn parted by 0.87 % on average and 4.2 % in the worst seed. slvt loads, a
  16-fin pair and a 6-fin follower bring the mean to 0.2 % and the worst to 0.86 %.
- With both sides switched on nothing closes the servo, so the noise deck's operating point ran
  the up source to about 70 uA. The noise deck and the lock bench's operating point now hold or
  nodeset the dump and the servo's compensation node at their idle values; without the nodeset
  the whole IP's operating point failed at tt.
- The code legs are gated off while the pump is disabled, so the tap copy carries the base 8
  units whatever code is held. Enabling the pump then steps dn by code/8, and the servo needs 52 to
  172 ns to follow. The pump bench's start run is 50 cycles long for it.
- The pump's window offset grew with the servo: 3.5 / 4.2 / 3.6 ps at the bottom of the window
  (tt / ss / ff) against 2.65 ps before, and up against dn reads -2.09 % at ss, code 15, the top
  of the window. Both are outside the pump's own budget, not a row; still open.
- Bandwidth after trim under mismatch, three attempts. First, the preset's step from a 10-fin
  copy of the dn sink: 14.69 / 13.20 / 15.72 MHz greatest at tt / ss / ff. Second, the copy at 40
  fins and the preset's diode at 20 fins: 13.26 / 11.79 / 12.95 MHz, with 2 and 3 parts of 30 over
  12 MHz at tt and ff. Third, the dn sink at 160 nm and 33 fins: 12.18 MHz at tt and 11.35 at ss,
  taken out because it moved the pump's code slope by 2 to 3 % and its offsets. What is left comes
  from the dn sink against the copy and from the code legs, which join only after the trim.
- A servoed pump read at DC with the up side alone rails the servo (100 uA). The match bench reads
  up as dn plus the net current with both sides on after an idle point.
- A DC point of bias and cp from scratch took 700 to 850 Newton iterations, and decks of 20 or
  more copies fell back to gmin stepping. The match bench starts each seed from a nodeset of the
  nominal part's solution and puts at most four copies in a deck.
- The current in the source that holds vctrl rings from point to point after an edge under trap.
  Interpolating the read window's ends on it gave 30 to 60 nA of error, so the bench averages
  between sample points.
- The fourth attempt, adopted: the unit chain at four times its fins and current at the same
  density (mdb 32, the code legs 4 to 32, mpd and mpm 64 fins). mnd at four times its fins would
  have quartered its density and raised its gm over Id from about 20 to 30 per volt, which gives
  back most of the gain, so the sink and its diode are stacks of four 40 nm devices. Icp spreads
  7.95 / 5.75 / 8.84 % at one sigma (15.5 % at tt before) and the greatest bandwidth after trim is
  11.02 / 10.39 / 11.81 MHz at tt / ss / ff with no part saturated (match bench by signoff sim on
  commit 087058c). The pump draws 218 uW against 100, and its servo settles in 88.5 ns against
  72.5 after enable.
- The code's room at the top at ss (1.249 for the nominal part, 1.091 over the seeds) did not move
  with the chain, because it follows Kvco times the tap span. It is in signoff/pending
  (pump_code_room).
- The match bench's DAC sweep was tried at 4, 2 and 1 points a code in place of 8 to save CPU. Each
  cost 2 to 5 times more, since Newton took more iterations a point, and with 2 one seed landed on
  another operating point 161 mV off. The sweep keeps 8 points a code.
- The pump hand bench's leakage and bias start-up deck stalled at tt at the start-up kick on the
  cells before and after the chain change. It runs with a 50 ps step ceiling.

## Bias under mismatch
- The 5-fin core put the bias current 19 to 21 % apart at one sigma, and 31 to 38 % as a 5-fin
  load sees it, because mn1 was also the ibn diode. The core is now 160 and 1280 fins with
  degenerated 40-fin PMOS mirrors, and a separate 26-fin diode at the loads' 2 uA a fin drives ibn:
  6.1 / 4.6 / 6.6 % as a load sees it at tt / ss / ff, 1.9 to 2.7 % of which is the core. The
  diode alone gives 5.2 to 5.7 %, and 5 % would take about 90 uA in it, past the 60 uW budget.
- An 80-fin PMOS pair with a 1040-fin output mirror failed the loop bench's operating point for
  band 12 at ff (NaN on every node). The PMOS were halved, which passed all 16 bands.
- With nothing but wire on ibn the start-up kick stalled the pump bench at 1.2 ns at tt. 0.2 pF on
  ibn fixed it, and the core lines carry none, since that slowed start-up past 130 ns.

## Lock bench against the model
- The model was compared only with the settling run, whose oscillator and divider are fitted to
  the model's own curve. The hold runs are now compared too; with Kvco doubled or halved in the
  model the hold-run figure reads 21 to 43 %.
- With the servoed pump at ff the hold runs read 19 and 23 % against the model, because the start
  frequency was allowed 5e-4 off target (2 ps a reference cycle) and the runs started 3.5e-4 off,
  a ramp the model does not have. The start frequency is now matched within 1e-4: 6.0 / 4.5 /
  3.0 % at tt / ss / ff in hand runs. Within that window the figure still moved: a clean-clone
  sign-off's ss run started 0.93e-4 slow and read 11.2 %. The model compared with the hold and
  whole runs now starts with vctrl offset by the pre-run's measured frequency error, and the match
  is back at 5e-4. On the printed errors of those runs it reads 3.7 and 5.2 % at ss (0.14 mV
  offset), and 2.5 and 2.7 % at ff on the runs that had read 19 and 23 % (0.33 mV).
- At ff the kit's models turn the solution to NaN at a PFD reset and pump-gate edge above a 1.8 ps
  step; the node that ngspice names is only the deck's first free node.
- The settling-run folders were named to a whole picosecond, so the 2.5 ps run's log was
  overwritten by the 2.0 ps run's.

## Divider bench range
- The divider bench counted at a fixed 3.5 and 9.1 GHz, taken from an earlier ring. Band 0 at the
  trim's low tap runs 1.90 to 3.06 GHz and band 15 at its high tap 9.20 to 9.73 GHz, so both ends
  fell inside what calibration drives. The bench now measures the taps and both bands in the same
  run and counts from the lowest drive over 1.05 to the highest times 1.15, and costs 3.9 to 6.3
  CPU minutes a run against 2.7 to 3.7.
- At slow_rc_low the 14 GHz count stopped with "output edges lie outside the input record": the
  run's last fdiv edge came after its last input edge, since the divider's delay is about one
  input period at 14 GHz. The count now leaves out an fdiv edge beyond the record's last input
  edge, and that crossing then counted 8 periods with no error.

## Parameter sets
- The logic, drift and quarter-spur rows read parameter sets written before the oscillator last
  changed, so band frequencies were 0.80 % low to 0.58 % high at tt. Each set now names its
  netlists by a digest that leaves out comment lines (xschem writes the schematic's absolute path
  in one), and the benches that read a set fail when a digest differs.

## Flow bench CPU
- Detailed routing is three quarters of the flow bench's CPU, and its first pass leaves 400 to 640
  violations under every placement density, padding and layer setting tried, so the second pass's
  full re-route always follows. Only the final report's IR drop and pictures were dropped (about
  8 s a run); the lever left is a smaller netlist.

## Fixed-share DAC
- A plain linear DAC could not give both about 1.2 % a code at code 32 and 1.3 times the frequency
  at code 63 at ss, because the ring's frequency bends over at the top codes. The DAC now adds 1 unit
  a code up to 32 and 2 units a code above, so the step grows where the ring saturates.
- The ring's enable device (nenf) at 40 fins dropped 0.14 V at ss and took the fixed-share mirror's
  drain room at the top codes, which held fs 63 near 1.29 times code 32. It is 200 fins now.
- A binary upper bit is not monotonic under mismatch at sensible sizes, so the three upper bits
  switch thermometer segments of 8 and 16 units, each unit over its own degeneration resistor.
- Over the 30 mismatch seeds of the match bench the DAC's current rises at every code at tt, ss
  and ff, but seed 26 steps from code 15 to 16 by only 0.249 of its mean step at tt (0.341 at ss,
  0.213 at ff), under the 0.25 of row fs_step_ratio_low. With the thermometer switches at 8 fins
  (below) it reads 0.255 at tt and 0.218 at ff. It is the carry from the binary legs (7
  units on 28 fins) to the second 8-unit segment (32 fins), where the two sets' errors add. The
  units are left as they are. The lever is the area of the binary and segment units or their
  degeneration, which no run here has tried yet.
- A DC sweep that switched the fs bits a whole code at a time went through a gmin stepping of close
  to 200 iterations at every code, because Newton did not converge from the previous code's
  solution (an operating point without gmin stepping ran to NaN), so 64 codes cost as much as 64
  separate operating points. The bits now move in 8 substeps a code and the line is read at whole
  codes. Six parts in one sweep stalled at the bias's start-up node (kickp) even
  with a 1 T shunt, so each part has a deck of its own.
- At the crossing of ss models, 0.665 V, 105 C and R at 0.8 the nominal line fell from code 55 to
  56 (-0.22 mV where a code gives 1.6 mV), so the loop bench stopped there. The 16-unit segment
  that code 56 adds runs through three 4-fin switches in series, and at that supply and
  temperature their drop took the segment source out of saturation. The thermometer switches are
  8 fins now. A hand run of the line (bias and vco, every code) at that crossing and at tt, ss, ff
  and ss at 0 C then rose at every code, the least step (one unit, below code 32) at 0.71 to 0.73
  of the mean step.
- The seventh bit (see Holding lock over drift) doubled the segments to fifteen. With the units
  as they were (4 fins over 70 k) the match bench's DAC sweep at tt rose at every one of the 128
  codes but stepped by 0.190 of the mean at seed 1 (code 15, a lower segment about 7 % low) and by
  2.040 at seed 5 (code 71, an upper segment high), so fs_step_ratio_high, met before, failed as
  well. Each unit is now 8 fins over 89 k, which keeps the current at code 64 within 0.5 % (73.2
  against 73.5 uA at tt) and raises the unit's degeneration from 70 to about 100 mV. Hand runs of
  the DAC sweep of the match bench on the 30 seeds (scratch script, this cell) gave least and
  greatest steps of 0.393 and 1.761 at tt, 0.476 and 1.685 at ss and 0.366 and 1.793 at ff, and
  the nominal line still rose at every code at ss, 0.665 V, 105 C and R and C at 0.8.
- On the fifteen-segment cell the loop bench at ff and at ff, 0 C, 0.735 V stopped at band 13
  (and needed the 1 T shunt retry at bands 3, 5, 6 and 9 at other drift ends): "Transient op
  failed", with trouble named at the bias's kickp, the DAC's dsum, fsd or the filter's ibf. The
  tuning deck ran a separate `op` before its transient to read the fixed share's current, and that
  op solves the ring at its metastable point, since .ic only holds osc low in the transient. Hand
  runs of that op failed at codes 64 and 0 and converged at 32, 63, 65, 96 and 127; 1 G keepers
  on all 38 decoder and segment nodes, gmin at 1e-10 and source stepping alone did not help, so the
  decoder's floating nodes were not the cause. The transient's own operating point, with osc held
  low, converged at every code, and there the fixed share reads 463.2375 uA at fs 63 against
  463.2371 from the op. The deck now saves that current in the transient and reads its first point;
  all nine loop-bench runs (tt, ss, ff and their drift ends) then ran with no retry.

## Start bench
- Every PWL corner in the start deck (the bias enable, the coarse fs step, the ring's enable) stalled
  at the bias's start-up node kickp with "timestep too small" under the 1 ns step ceiling. The
  enable now follows the smooth supply ramp and the fs step is a tanh of 2 ns.
- Enabling the ring for the last 50 ns stalled at kickp as well, with the step cut down to 1e-21 s,
  also with a 2 ns tanh enable, with 40 or 100 Newton iterations a point and with KLU. The same
  kind of stall at t = 0 (ngdebug set) showed kickp as NaN. A reading of the ngspice source
  suggests that each retry starts from the failed iterate, which would explain why no smaller step
  helps; this was not confirmed. At ff the stall named enb, or dsum
  with a 1 T shunt on every node, so the node named is not the cause. 1 G shunts on the stack nodes
  of the band decoder and the DAC did not help. With a fine step the ring starts, and kickp moves by
  6 nV and ibn by under 1 nV, so the bias start-up holds.
- A pulse from 1 ns before the enable now puts a breakpoint every 10 ps, for about 47 steps a ring
  cycle. With 12 ps the ff run still stalled 3.3 ns after the enable and 14 ps stalled at
  the enable, so where it strikes depends on the step pattern. Every corner runs at 10 ps, and a change to
  the cells can bring the stall back.

- On the seven-bit DAC the clean-clone sign-off of be559f6 stopped the start bench at tt and ff
  with "ibn never settles". The deck read ibn's final value at the coarse fs step's centre, and
  that step's edge, through the gate capacitance of the DAC's 8-fin units (about 1500 fins on
  ibn), kicked ibn by 1.05 mV at tt, just past the bench's 1 mV band, so every later point looked
  unsettled. ibn is back within 0.01 mV of its value 10 ns after the step. The deck now reads ibn
  20 ns before the step, and the bias start is judged up to that point.
- The clean-clone sign-off of 246bfc0 stopped the start bench at tt and ff at 21 ns on the
  supply ramp (timestep too small at the bias's kickp at tt and the DAC's dsum at ff), once the
  buffer held the retimed clock gate's two latches. A pulse source of 300 pulses of 200 ps now
  sets breakpoints over the ramp's first 60 ns, and `signoff sim` of the start bench met its rows
  at tt, ss and ff (2.4 to 2.7 CPU minutes a corner).

## Tap string and comparators
- With NAND set-reset gates straight on the StrongARM outputs, the previous decision changed the
  load on one side, and a 1 mV overdrive read wrong at ss. Both outputs now drive 2-fin inverters
  into a NOR latch, so both sides are loaded alike.
- Four latches with 64-fin inputs kicked vz (C1) by 0.38 mV. RC filters of 40 ns on vz and on each
  tap, the tap side sized so both dip alike, bring it to 0.009 to 0.040 mV.
- The first string (90 uA on 300 ohm with a 1.8 k divider and a 16-fin selector) settled with 32 ns
  at tt and 50 ns at ss. It carries 180 uA on 160 ohm with a 1.2 k divider and a 48-fin selector.
- The tap copy mirrored the dn sink's gate, which carries 8 + code units once the code legs turn
  on, so with the pump enabled the taps would spread by (8 + code)/8. While the pump runs the tap
  current now comes from a 20-fin copy of ibn, and the taps move by 0.2 to 0.9 mV.
- The string centres at mid-supply, where the single-node preset sat 5 to 19 mV below it, so every
  tap moved up by up to 27 mV at ss.
- Every comparator deck stopped with "timestep too small" at a 20 ps and at a 5 ps ceiling; they
  run at 2 ps.

## Calibration with fs
- Fine fs moves the band by up to 4.8 % after the trim, while the band's reach came from the trim
  counts alone, so a write from N = 16 to 17 at tt was accepted and then sat unqualified until the
  relock timer ran out. The reach is now taken from the trim counts at taps 1 and 5, shifted by the
  fine step.
- Qualifying lock on vz hid the planted lock-detect fault, because both band-short cases keep vz
  outside the window. A case that drops one fdiv rise every 100 cycles with vz inside catches it.
- In LOCKED the logic watched only the 32-cycle counts, so a held band that drifted until vz sat
  outside taps 1 and 5 stayed locked with exact counts and never recalibrated (drift bench at tt,
  N = 20 cold to hot and N = 29 hot to cold, clk_out 0.17 and 0.12 % off N fref at the worst
  point, no loss in 4000 cycles). A lock window is now also missed when vz was outside in any of
  its cycles, and a missed window leads to loss and its confirmation as before. The logic bench
  case vz_leaves_taps slows a band until its lock point sits between tap 5 and the top of the
  pump window, and it fails on the old logic.
- Those two cases were meant to stop where the held band is 0.5 % past its reach, but the drift
  model left out the held fs code (30 and 35 in the model's calibration) and stopped 2.1 and
  2.5 % inside the reach, where the loop held without a slip. Reach and room now add the held
  fs, so the worst hot-to-cold case at tt is N = 21. The logic case finds its marginal stop from
  the band and fs the logic chose, because the logic's fine step can land one code from the
  model's (29 against 30 at N = 20). At those stops the old logic also confirmed the loss from
  the counts, but only 1944 and 1433 cycles into the drift against 472 and 408 now.

## Holding lock over drift
- The first code rule rescaled 8 + code by the fs DAC's units at the tracked code against those at
  loop closure, as if Kvco were flat and Icp alone followed the bias. The drift bench, which benches
  both pairings of temperature with supply at each process, showed Kvco falling 20 to 30 % from
  0 C to 105 C while Icp rises about 40 %, so the rule over-corrected: 5.25 to 13.79 MHz after
  drift, with the code driven to 15 going cold and to 0 to 2 going hot. The code now moves by a
  quarter of the DAC's change (6.48 to 12.62 MHz in the same bench). Holding the code gives 6.33 to
  13.11 MHz on the same ends. What is left follows supply, which fs does not see: at ss a 5 %
  supply step moves the loop gain by about 21 %, so the case from 105 C and 0.665 V to 0 C and
  0.735 V ends at 12.62 MHz with the code at 15.
- fs room: from 105 C and 0.735 V to 0 C and 0.665 V at ss tracking takes fs from 36 to 59,
  leaving 4 steps against the 8 we want. The DAC's top (1.46 times code 32) is the limit.
  fs now has a seventh bit (see Fixed-share DAC): the six-bit law shifted up by 32 codes with 32
  more at each end, so calibration starts at fs 64 and has 63 codes above it. The drift bench run
  by `signoff sim` on the seven-bit cell (commit 1a98199) left at least 35 steps of room (ss, 105 C
  and 0.735 V to 0 C and 0.665 V, N = 21, fs 69 to 92), with 0 of 180 cases losing lock; the
  clean-clone sign-off of d60e7bb gave the same.
- A relock case of the fast drift (ss, 105 C and 0.735 V to 0 C and 0.665 V, N = 18, the drift over
  1000 cycles) started its new calibration 377 cycles into the drift. The trim's two counts were
  taken at two points of the drift, the code saturated at 15 and cal_fail was set, and the logic
  then locked with the gate shut and stayed there. A calibration with cal_fail set is now never
  declared locked, so its acquisition expires and it is tried again like any other. The case now
  locks after the retry, 15.4 us after the loss, and follows the logic until a lock taken after
  the drift's end holds. saturated_code, whose trim cannot succeed, now sees three calibrations.
  relock_timeout spread its taps 1.7 times, which put the new calibration's trim below code 0;
  it now spreads them 1.4 times, which still puts the one-step write inside the narrowed reach.
- After ck4 stopped inside a count window, later windows read the stale count again, so a dead
  oscillator looked like a working band. Such windows now read zero.
- The mirror line's step deck with the ring stopped stalled ("timestep too small" at the bias's
  kickp) at a 50 ns step ceiling at tt, 0.665 V and 105 C. It runs at 20 ns and retries a stalled
  run at 5 ns and 1 ns; 20 ns and 1 ns gave the same time constant within 0.01 % at tt.

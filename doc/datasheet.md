# Waiquad datasheet

Waiquad makes a 4.0 to 7.5 GHz clock from a 250 MHz reference on ASAP7 at 0.7 V, with
N = 16 + 8 M3 + 4 M2 + DIV from 16 to 30. It is a charge-pump PLL with a three-stage ring
oscillator of 16 bands, a phase-switching prescaler and control logic that starts the loop,
picks the band, trims the loop gain and watches lock. Every analog block and all divider logic
are transistors on schematics, and the logic is synthesisable SystemVerilog. Each figure below
names the run that made it and says whether it comes from the schematic or the model. No figure
comes from an extracted layout, because nothing analog is drawn on ASAP7, so every schematic
figure is also run with its wire loads doubled.

## Pins of the analog top (spice/waiquad.spice)

| Pin | Direction | Function |
|---|---|---|
| ref | in | 250 MHz reference |
| rst | in | Holds both PFD flip-flops in reset while high (ctrl's pfd_rst) |
| en_bias, en_cp, en_vco, en_pre | in | Enables of the bias, the pump, the oscillator and the preset, active high |
| fast | in | Shorts the RC filter on the oscillator's fixed-share mirror line while high, from reset until the loop closes |
| sel2, sel1, sel0 | in | Preset tap; 3 is the search voltage, 1 and 5 are the trim taps |
| band3 to band0 | in | Oscillator band; 0 is the lowest |
| fs6 to fs0 | in | Fixed-share code of the oscillator, 64 in the middle, about 1.2 % of frequency a code there |
| code3 to code0 | in | Pump code, Icp = 1.22 uA x (8 + code) at tt, following the bias current |
| m3, m2, div1, div0 | in | Modulus, N = 16 + 8 m3 + 4 m2 + 2 div1 + div0, retimed on the falling edge of fdiv |
| gate | in | clk_out runs while high and is held low while low; the gate changes only while the clock is low |
| clk_out | out | Clock to the 20 fF spine |
| fdiv | out | Divided clock, one rising edge every N output cycles |
| ck4 | out | Multiplexer output through a minimum inverter, a quarter of the oscillator during calibration |
| above, below, outside | out | vcmp: vz above tap 4, below tap 2, outside taps 1 to 5, decided on each rising edge of ref |
| vctrl | out | Oscillator control voltage, for observation |
| vdd, vss | supply | 0.7 V +-5 % |

## Pins of the logic (rtl/ctrl.sv)

All pins but ck4 and fdiv are in the reference domain. The reference clock pin is named ref_clk
because ref is a SystemVerilog keyword.

| Pin | Direction | Function |
|---|---|---|
| ref_clk, rst_n | in | Reference clock; reset, asserted asynchronously and released synchronously |
| ck4, fdiv | in | Count clock and divided clock from the analog top |
| addr[2:0], wdata[7:0], write, rdata[7:0] | in, out | Register port |
| en_bias, en_cp, en_vco, en_pre, fast | out | Block enables and the mirror-line filter short |
| sel[2:0], band[3:0], code[3:0] | out | Preset tap, band and pump code |
| fs[6:0] | out | Fixed-share code, 64 after reset |
| above, below, outside | in | vcmp outputs; outside qualifies lock, above and below drive tracking |
| m3, m2, div[1:0] | out | Modulus, forced to N = 16 with DIV = 0 during calibration |
| pfd_rst, gate | out | PFD held in reset until the loop closes; clk_out gate |
| locked, cal_fail | out | Status, also in register 4 |

## Registers

| Address | Name | Fields |
|---|---|---|
| 0 | modulus | n[4:0], 16 to 30; any other value is refused and flags bad_modulus |
| 1 | control | start, force_band, force_code |
| 2 | band | band[3:0] in use; a write with force_band set is stored and loads at the next calibration |
| 3 | pump | code[3:0] in use, after trim and tracking; a write with force_code set is stored and loads at the next calibration |
| 4 | status | locked (bit 0), cal_fail, busy, bad_modulus, lost_count[3:0] (bits 7 to 4) |
| 5 | tracking | fs[6:0] in use (bits 6 to 0), track_limit (bit 7) |

## Blocks

| Block | Cell | Transistors | What it is |
|---|---|---|---|
| bias | bias | 18 | Beta multiplier with start-up, a 160 and 1280-fin NMOS core at 4 uA a branch under a degenerated 40-fin PMOS mirror, and a 26-fin output diode at 2 uA a fin, so 10 uA on a mirror unit of 5 fins at l = 40 nm |
| pfd | pfd | 34 | Tri-state, two dynamic flip-flops, reset through a NOR and two inverters |
| cp | cp | 54 | Current steering on a base of 8 units of 1.22 uA and a 4-bit code, a local driver for every switch gate, the code DAC and its mirrors at four times the fins and current of the unit for matching, the dn sink (a stack of four 40 nm devices) mirrored from the DAC and the up source servoed to it from the dump node, a tap current (port itap) from one 78-fin copy of ibn that never carries the code legs, in the trim and in lock alike |
| lf | lf | 0 | R 10 k from vctrl to vz, C1 12 pF on vz, C2 0.3 pF on vctrl |
| vpreset | vpreset | 45 | Eight taps on seven 160-ohm resistors carrying 180 uA from the pump's tap current, centred at vdd/2 by a 1.2 k divider, a selector tree onto vctrl and vz while presetting; taps 1, 2, 4 and 5 stay on the string for vcmp |
| vcmp | vcmp | 104 | Four clocked StrongARM latches of vz against taps 1, 2, 4 and 5 behind 40 ns input filters, each into a NOR set-reset latch |
| vco | vco | 192 | Fixed share of about 400 uA at fs 64 from a 7-bit DAC on the bias, through a 1 M, 20 pF filter, a degenerated slvt V-to-I for the rest, three starved inverters at l = 40 nm, 15 thermometer band segments of geometric size on every node and their decoder |
| buf | buf | 42 | Inverter chain with a latch-based clock gate, tap for the divider ahead of the gate; gate is sampled on tap's rising edge and retimed by a latch open while tap is high, so the gate latch (6-fin output) changes only in tap's low half and never shortens a pulse on the spine |
| div | split, div2, or2, mux4, sbreg, mapff, mapadd, div23, dffn, inv4, inv1 | 370 | Phase-switching prescaler, two divide-by-2/3 cells, modulus retiming |
| ctrl | rtl/*.sv | logic | Sequencer, coarse and fine fs, band search, gain trim, lock detect, tracking of fs and the pump code, registers |

The analog top holds 911 transistors.

### Oscillator

The ring current is mostly a fixed share mirrored from the bias, about 80 % at the 7.5 GHz lock
point at every corner, so the ring is starved only lightly and its gain stays moderate. The
mirror line runs through a 1 M, 20 pF filter (8 kHz at tt), which keeps the bias's noise out of
the ring, and the fast pin shorts the filter's resistor through calibration. The fixed share is set
by a 7-bit DAC ahead of the filter (fs): a one-unit base, thermometer segments of 8 and 16 units on
the upper four bits and binary units below, one unit a code up to 64 and two above, so the ring
runs at 0.68 to 0.70 of its code-64 frequency at fs 32 and 1.33 to 1.48 times at fs 95, and a code
reaches the ring only through the filter. Codes 0 to 31 and 96 to 127 are drift room that
calibration leaves to tracking. A source-degenerated
slvt V-to-I adds the part that follows vctrl, so the local slope stays within 15 % of the slope
between the trim taps over the middle of the window. The band bank has 15 thermometer segments
per node, each 9 % smaller than the one above it, so every band step is close to the same
ratio.

### Divider

The buffer tap is split into ck and ckb. The first divide-by-2 is a pseudo-NMOS ring of four
nodes (Design of a 5.8 GHz Multi-Modulus Prescaler, section 5.1) whose phases rise on falling
edges of ck. The second divide-by-2 is the same cell, clocked by matched OR gates of phases 2
and 3, and 4 and 1, so all four divide-by-4 phases b1 to b4 are launched by edges of one
polarity. The multiplexer is four NAND2 gates into a NAND4 whose NMOS are kept at 2 fins, so
that its rising edge does not depend on which input fired.

Each of the two select registers is a selective-blocking register of PMOS-coupled latches
(section 5.2.2). The register that switches b1 and b3 is clocked by the OR of b2 and b4, and the
one that switches b2 and b4 by the OR of b1 and b3. A select therefore changes only while both
phases it switches are low, at any input frequency. The master latch is written from a copy of
its clock delayed by two inverters, so that the blocking inputs, which come late from the
accumulator, still reach it at ss with the wire loads doubled. The stop state {c1, c0} comes from a
two-bit accumulator clocked by fdiv (section 5.2.3), so DIV steps take DIV successive windows
and give one output period of (4 + DIV) input periods. Two divide-by-2/3 cells with local
feedback follow. fdiv is the first cell's modout inverted, and the modulus is retimed on its
falling edge, while neither cell is deciding on a swallow.

## Calibration and lock

After reset the logic enables the bias with fast high, and fast stays high through the wait and
every calibration step until the loop closes. The wait of 1024 cycles (4 us) lets the filter and
the pump's servo settle, and its last 96 cycles hold coarse fs: bands 15 and 0 are counted at the
centre tap with fs at 32, and where the target lies outside the bank fs moves by the count ratio
(1.196 % a code) and settles for 32 cycles. While the pump is disabled its switches steer both sources into the dump node, so the
servo runs from the bias, and the pump is enabled only when the loop closes. Lock time is
counted from the start of band search.

From a supply ramp the bias starts within the ramp, and with fast high the mirror line follows a
coarse step of 16 fs codes with a time constant of 12 to 38 ns. At the moment band search would
start, 128 ns after that step, the line rests 0.031 / 0.66 / 0.009 mV from its final value at
tt / ss / ff, and the ring, enabled after it, runs steadily within 0.3 ns and moves the line by
under 0.08 mV (start bench, clean-clone sign-off of d60e7bb).

| Step | What the logic does | Reference cycles |
|---|---|---|
| Preset | vpreset holds vctrl and vz at the centre tap, the pump is off, N = 16 with DIV = 0 | 40 |
| Band search | Four binary decisions, then one comparison with the neighbouring band, each counting ck4 over 32 cycles against 8 N | about 180 |
| Gain trim | ck4 counted over 64 cycles at taps 1 and 5, code from the count difference | about 140 |
| Fine fs | The kept band counted at the centre tap over 64 cycles and fs stepped to within half a code of the target, with one check after a move | about 100 to 200 |
| Close loop | The real N applied at the fdiv falling edge, preset released from the centre tap, fast low, pump enabled, PFD out of reset, tracking started | about 10 |
| Lock detect | One fdiv edge in every reference cycle, counted at the falling reference edge, and vz inside taps 1 and 5, for two windows of 64 cycles, with cal_fail clear | 128 after settling, 2048 at most |

The trim rule sets 8 + code = (2 N x 371 + 16 d) / (32 d), rounded down, where d is the count
difference between the two trim taps. The taps are spread by a copy of the pump's dn sink in
resistors of the filter's kind, so d is proportional to Kvco Iunit R, the product that sets the
bandwidth, and the trim sees the mismatch of the pump's code DAC and mirrors. A code outside 0 to 15 is clamped and sets cal_fail. A search that ends at band 0
counting above the target or at band 15 counting below it also sets cal_fail. In both cases the
nearest band and code are kept and the loop still closes.

The target modulus is latched when calibration starts and when a write is accepted while locked.
If the modulus register differs from the latched target at any time before lock, calibration
starts again with the new target. A write while locked drops the lock flag and is applied at the
falling edge of fdiv. The loop relocks in the same band, with clk_out running, when 16 N lies
inside the band's reach, which is the span between the two trim counts narrowed by one tap step
(a quarter of their difference) at each end and shifted by the fine fs step. The reach is set when
the loop closes, and tracking never moves it. At the benched taps no one-step write lies inside
it, so a write of N +-1 calibrates again with clk_out held low (3.2 to 3.4 us).

The gate holds clk_out low from before calibration until lock. A calibration that starts on a
running clk_out (from lock, a confirmed loss or a write) first drops the gate, and band, fs, sel
and the modulus move one reference cycle later, so the pulse in flight at the buffer finishes on
the old setting. A band or code written with force_band or force_code set is stored and loads
only when the next calibration starts. A 32-cycle window with a count off by one or more, or with
vz outside taps 1 and 5 in any of its cycles, drops the lock flag. Any further such window within
the next 64 confirms the loss, which counts in lost_count and starts a new calibration with
clk_out low, and 64 clean windows set the lock flag again.

Every acquisition is timed at 2048 cycles (8.2 us). A calibration that sets cal_fail is never
declared locked. On expiry the logic calibrates again, and after the third expiry of one
calibration's acquisitions it sets cal_fail, keeps the loop closed with clk_out held low and
waits for a start, a modulus write or reset. A ck4 that stops counts as zero, so a dead
oscillator ends in cal_fail too.

### Tracking

From loop closure on, the logic keeps the ring's fixed share where the loop needs it as the die
heats, cools or its supply moves. It samples above and below every 256 reference cycles. Two
successive samples with vz above tap 4 step fs up by one, and two below tap 2 step it down, with
at least 25,088 cycles (100 us) between steps. A step reaches the ring through the mirror line's
filter (20.0 us, benched with the ring stopped at every drift end), so the loop sees a slow ramp
and the phase error of a step peaks at 2.2 to 2.4 ps (drift bench, model). Tracking follows about
12 % of frequency a millisecond.

After each step the pump code follows. With u = 8 + code and fs_closed taken when the loop
closed, and D(c) the DAC's units at code c (c + 1 up to code 64, 2 c - 63 above),

    8 + code = u (3 D(fs_closed) + D(fs)) / (4 D(fs_closed)), rounded half up, clamped to 0..15.

The DAC follows the bias's temperature drift, but Kvco falls as the ring heats while Icp rises,
so the loop gain moves by about a quarter of the DAC's ratio. A forced code is not moved.

![Tracking through a drift](plots/tracking.png)

The plot shows two drift bench cases in the model, on the ends benched in the clean-clone
sign-off of commit d60e7bb (dev/tracking_plot.py): vz rides tap 4 or tap 2 while fs steps every
100 us or so, and the code moves a unit every few steps.

At either end of fs, when a step is due at fs 127 or fs 0, tracking stops in both directions and
sets track_limit (register 5, bit 7) until the next calibration. From then on lock is judged on
the counts alone, so the loop stays locked and clk_out keeps running while every window counts
exactly 32, even with vz outside taps 1 and 5. A drift that carries the band beyond its reach
after that slips a count, and the loss is confirmed and calibrated as above.

## Results

The rows of the specification and their figures are in the README, from the sign-off run. The
block figures below marked loop come from the loop bench of an earlier sign-off, the clean-clone
run of commit d60e7bb, before the buffer's clock gate was retimed. Those marked pump come from the pump hand bench (`python3 benches/pump.py
--corner C`) on the servoed pump of commit 504f97c, before the bias core went to 40 fins and the
tap copy to 40 fins; it was not run again on the final cells. The divider's power comes from the
first loop's sign-off, before the select register's write clock was added (8 of the divider's 370
transistors). All are on schematics with wires at their estimate.

| Figure | Budget | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Band step, least to greatest (%) | 8 to 9.5 | 8.38 to 9.46 | 9.48 to 11.18 | 5.97 to 8.14 | loop |
| Tuning of a band within the window, fs at the middle (%) | 25 to 30 | 28.0 to 31.6 | 14.5 to 17.3 | 37.6 to 40.7 | loop |
| Local against trim slope, worst over the middle of the window | within 15 % | 0.94 | 0.93 | 0.95 | loop |
| Kvco at 7.5 GHz (GHz/V) | about 6.5 | 6.98 | 4.23 | 7.89 | loop |
| Drift room below and above the 7.5 GHz lock point, fs at the middle (%) | 5 | 9.6, 7.7 | 2.0, 2.8 | 13.3, 12.9 | loop |
| Fixed share of the ring current at 7.5 GHz, fs at the middle (%) | 60 | 82.2 | 76.8 | 79.0 | loop |
| Buffer power (mW) | 1.5 | 0.11 | 0.11 | 0.11 | loop |
| Buffer duty, band 0 and band 15, no mismatch (%) | 48 to 52 | 50.9, 51.8 | 50.4, 50.8 | 51.0, 52.0 | loop |
| Oscillator power at 7.5 GHz (mW) | 1.7 | 1.86 | 1.81 | 2.47 | loop |
| Pump current at code 6 (uA) | about 17 | 16.7 | 17.0 | 19.9 | loop |
| Trimmed code over N = 16 to 30 | near 6 | 5 to 7 | 8 to 11 | 4 to 5 | loop (model calibration) |
| Pump up and dn mismatch, 0.20 V to vdd - 0.20 V, codes 0, 6, 15 (%) | 2 | 0.23 | -2.09 (code 15, 0.50 V) | 0.23 | pump |
| Pump and PFD offset at zero phase, mid window (ps) | 2 | 0.89 | 1.48 | 0.78 | pump |
| Pump and PFD offset at zero phase, 0.2 V (ps) | 2 | 3.50 | 4.17 | 3.59 | pump |
| Pump leakage at 105 C, worst of off, closed and idle (nA) | 3 | 0.028 | 0.048 | 0.016 | pump |
| Pump current settled after enable (ns) | | 72.5 | 172.5 | 52.5 | pump |
| Divider power at 7.5 GHz, N = 30 (mW) | 3 | 0.90 | 0.53 | 1.47 | divider (first loop's sign-off; the bench no longer runs 7.5 GHz) |

The window is vctrl from 0.20 V to vdd - 0.20 V, and the loop bench's curves are taken with fs at
64. A band step is taken at the window's middle in percent of the lower band, a band's tuning in
percent of its bottom frequency, and the README's band overlap in percent of the lower band's top
frequency.

The PFD's reset pulse and skew and the preset's settling were not run again on the final cells.

The model's rows after gain trim come from the same loop bench. Bandwidth is the closed-loop
-3 dB point and margin includes the reference sampling as exp(-s T/2), worst over N = 16 to 30
and over R, C1 and C2 each at -20 %, nominal and +20 % of their nominal values. The bias current,
the pump unit and the trim taps are set by resistors of the filter's kind, so a spread of R
scales Icp by 1/R and holds Icp R. With Icp held instead, the greatest bandwidth is 11.9 MHz at
tt, 9.8 MHz at ss and 15.4 MHz at ff, and the least margin 58.9, 56.8 and 60.6 deg (printed by
the loop bench as bw_max_icp_held_mhz and pm_min_icp_held_deg).

### Power by block

At 7.5 GHz in lock, in mW. The total comes from the lock bench's hold runs on the whole IP and
the blocks from their own benches, whose loads and drivers differ from the IP's, so the blocks
do not add up to the total exactly. The logic is not included.

| Block | tt | ss | ff | Bench, source |
|---|---|---|---|---|
| Whole IP in lock | 3.59 | 3.15 | 4.95 | lock, kicked hold run (transistors), sign-off of 246bfc0 |
| Oscillator with its bias share and the fs DAC | 1.86 | 1.81 | 2.47 | loop, sign-off of d60e7bb |
| Buffer into the 20 fF spine | 0.11 | 0.11 | 0.11 | loop, sign-off of d60e7bb |
| Divider, N = 30 | 0.90 | 0.53 | 1.47 | divider, first loop's sign-off |

## Lock on transistors

The lock bench starts each run from the band and code that the model's calibration picks at
that corner, with vctrl at its lock value, and runs it in the specification's two-run form at
every corner: a settling run from a 240 ps step with pfd, cp, lf, vpreset and bias on
transistors and the oscillator and divider behavioural, fitted to their benched curve, and one
hold run of the whole IP on transistors that starts in lock 30 ps late and, after ten cycles, is
kicked by a step of the reference to about 30 ps early for ten more. The two runs go side by
side in processes of their own, and the model follows the kicked run as the sum of its two step
responses.
`make run` (the lock bench with --whole) also runs the whole IP on transistors from the same
step. That run took 33.5 CPU minutes at tt on the 672 devices of commit b894c3e and is estimated
at 45.5 to 55.0 on the present 884, over the 30 minutes the specification allows a corner, so CI
leaves it out at every corner. The whole-run figures below are from
`make run CORNER=tt` on commit b894c3e, outside CI; the others are from the sign-off run named in
the README, on schematics. The model is compared with each run from that run's first error,
and with the hold runs from the frequency that the pre-run measured at the start voltage, since
the hold runs start there and not exactly on target.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, code | 13, 6 | 12, 11 | 12, 5 |
| Whole run: step, residual over the last 16 cycles (ps) | 239.8, 6.17 (`make run`) | not run | not run |
| Whole run: CPU minutes | 33.5 measured on 672 devices; 45.5 estimated on 884 | estimated 52.6 | estimated 55.0 |
| Settling run: step, residual (ps) | 238.5, 2.13 | 239.0, 4.36 | 240.0, 0.14 |
| Kicked hold run: wrong counts, wrong-sign corrections | 0, 0 | 0, 0 | 0, 0 |
| Power at 7.5 GHz in lock (mW) | 3.59 | 3.15 | 4.95 |
| Model against the settling run, the late and early halves of the kicked hold run (% of the first error) | 1.65, 3.96, 11.63 | 2.15, 3.97, 5.53 | 1.95, 9.14, 16.43 |

The whole run at tt is 360 ns long and ends 6.17 ps off, still on the slow tail of the filter
zero (R C1 = 120 ns). The model follows it within 1.27 % of the step.

## Mismatch, noise, spurs and drift

Figures are from the clean-clone sign-off of commit 246bfc0, on schematics, except the jitter shares, phase noise and quarter spur rows, which are from that of d60e7bb, and the drift figures
from the drift bench as stated below.
Mismatch is a threshold offset on every FinFET of the blocks named, 15 mV sigma for one fin
falling with the square root of the fin count, over 30 fixed seeds.

| Figure | tt | ss | ff | Bench, source |
|---|---|---|---|---|
| Nominal switched-period errors at the multiplexer (ps) | +0.21, +0.04, -0.03, -0.23 | +0.31, +0.06, -0.03, -0.35 | +0.15, +0.02, -0.03, -0.16 | spacing, schematic |
| Worst spacing error over 30 seeds, wires 1x and 2x (ps) | 1.64, 1.85 | 2.13, 2.45 | 1.39, 1.53 | spacing, schematic |
| Duty over 30 seeds, least to greatest (%) | 48.7 to 53.5 | 46.2 to 53.1 | 48.9 to 53.5 | duty, schematic |
| Static offset of bias, pump and preset, worst of 30 seeds (ps) | 1.55 | 1.98 | 2.37 | match, pump pulses at zero phase |
| Up against dn at code 6 over 30 seeds, sigma and worst (%) | 0.37, -0.84 | 0.51, -1.40 | 0.32, +0.82 | match, schematic |
| Icp at code 6, sigma over 30 seeds (%) | 7.95 | 5.75 | 8.84 | match, schematic |
| Bias current as a 5-fin load sees it, sigma over 30 seeds (%) | 6.1 | 4.6 | 6.6 | match, schematic |
| Bandwidth after trim over 30 seeds and N = 16 to 30 (MHz) | 7.23 to 11.02 | 7.86 to 10.39 | 7.83 to 11.81 | match, model on each seed's benches |
| Parts of 30 outside 6 to 12 MHz after trim, parts whose trim saturates | 0, 0 | 0, 0 | 0, 0 | match, model |
| Code room over 30 seeds, low and high end of the code's 8 to 23 units | 1.41, 1.29 | 1.80, 1.09 | 1.30, 1.35 | match, model |
| Least phase margin after trim over 30 seeds (deg) | 66.3 | 67.2 | 61.4 | match, model |
| Comparator offset over 30 seeds, sigma and worst (mV) | 3.47, 10.5 | 3.64, 10.5 | 3.87, 10.5 | match, schematic (3 mV rungs) |
| fs DAC over 30 seeds: least and greatest code step over the mean step | 0.393, 1.76 | 0.476, 1.68 | 0.366, 1.79 | match, schematic (DC) |
| Jitter, 10 kHz to 100 MHz at 7.5 GHz (ps) | 2.71 | 2.23 | 2.62 | loop, model estimate |
| Jitter shares: oscillator, filter, pump, bias (%) | 79.3, 13.8, 6.8, 0.0 | 80.5, 11.9, 7.6, 0.1 | 80.1, 14.0, 5.9, 0.0 | loop, model estimate |
| Phase noise at 1 MHz in lock (dBc/Hz) | -93.9 | -94.1 | -96.2 | loop, model estimate |
| Quarter-reference spur, nominal and worst seed (dBc) | -74.5, -64.7 | -73.1, -65.4 | -75.6, -62.8 | loop, model with the spacing record |
| Reference spur (dBc) | -136.7 | -115.9 | -130.9 | loop, model |

The match bench benches each seed's bias, pump and preset as one part: the pump's up and dn
currents at every code and the preset's taps at DC, the net charge of three pump pulses at zero
phase, then the model's calibration and trim for that part at N = 16 to 30 at the corner's
passives. The trim cancels what the preset's tap current shares with Icp, which is the bias, the
pump's code DAC base and its mirrors. It does not cancel the dn sink against the tap copy, nor the
code legs, which join after the trim. Those run at four times the fins and current of the unit, so
every part lies inside 6 to 12 MHz. The code keeps 1.25 times of room at both ends at tt and ff,
but at ss the high end keeps 1.09 over the seeds (signoff/pending, pump_code_room).

The jitter estimate takes the ring's impulse sensitivity from kicked transients at the 7.5 GHz
band, the device noise from .noise at 40 points of the cycle, and the bias, pump and filter noise
from .noise of their decks, each shaped by the loop after trim. It is not a simulated jitter.

The drift bench benches four ends at each of tt, ss and ff (0 C and 105 C, each at 0.665 V and
0.735 V) in its own run: the pump at every code, the idle leakage, the preset and tracking taps,
the fs figures, the mirror line's step with the ring stopped, and the band curves that
calibration asks for. It calibrates at one end of each pairing (0 C at 0.735 V against 105 C at
0.665 V, and 0 C at 0.665 V against 105 C at 0.735 V), carries the locked loop to the other over
4 ms with the logic's tracking in the model, and then holds it there for 0.4 ms, for N = 16 to
30 in both directions (180 cases). In the clean-clone sign-off of commit d60e7bb no case lost
lock, the least fs room left was 35 steps (ss), the bandwidth after drift was 6.48 to 12.40 MHz
and the least margin 65.7 deg, all from the model on the ends benched in that run. The logic's tracking against the model in the least-room case of each
process, pairing and direction (12 cases) gave the same fs, code and step cycles. A drift over
1000 cycles, far faster than tracking, still loses lock, and in all 16 such cases the logic
confirms the loss, holds clk_out low and locks again within 3.40 us of the calibration that
locks.

## Logic layout

The logic goes through the stock OpenROAD flow on asap7 by flow/run.sh (`make flow`, the flow
bench): synthesis with read_slang at the slow library, floorplan at 35 % utilisation, placement,
clock tree and detailed routing, then each corner timed in a session of its own on the final
layout and its parasitics with a 5 % derate early and late. ref_clk is timed at 4000 ps, ck4 at
320 ps and fdiv at four ck4 periods, and each
synchroniser's first stage is bounded at one ck4 period with no hold check. Figures from the flow
bench in the clean-clone sign-off of commit 246bfc0:

| Figure | Value |
|---|---|
| Worst setup slack, slow corner (SS, 0.63 V, 100 C) | +0.017 ns |
| Worst hold slack, fast corner (FF, 0.77 V, 25 C) | +0.024 ns |
| Route violations after detailed routing | 0 |
| Cells, cell area, core area | 5301, 618.9 um2, 1586.0 um2 |

ck4's period is a quarter of band 15's window top at ss models, 105 C, 0.665 V and R and C at
0.8 (12.49 GHz in the divider bench by hand on the seven-bit cells). The fastest count that
calibration makes is a forced band 15 trimmed at tap 5 with fs at 64, 12.21 GHz there, so the
period leaves 2 % for the ring's mismatch. The ck4 counter's upper bits run behind registered
carries so that no incrementer is longer than four bits.

## Known limits

- Tuning per band follows temperature more than process: 14.5 to 17.3 % at ss and 105 C against
  37.6 to 40.7 % at ff and 0 C (fs at the middle). Tracking moves fs to hold lock over temperature
  and supply; from 105 C at 0.735 V to 0 C at 0.665 V at ss it takes fs from 69 to 92 and leaves
  35 steps before the DAC's top (drift bench).
- The loop gain after a drift follows supply, which fs does not see, so the bandwidth after drift
  reaches 12.42 MHz (clean-clone sign-off of 246bfc0; 12.40 MHz at ff from 0 C and 0.665 V to
  105 C and 0.735 V and 12.34 MHz at ss from 105 C and 0.665 V to 0 C and 0.735 V on the cells
  before the four-times pump chain).
- No one-step modulus write lies inside the narrowed reach at the benched taps, so every write
  calibrates again with clk_out held low for 3.2 to 3.4 us.
- A calibration that runs during a disturbance and sets cal_fail is tried again only after its
  2048-cycle acquisition expires, so clk_out is held low for about 15 us in that case (drift bench,
  a 1000-cycle drift at ss).
- With the passives against the transistors (Crossings, Findings), the gain trim saturates at
  every modulus at ss models, 105 C, 0.665 V and R and C at 0.8, where the fixed share carries
  91 % of the ring current, so calibration fails and clk_out stays low at every N there. The
  other three crossings meet every printed row.
- Under mismatch the bandwidth after trim stays within 7.2 to 11.8 MHz over 30 parts (match
  bench), but at ss the pump code keeps only 1.09 times of room at its top over those parts and
  1.25 for the nominal part at N = 27, so a part further out could saturate its trim and set
  cal_fail at that N.
- The model follows the kicked hold run's early half within 16.4 % at ff (limit 20), because that
  half carries the late half's tail and the model is sensitive to the measured start frequency.
- ck4 is timed at 320 ps, 2 % above the fastest count that calibration makes at the slow, low-R
  crossing; mismatch in the ring was not simulated for it.
- The retimed clock gate delays gl by about 2 to 2.5 oscillator periods, and the buffer's duty at
  ss over 30 parts is 46.2 to 53.1 %, against 47.3 to 52.7 % before the gate's two latches.
- The band steps follow cspread while the ring's own capacitance does not, so they are 9.5 to
  11.2 % at ss and 6.0 to 8.1 % at ff. Range and overlap are met at every corner and both wire
  loads.
- The PFD reset pulse missed 40 to 60 ps at ss and ff, and grew to 66 ps at tt with the wire
  loads doubled, on the pump before the servo; it was not run again.
- The servoed pump's offset grows towards the window's ends (2.84 / 3.46 / 2.84 ps at 0.2 V at tt,
  ss and ff on the four-times chain, pump hand bench on commits 795902c and e3aed96),
  up against dn reads -2.07 % at ss, code 15 and 0.50 V, and the servo takes 88.5 ns at tt to
  follow the code legs after the pump is enabled.
- The bias current as a 5-fin load sees it spreads 6.1 and 6.6 % at one sigma at tt and ff,
  against a 5 % budget. The output diode at the loads' current density gives 5.2 to 5.7 % alone.
- The up switches are driven through one gate in the pump and the dn switches through two, so the
  paths are not of equal depth (read in the pump's netlist).
- The divider bench counts from 1.9 GHz at ss to 11.4 GHz at ss at a 1.9 ps step and reruns a
  stalled run at a finer step.
- The OR gates that clock the select registers load b1 and b2 on one input and b3 and b4 on the
  other, which leaves about 0.15 ps of systematic spacing error.

# Waiquad

Waiquad is a 4.0 to 7.5 GHz integer-N charge-pump PLL clock generator IP for the core clock of a
many-core accelerator, on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and 0 to 105 °C. It
multiplies a 250 MHz reference by N = 16 to 30, so the clock steps in 250 MHz increments. The
divider is a phase-switching prescaler: four divide-by-4 phases, a four-to-one multiplexer and a
phase-select state machine that advances the multiplexer by DIV phases each output cycle, then two
divide-by-2/3 cells, so N = 16 + 8 M3 + 4 M2 + DIV. The evenness of those four phases under
mismatch is what decides whether the loop ships, and the multiplexed edge is not retimed by the
oscillator so that the error stays visible.

This is a pre-layout design. Every analog block is transistors: leaf cells are hand-edited xschem
schematics, the levels above them are SPICE subcircuits, and the control logic is synthesisable
SystemVerilog. Nothing analog is drawn on ASAP7, so every wire load is also run doubled as the
layout stand-in. An edge-by-edge loop model in Python takes its parameters from the block benches
at each corner and gives bandwidth, margin and, with the logic under cocotb, lock time.

```
                  +-----+ up, dn +----+ icp  +----+ vctrl +---------------+     +-------------+
 ref 250 MHz --+->| pfd |------->| cp |----->| lf |------>| vco           |---->| buf         |--> clk_out
               |  +--^--+        +-^--+      +-^--+       | 3-stage ring, |     | 3 inverters,|    (20 fF spine)
               |     |      bias --+ code      | vpreset  | 16 bands, fs  |     | clock gate  |
               |     |                         |          +-------^-------+     +------+------+
               |     | fdiv  +-----------------------------------------------------+   | tap
               |     +-------| div: split, div2, div2, mux4, div23, div23          |<--+
               |             |      phase_sel <- phase_map <- m3, m2, div[1:0]     |--> ck4
               |             +-----------------------------------------------------+
               |                               +-> vcmp (vz against taps 1, 2, 4, 5) -> above, below, outside
               +--> ctrl (rtl/, reference clock): sequencer, coarse fs, band search, gain trim, fine fs,
                    lock detect, tracking of fs and code, registers; drives band, code, fs, sel, the enables,
                    fast, the modulus and gate
```

## Results

Every figure below comes from `signoff run signoff/waiquad.toml` in `.ci/run` on a clean clone of
commit 246bfc0 with an empty HOME, on schematic netlists with the wire loads estimated (no layout
is extracted). The bench named in each row made it. The loop bench's model rows are model figures
with parameters benched by the same bench at that corner, and its jitter and spur rows are model
estimates (the ring's ISF from kicked transients and .noise of the ring, bias, pump and filter;
spurs from the benched pump errors and the spacing bench's record). The spacing, duty and match
rows are the worst of 30 fixed mismatch seeds. The logic's flow rows come from the routed layout
of the logic. Rows marked own are the project's own, beside the specification's.

| Row | Limit | tt | ss | ff | Wires doubled (tt, ss, ff) | Bench, source | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency in the window | at most 4.0 GHz | 2.11 | 1.92 | 2.72 | 2.11, 1.92, 2.72 | loop, schematic | met |
| Highest frequency in the window | at least 7.5 GHz | 10.28 | 10.20 | 10.75 | 10.01, 9.84, 10.57 | loop, schematic | met |
| Least overlap of adjacent bands | at least 3 % | 15.6 | 4.7 | 23.1 | 15.9, 5.0, 23.1 | loop, schematic | met |
| Least bandwidth after trim | at least 6 MHz | 8.28 | 8.24 | 8.14 | 8.19, 8.25, 8.23 | loop, model | met |
| Greatest bandwidth after trim | at most 12 MHz | 9.82 | 9.85 | 9.94 | 9.96, 9.85, 9.90 | loop, model | met |
| Least phase margin | at least 55 deg | 60.7 | 60.7 | 60.6 | 60.7, 60.7, 60.7 | loop, model | met |
| Lock time from band search with coarse and fine fs, N = 30 | at most 4 us | 3.37 | 3.39 | 3.24 | 3.21, 3.25, 3.24 | loop, model with the logic | met |
| Integrated jitter, 10 kHz to 100 MHz at 7.5 GHz | at most 4 ps | 2.71 | 2.23 | 2.62 | 2.71, 2.48, 2.59 | loop, model estimate | met |
| Quarter-reference spur, N = 29 (stretch) | at most -40 dBc | -64.7 | -65.3 | -62.9 | -63.4, -64.4, -62.2 | loop, model with the spacing record | met |
| Reference spur, N = 30 (stretch) | at most -35 dBc | -136.7 | -115.9 | -130.9 | -133.8, -115.4, -129.7 | loop, model | met |
| Phase spacing error at the multiplexer, worst of 30 seeds | at most 3 ps | 1.64 | 2.13 | 1.39 | 1.85, 2.45, 1.53 | spacing, schematic | met |
| Duty at the buffer, least and greatest of 30 seeds | 45 to 55 % | 48.7, 53.5 | 46.2, 53.1 | 48.9, 53.5 | 48.8 to 53.6, 46.5 to 53.6, 49.0 to 53.6 | duty, schematic | met |
| Wrong divider periods from 5 % below the lowest to 15 % above the highest ring frequency that calibration drives, N = 16, 29, 30 and a modulus change | 0 | 0 (2.19 to 10.98 GHz) | 0 (1.89 to 11.35 GHz) | 0 (2.91 to 11.17 GHz) | 0, 0, 0 | divider, schematic | met |
| Largest phase error, last 16 reference cycles, settling run | at most 10 ps | 2.13 | 4.36 | 0.14 | | lock, settling run | met |
| Phase step at the start of the settling run | at least 200 ps | 238.5 | 239.0 | 240.0 | | lock, settling run | met |
| Wrong fdiv counts, ten cycles of each sign from lock | 0 | 0 | 0 | 0 | | lock, kicked hold run (transistors) | met |
| Corrections of the wrong sign, ten cycles from +30 ps, then ten from about -30 ps | 0 | 0 | 0 | 0 | | lock, kicked hold run (transistors) | met |
| Model against the settling and kicked hold runs, worst, phase-step response | at most 20 % | 11.63 | 5.53 | 16.43 | | lock, model | met |
| Power at 7.5 GHz in lock | at most 20 mW | 3.59 | | | 3.64 at tt | lock, hold run (transistors) | met |
| Largest phase error and step, whole transistor run (no row: the limits take the two-run form at every corner) | at most 10 ps, at least 200 ps | 6.17, 239.8 | | | | lock --whole (`make run`), hand run on b894c3e | recorded outside CI |
| fs step at code 64, band 13 at 0.35 V (own) | 0.8 to 1.6 % | 1.22 | 1.02 | 1.28 | 1.22, 0.99, 1.28 | loop, schematic | met |
| fs line rises at every code (own) | 1 | 1 | 1 | 1 | 1, 1, 1 | loop, schematic (DC) | met |
| Frequency at fs 95 and fs 32 against fs 64 (own) | at least +30 %, at least -25 % | +44.5, -31.8 | +33.5, -30.5 | +48.0, -32.1 | +44.4 -31.8, +32.4 -30.0, +48.0 -32.0 | loop, schematic | met |
| Filter rest at band search, ring start after en, kick of the ring on the line (own) | at most 1 mV, 50 ns, 1 mV | 0.031, 0.18, 0.052 | 0.66, 0.29, 0.040 | 0.003, 0.26, 0.075 | | start, schematic from a supply ramp (signoff sim on the commit after the sign-off, see below) | met |
| fs DAC over 30 seeds: seeds with a falling code, least and greatest step over the mean (own) | 0, at least 0.25, at most 2 | 0, 0.393, 1.76 | 0, 0.476, 1.68 | 0, 0.366, 1.79 | | match, schematic (DC) | met |
| Comparators: offset sigma, kickback on vz, decision at the reference (own) | at most 5 mV, 0.1 mV, 2 ns | 3.47, 0.018, 0.056 | 3.64, 0.009, 0.076 | 3.87, 0.040, 0.044 | | match, schematic | met |
| Clock gate: narrowest pulse at the spine while gate opens and closes at 67 placements over a period at 7.5 GHz (own) | at least 45 % of the period | 47.97 | 48.58 | 47.87 | 47.86, 48.26, 47.83 | gate, schematic | met |
| Static offset of bias, pump and preset, worst of 30 seeds (own) | at most 5 ps | 1.55 | 1.98 | 2.37 | | match, pump pulses and the model | met |
| Bandwidth after trim, least and greatest of 30 seeds, N = 16 to 30; parts whose trim saturates (own) | 6 to 12 MHz; 0 | 7.23, 11.02; 0 | 7.86, 10.39; 0 | 7.83, 11.81; 0 | | match, model on each seed's benches | met |
| Phase margin after trim, least of 30 seeds (own) | at least 55 deg | 66.3 | 67.2 | 61.4 | | match, model | met |
| Logic bench: failures, cases, calibration-failure cases, unknown outputs after reset | 0, 8, 1, 0 | 0, 70, 8, 0 | | | | logic, RTL against the model | met |
| Drift with tracking, 4 ms between 0 C and 105 C in both pairings with 0.665 and 0.735 V, tt, ss and ff: cases that lose lock (own) | 0 of at least 180 | 0 of 180 | | | | drift, model on ends benched in the run | met |
| Drift: fs steps left after the drift (own) | at least 8 | 35 | | | | drift, model | met |
| Drift: bandwidth after drift, least and greatest, and least margin (own) | 6 to 12 MHz, at least 55 deg | 6.51, 12.42, 65.7 | | | | drift, model | pending: greatest |
| Drift: tracking cases in which the logic differs from the model or loses lock (own) | 0 | 0 of 12 | | | | drift, logic against the model | met |
| Drift too fast to track (1000 cycles): relock failures, relock cases, longest relock from the calibration that locks (own); longest from loss to lock, no row | 0, 8, 4 us | 0, 16, 3.40; 15.4 (a calibration during the drift saturated its trim and was tried again) | | | | drift, logic against the model | met |
| Logic after the stock flow (ck4 at 320 ps): worst setup slack, worst hold slack (slow and fast, 5 % derate), route violations | at least 0 ns, at least 0 ns, 0 | +0.017 (slow), +0.024 (fast), 0 | | | | flow, routed layout of the logic | met |

Range and overlap are taken over vctrl from 0.20 V to vdd - 0.20 V with fs at 64, and the overlap
is in percent of the lower band's top frequency.

That sign-off ended SIGNOFF FAIL: the start bench stopped at tt and ff on the supply ramp (timestep
too small at 21 ns), once the retimed clock gate had joined the buffer. The start deck now sets
breakpoints over the ramp, and its rows above come from `signoff sim` of the start bench at tt, ss
and ff on the commit that followed. The clean-clone sign-off of commit 7ad0e06, on the same cells,
judged every row again and ended SIGNOFF OPEN: 72 of 73 rows were met, the start rows with the
figures above, and only drift_bandwidth_high failed (12.416 MHz), which stands in signoff/pending.

The whole transistor run is estimated at about 51 CPU minutes at tt on the 911 devices of the
IP, over the 30 minutes that the specification allows a corner, so every corner takes the
two-run form in CI and `make run` makes the whole run (not yet made on these cells).

CPU minutes of each bench in the sign-off of 7ad0e06, on 8 cores, as each bench prints them: loop
12.9 to 15.4 a corner and wire load, spacing 11.5 to 12.3, duty 8.2 to 10.1, divider 7.9 to 9.8,
match 18.2 to 19.0, lock 47.2 at tt, 47.8 at ss, 61.9 at ff and 17.4 at tt with the wire loads
doubled, gate 1.2 to 1.4, start 4.7 to 4.9, flow 20.8, logic 9.9 and drift 145.3 (37.1 minutes of
wall time on six workers), so 693 for the rows, in 89 minutes of wall time. The machine was slower
than in the sign-off of 246bfc0, where the rows took 445, and most benches took 1.4 to 1.8 times
their CPU minutes there. The benches now run what does not wait on another run at once. The lock
bench's hold run at ff is its longest chain, and the bench, stopped at 55 minutes in the run
before, has 85 and ended in 66. The four planted faults (a
loop filter C2 typed a decade high, caught by phase_margin in the loop bench; a lock detector that
counts a cycle with no fdiv edge as good, caught by logic_failures; a weak phase-2 pull-up in the
divide-by-2 cell, caught by phase_spacing; the detailed router stopped after its first pass,
caught by flow_violations) took 84.6 CPU minutes and 958 s of wall time. In all 777 CPU minutes by
the benches' figures and 106 minutes of wall time for the whole `.ci/run`, over the 200-minute
ceiling and the 45 minutes (signoff/pending, ci_cpu_ceiling).

The crossings of the specification's ranges (slow and cold, fast and hot at low supply, and the
passives against the transistors) are run outside CI by `make crossings` and recorded, failures
too, in doc/crossings.md, last on the cells of commit 246bfc0. Every printed row is met at three
of them. At ss models, 105 C, 0.665 V and R and C at 0.8 the gain trim saturates at every
modulus, because the fixed share carries about 91 % of the ring current there, so calibration
fails and clk_out stays low at every N; that crossing stays in signoff/pending.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The phase noise above is the loop bench's model estimate at tt from the clean-clone run named
above (drawn by dev/phase_noise_plot.py from that run's phase_noise.json).

![Lock transient at tt](doc/plots/lock_tt.png)

The plot above is the lock transient at tt from `make run CORNER=tt` (benches/lock.py with
--whole) on commit b894c3e, outside CI: the settling run, the whole transistor run (6.17 ps over
its last 16 cycles from a 239.8 ps step, 33.5 CPU minutes) and the model on the same step, 1.27 %
of the step from the transistors. The tuning curves below are from the loop bench at tt, ss and
ff in the clean-clone sign-off named above (`make plots RUN=...` draws them from its folder).

![Tuning curves at tt, ss and ff](doc/plots/tuning_corners.png)

![Phase spacing over the 30 seeds](doc/plots/spacing.png)

The histogram above holds the four switched-period errors of each of the 30 seeds of the spacing
bench at tt, ss, ff and ss with the wire loads doubled, in the same clean-clone sign-off, and the
routed logic below (metal and vias only, 5301 cells on a 1586 um2 core) is that sign-off's flow
bench layout, drawn by dev/layout_plot.py with KLayout.

![Routed logic](doc/plots/logic_layout.png)

![Tracking through a drift](doc/plots/tracking.png)

The plot above is the model's tracking through two of the drift bench's cases (the least fs room,
ss from 105 C and 0.735 V to 0 C and 0.665 V at N = 21, and tt from 0 C and 0.735 V to 105 C and
0.665 V at N = 20) on the ends that the drift bench benched in the same clean-clone sign-off,
drawn by dev/tracking_plot.py: vz against the tracking taps, fs and the pump code that follows it.

The oscillator holds 74 to 83 % of its current as a fixed share set by a 7-bit DAC (fs) behind a
1 M, 20 pF filter, and its 16 bands step by 8.4 to 9.5 % at tt, so Kvco at 7.5 GHz is 7.0 GHz/V
and the gain trim puts the nominal part at code 5 to 7. Calibration moves fs at the end of the
4 us wait so that the target lies inside the bank, searches the band once, trims the pump code,
then steps fs until the lock point sits at the centre tap, and lock is declared on exact counts
with vz between taps 1 and 5 of the preset string. At the same vctrl the ring runs about a fifth
faster at 105 C than at 0 C, so from loop closure on the logic tracks: it samples the comparators
every 256 reference cycles and steps fs by one after two like samples beyond taps 2 or 4, at most
once in 100 us, and the pump code follows a quarter of the DAC's change. The drift bench carries
the locked loop over 4 ms between 0 C and 105 C in both pairings with supply, at tt, ss and ff,
on ends it benches itself, and no case loses lock. doc/datasheet.md and doc/failures.md give the
details, and doc/design_review.rst the review findings with their tests.

## Set-up

Two commands do all the set-up on a fresh machine with the tools listed below:

```
make run     # netlists, then the closed loop on transistors at the typical corner, with its plot
make test    # everything CI runs: netlists, unit tests, then signoff run on each configuration
```

`make run CORNER=ss` runs another corner. `make params` writes the model's parameter sets
tests/cases/params_tt.json, params_ss.json and params_ff.json from the loop bench at each corner,
and `make logic` runs the logic bench on them. Every committed parameter set and spacing record
names the netlists it was benched on by a digest that leaves out comment lines, and the logic
and loop benches fail, naming the cells and the make target, when a digest differs from the
tree's. `make spacing-records` writes the spacing bench's records tests/cases/spacing_*.json that
the loop model's quarter spur reads, `make drift-params` the cold and hot parameter sets that the
logic bench's drift cases read, `make drift` runs the drift bench, which benches its own ends, and
`make crossings` the crossings record doc/crossings.md. `.ci/run` installs the Python packages and the
Debian packages used, then calls `make test`.

The project needs these tools on PATH: ngspice with OSDI, xschem, Icarus Verilog 13 (iverilog and
vvp), Python 3.11 with the packages in requirements.txt, and `signoff`, the project's sign-off tool. `signoff run signoff/waiquad.toml`
judges every row of the specification at the tt, ss and ff corners, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/cells | Leaf cells as hand-edited xschem schematics and symbols, with the reason for each size beside its device |
| xschem/symbols | The FinFET symbols for ASAP7 |
| spice | Upper levels: prescaler, divider, the IP's top (waiquad) |
| rtl | The control logic, one module a file |
| benches | Command benches run by signoff (loop, divider, spacing, duty, match, lock, start, logic, drift, flow) and hand benches (pump) |
| waiquad | Python: ngspice runs, block benches, measurements, the loop model, the logic runner |
| tests | Unit tests; tests/logic holds the cocotb bench and the reset test, tests/cases inputs written here, tests/faults the planted faults |
| dev | The behavioural development loop, kept apart from the IP, the crossings runner and the phase-noise plot script |
| doc | Datasheet, design review, design failures, plots |
| signoff | The configuration, the locked limits and the pending list |

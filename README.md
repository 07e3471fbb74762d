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
               |     |      bias --+ code      | vpreset  | 16 bands      |     | clock gate  |
               |     |                         |          +-------^-------+     +------+------+
               |     | fdiv  +-----------------------------------------------------+   | tap
               |     +-------| div: split, div2, div2, mux4, div23, div23          |<--+
               |             |      phase_sel <- phase_map <- m3, m2, div[1:0]     |--> ck4
               |             +-----------------------------------------------------+
               +--> ctrl (rtl/, reference clock): sequencer, band search, gain trim, lock detect,
                    registers; drives band, code, sel, the enables, fast, the modulus and gate
```

## Results

Every figure below comes from `signoff run signoff/waiquad.toml` in `.ci/run` on a clean clone of
this design with an empty HOME, on schematic netlists with the wire loads estimated (no layout is
extracted). The bench named in each row made it. The loop bench's model rows are model figures
with parameters benched by the same bench at that corner. The jitter row, the mismatch benches
and the logic's flow are not built yet and stand in signoff/pending.

| Row | Limit | tt | ss | ff | Wires doubled (tt, ss, ff) | Bench, source | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency in the window | at most 4.0 GHz | 2.10 | 1.86 | 2.74 | 2.10, 1.86, 2.74 | loop, schematic | met |
| Highest frequency in the window | at least 7.5 GHz | 10.17 | 9.94 | 10.70 | 9.92, 9.60, 10.53 | loop, schematic | met |
| Least overlap of adjacent bands | at least 3 % | 15.8 | 5.5 | 23.0 | 16.2, 6.0, 23.1 | loop, schematic | met |
| Least bandwidth after trim | at least 6 MHz | 8.34 | 7.84 | 8.07 | 8.37, 7.75, 8.40 | loop, model | met |
| Greatest bandwidth after trim | at most 12 MHz | 10.19 | 10.37 | 10.13 | 10.30, 10.42, 10.16 | loop, model | met |
| Least phase margin | at least 55 deg | 60.8 | 60.4 | 60.6 | 60.8, 60.3, 60.8 | loop, model | met |
| Lock time from band search, N = 30 | at most 4 us | 2.54 | 2.55 | 2.56 | 2.54, 2.59, 2.54 | loop, model with the logic | met |
| Wrong divider periods, 3.5 and 9.1 GHz, N = 16, 29, 30 and a modulus change | 0 | 0 | 0 | 0 | 0, 0, 0 | divider, schematic | met |
| Largest phase error, last 16 reference cycles, whole transistor run | at most 10 ps | 6.93 | two-run form | two-run form | | lock, schematic | met at tt, pending at ss and ff |
| Phase step at the start of the whole run | at least 200 ps | 239.8 | two-run form | two-run form | | lock, schematic | met at tt, pending at ss and ff |
| Largest phase error, last 16 cycles, settling run | at most 10 ps | 1.14 | 2.34 | 0.23 | | lock, settling run | met |
| Phase step at the start of the settling run | at least 200 ps | 238.7 | 239.5 | 240.4 | | lock, settling run | met |
| Wrong fdiv counts, ten cycles from lock | 0 | 0 | 0 | 0 | | lock, hold run (transistors) | met |
| Corrections of the wrong sign, ten cycles from +-30 ps | 0 | 0 | 0 | 0 | | lock, hold run (transistors) | met |
| Model against transistors, phase-step response | at most 20 % | 4.81 | 1.13 | 0.94 | | lock, model against the whole run (tt) or the settling run | met |
| Power at 7.5 GHz in lock | at most 20 mW | 2.67 | | | 2.72 at tt | lock, hold run (transistors) | met |
| Logic bench: failures, cases, calibration-failure cases, unknown outputs after reset | 0, 8, 1, 0 | 0, 20, 3, 0 | | | | logic, RTL against the model | met |
| Jitter, phase spacing and duty over 30 mismatch samples | | | | | | not built yet | pending |
| Flow slack and violations | | | | | | not built yet | pending |

CPU minutes of each bench in that run, on 8 cores: loop 4.2 to 4.9 a corner and wire load,
divider 3.2 to 4.6, logic 0.5, lock 54.4 at tt (the whole transistor run took 35.9 of it in a
process of its own beside the hold and settling runs), 19.3 at ss, 27.6 at ff (its runs stall at
the longer steps and are repeated at 1.8 to 2.5 ps) and 12.0 at tt with the wire loads doubled,
where one hold run gives the power. The two planted faults (a loop filter C2 typed a decade high,
caught by phase_margin, and a lock detector that counts a cycle with no fdiv edge as good, caught
by logic_failures) took 279 s of wall time. In all about 177 CPU minutes, under the 200-minute
ceiling. The sign-off took 43 minutes of wall time, led by the lock bench at tt.

![Lock transient at tt](doc/plots/lock_tt.png)

The plot above is the lock transient at tt from a hand run of benches/lock.py (the bench that
`make run` runs), made before the preset's hold resistors went in: the settling run, the whole
transistor run (7.75 ps over its last 16 cycles in that run) and the model on the same step. The tuning curves below are from `make
bench-loop` at tt (benches/loop.py, schematic).

![Tuning curves at tt](doc/plots/tuning_tt.png)

The oscillator holds 80 % of its current as a filtered fixed share from the bias, and its 16
bands step by 8.4 to 9.4 % at tt, so Kvco at 7.5 GHz is 6.9 GHz/V and the gain trim puts the
nominal part at code 5 to 6. Tuning falls with temperature (16 to 19 % a band at ss, 37 to 40 %
at ff), which leaves under 5 % of drift room at the hot and cold crossings. doc/datasheet.md and
doc/failures.md give the details, and doc/design_review.rst the review findings with their tests.

## Set-up

Two commands do all the set-up on a fresh machine with the tools listed below:

```
make run     # netlists, then the closed loop on transistors at the typical corner, with its plot
make test    # everything CI runs: netlists, unit tests, then signoff run on each configuration
```

`make run CORNER=ss` runs another corner. `make params` writes the model's parameter sets
tests/cases/params_tt.json, params_ss.json and params_ff.json from the loop bench at each corner,
and `make logic` runs the logic bench on them. `.ci/run` installs the Python packages and the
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
| benches | Command benches run by signoff (loop, divider, lock, logic) and hand benches (pump) |
| waiquad | Python: ngspice runs, block benches, measurements, the loop model, the logic runner |
| tests | Unit tests; tests/logic holds the cocotb bench and the reset test, tests/cases inputs written here, tests/faults the planted faults |
| dev | The behavioural development loop, kept apart from the IP |
| doc | Datasheet, design review, design failures, plots |
| signoff | The configuration, the locked limits and the pending list |

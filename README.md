# Waiquad

Waiquad is a 4.0 to 7.5 GHz integer-N charge-pump PLL clock generator IP for the core clock of a
many-core accelerator, on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and 0 to 105 °C. It
multiplies a 250 MHz reference by N = 16 to 30, so the clock steps in 250 MHz increments. The
divider is a phase-switching prescaler: four divide-by-4 phases, a four-to-one multiplexer and a
phase-select state machine that advances the multiplexer by DIV phases each output cycle, then two
divide-by-2/3 cells, so N = 16 + 8 M3 + 4 M2 + DIV. The evenness of those four phases under
mismatch is what decides whether the loop ships, and the multiplexed edge is not retimed by the
oscillator so that the error stays visible.

This is a pre-layout design. Every analog block is transistors: leaf cells are xschem
schematics, the levels above them are SPICE subcircuits. Nothing analog is drawn on ASAP7, so
every wire load is also run doubled as the layout stand-in.

```
                  +-----+ up, dn +----+ icp  +----+ vctrl +---------------+     +-------------+
 ref 250 MHz --+->| pfd |------->| cp |----->| lf |------>| vco           |---->| buf         |--> clk_out
               |  +--^--+        +-^--+      +-^--+       | 3-stage ring, |     | 3 inverters,|    (20 fF spine)
               |     |      bias --+ code      | vpreset  | band bank     |     | clock gate  |
               |     |                         |          +-------^-------+     +------+------+
               |     | fdiv  +-----------------------------------------------------+   | tap
               |     +-------| div: split, div2, div2, mux4, div23, div23          |<--+
               |             |      phase_sel <- phase_map <- m3, m2, div[1:0]     |--> ck4
               |             +-----------------------------------------------------+
               +--> ctrl (SystemVerilog, not built yet): sequencer, band search, gain trim,
                    lock detect, registers
```

## Results

Every figure below comes from `signoff run signoff/waiquad.toml` on this commit in a clean
clone, on schematic netlists with the wire loads estimated (no layout is extracted). The bench
named in each row made it. Rows of the loop model, the mismatch benches and the logic are not
built yet and stand in signoff/pending.

| Row | Limit | tt | ss | ff | Wires doubled (tt, ss, ff) | Bench | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency in the window | at most 4.0 GHz | 2.20 | 1.55 | 3.32 | 2.19, 1.54, 3.31 | loop | met |
| Highest frequency in the window | at least 7.5 GHz | 12.75 | 10.13 | 15.34 | 11.45, 8.81, 14.23 | loop | met |
| Least overlap of adjacent bands | at least 3 % | 19.3 | 10.3 | 24.8 | 20.1, 11.9, 25.1 | loop | met |
| Wrong divider periods, 3.5 and 9.1 GHz, N = 16, 29, 30 and a modulus change | 0 | 0 | 0 | 0 | 0, 0, 0 | divider | met |
| Largest phase error, last 16 reference cycles | at most 10 ps | 8.66 | 10.81 | 8.67 | tt 9.98 | lock | met at tt, missed at ss |
| Phase step at the start of the lock run | at least 200 ps | 238.1 | 237.7 | 478.9 | tt 237.4 | lock | met |
| Power at 7.5 GHz in lock | at most 20 mW | 1.36 | | | tt 1.36 | lock | met |
| Bandwidth, phase margin, lock time, jitter, spurs, model agreement | | | | | | loop model | not built yet |
| Phase spacing and duty over 30 mismatch samples | | | | | | spacing, duty | not built yet |
| Logic bench, reset test, flow slack and violations | | | | | | logic, flow | not built yet |

The closed loop on transistors holds 531 devices. At tt it starts 238 ps off in phase, settles
within 10 ps in 120 ns and sits about 7 ps off (fdiv leading) at the end of its 260 ns. One
run costs about 9 ms of CPU per time point, 135,000 points and 22 CPU minutes at tt and ss.
The whole CI run took 28 minutes of wall time on 8 cores.

![Lock transient at tt](doc/plots/lock_tt.png)

The plot above is the lock transient at tt from `make run` (benches/lock.py, schematic). The
tuning curves below are from `make bench-loop` at tt (benches/loop.py, schematic).

![Tuning curves at tt](doc/plots/tuning_tt.png)

The first cut misses the plan in ways that later work must fix. The oscillator's gain near
7.5 GHz is about 10 GHz/V, three times the plan's, because each band had to tune 30 to 56 % to
cover the range at every corner with ideal band capacitors at their spread. The loop therefore
crosses over near 35 MHz at code 8, far above the 6 to 12 MHz the model rows ask, and the gain
trim cannot bring it back. The static phase offset is about 7 ps at tt and 11 ps at ss, above
the 5 ps budget. doc/datasheet.md and doc/failures.md give the details.

## Set-up

Two commands do all the set-up on a fresh machine with the tools listed below:

```
make run     # netlists, then the closed loop on transistors at the typical corner, with its plot
make test    # everything CI runs: netlists, unit tests, then signoff run on each configuration
```

`make run CORNER=ss` runs another corner. `.ci/run` installs the Python packages and the Debian
packages used, then calls `make test`.

The project needs these tools on PATH: ngspice with OSDI, xschem, Python 3.11 with the packages in
requirements.txt, and `signoff`, the project's sign-off tool. `signoff run signoff/waiquad.toml`
judges every row of the specification at the tt, ss and ff corners, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/cells | Leaf cells as hand-edited xschem schematics and symbols, with the reason for each size beside its device |
| xschem/symbols | The FinFET symbols for ASAP7 |
| spice | Upper levels: prescaler, divider, the IP's top (waiquad) |
| benches | Command benches run by signoff (loop, divider, lock) and hand benches (pump) |
| waiquad | Python: ngspice runs, edge and tuning measurements |
| tests | Unit tests of the measurements; tests/cases holds inputs written here |
| dev | The behavioural development loop, kept apart from the IP |
| doc | Datasheet, design review, design failures, plots |
| signoff | The configuration, the locked limits and the pending list |

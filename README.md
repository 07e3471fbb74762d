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

RESULTS_TABLE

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
| xschem/cells | Leaf cells as xschem schematics and symbols |
| xschem/symbols | The FinFET symbols for ASAP7 |
| spice | Upper levels: prescaler, divider, the IP's top (waiquad) |
| benches | Command benches run by signoff (loop, divider, lock) and hand benches (pump) |
| waiquad | Python: ngspice runs, edge and tuning measurements |
| tests | Unit tests of the measurements; tests/cases holds inputs written here |
| dev | The behavioural development loop, kept apart from the IP |
| doc | Datasheet, design review, design failures, plots |
| signoff | The configuration, the locked limits and the pending list |

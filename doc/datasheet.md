# Waiquad datasheet

Waiquad makes a 4.0 to 7.5 GHz clock from a 250 MHz reference on ASAP7 at 0.7 V, with
N = 16 + 8 M3 + 4 M2 + DIV from 16 to 30. It is a charge-pump PLL with a three-stage ring
oscillator and a phase-switching prescaler. This sheet describes the first cut, in which every
analog block and all divider logic are transistors on schematics and the calibration logic is
not built yet. Every figure names the run that made it and is taken from schematic netlists with
estimated wire loads, never from an extracted layout (nothing analog is drawn on ASAP7).

## Pins

| Pin | Direction | Function |
|---|---|---|
| ref | in | 250 MHz reference |
| rst | in | Holds both PFD flip-flops in reset while high |
| en_bias, en_cp, en_vco, en_pre | in | Enables of the bias, the pump, the oscillator and the preset, active high |
| sel2, sel1, sel0 | in | Preset tap; 3 is the centre (search) voltage, 1 and 5 are the trim taps |
| band3 to band0 | in | Oscillator band; 0 is the lowest |
| code3 to code0 | in | Pump code, Icp = 4 uA x (8 + code) |
| m3, m2, div1, div0 | in | Modulus, N = 16 + 8 m3 + 4 m2 + 2 div1 + div0, retimed on the falling edge of fdiv |
| gate | in | clk_out runs while high and is held low while low; the gate changes only while the clock is low |
| clk_out | out | Clock to the 20 fF spine |
| fdiv | out | Divided clock, one rising edge every N output cycles |
| ck4 | out | Multiplexer output through a minimum inverter, counted during calibration |
| vctrl | out | Oscillator control voltage, for observation |
| vdd, vss | supply | 0.7 V ±5 % |

## Blocks

| Block | Cell | Transistors | What it is |
|---|---|---|---|
| bias | bias | 13 | Beta multiplier with start-up, 10 uA on a mirror unit of 5 fins at l = 40 nm |
| pfd | pfd | 34 | Tri-state, two dynamic flip-flops, reset through a NOR and two inverters |
| cp | cp | 41 | Current steering, 4-bit code on a base of 8 units, replica loop that sets the dn sink, dump node held at vctrl by a follower |
| lf | lf | 0 | R 10 k from vctrl to vz, C1 12 pF on vz, C2 0.3 pF on vctrl |
| vpreset | vpreset | 26 | Current DAC from the bias mirror into the midpoint of a supply divider, tap = vdd/2 + (sel - 3) Ibias R |
| vco | vco | 31 | Degenerated V-to-I, three starved inverters at l = 40 nm, four switched band capacitors per stage |
| buf | buf | 20 | Inverter chain with a latch-based clock gate, tap for the divider ahead of the gate |
| div | split, div2, or2, mux4, sbreg, mapff, mapadd, div23, dffn, inv4, inv1 | 362 | Phase-switching prescaler, two divide-by-2/3 cells, modulus retiming |

The whole loop holds 527 transistors.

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
phases it switches are low, a fixed gate delay after that window opens, at any input frequency.
The stop state {c1, c0} comes from a two-bit accumulator clocked by fdiv (section 5.2.3), so DIV
steps take DIV successive windows and give one output period of (4 + DIV) input periods.

Two divide-by-2/3 cells with local feedback follow. fdiv is the first cell's modout inverted.
It falls one multiplexer period before it rises, while neither cell is deciding on a swallow, so
the modulus retimed on that edge lands whole in the next output period.

## Calibration and lock

The calibration logic is not built yet. It will run at the reference rate, release the bias
first and wait at least 0.4 us before it enables the pump, because the pump's replica loop needs
about 0.3 us to settle from a cold bias. During band search and gain trim the pump is off, the
preset holds vctrl and vz, and N is forced to 16 with DIV = 0, so ck4 runs at a quarter of the
oscillator.

The target modulus is latched when calibration starts. If the modulus register differs from it
at any time before the lock flag is set (during band search, gain trim or settling), calibration
starts again with the new target. A modulus written while locked drops the lock flag and is
applied at the falling edge of fdiv, and the loop relocks in the same band when the new target
lies between the band's two trim counts, otherwise it calibrates again. clk_out is held low by
the buffer's gate from before calibration until lock.

## Results

The rows of the specification and their figures are in the README, from the sign-off run. The
block budgets below come from hand runs of the named bench (`make bench-pump`, `make
bench-loop` or `python3 benches/NAME.py --corner C`) on schematics, with wires at their
estimate unless stated.

| Figure | Budget | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Pump up and dn mismatch, 0.20 V to vdd - 0.20 V, codes 0, 8, 15 | 2 % | 0.80 | 1.43 | 0.66 | pump |
| Pump leakage on vctrl, disabled | 10 nA at 105 C | 0.06 | 5.36 | 0.78 | pump |
| Pump charge matched after enable, bias settled | | 0.5 ns | 0.5 ns | 0.5 ns | pump |
| Pump offset at zero phase (net filter charge) | 5 ps with leakage and skew | 4.1 ps | 4.6 ps | 3.1 ps | pump |
| PFD reset pulse | 40 to 60 ps | 48.2 | 70.6 | 35.5 | pump |
| PFD up against dn skew | 2 ps | 0.38 | 0.71 | 0.35 | pump |
| Bias current, start from 0 V, power | 10 uA, 50 ns, 60 uW | 10.0 uA, 18 ns, 15 uW | 10.4 uA, 21 ns, 15 uW | 11.8 uA, 12 ns, 19 uW | pump |
| Bias, pfd and cp power at code 8 | 0.5 mW | 0.10 | 0.09 | 0.13 | pump |
| Preset centre tap, share of the pump window | 1/3 to 2/3 | 0.47 | 0.43 | 0.48 | pump |
| Preset settling to 1 mV on the filter | 160 ns | 83 | 119 | 53 | pump |
| Least tuning of a band within the window | 12 % | 40.1 | 29.8 | 45.7 | loop |
| Local against trim slope, middle 60 % of the window | within 15 % | 0.93 | 0.91 | 0.93 | loop |
| Oscillator gain near 7.5 GHz (GHz/V) | about 3 | 10.5 | 10.0 | 10.1 | loop |
| Oscillator power at 7.5 GHz (mW) | 1.5 | 0.26 | 0.16 | 0.38 | loop |
| Buffer power (mW) | 1.5 | 0.11 | 0.11 | 0.11 | loop |
| Buffer duty, band 0 and band 15 (%) | 48 to 52 | 50.1, 50.8 | 49.5, 49.4 | 50.3, 51.4 | loop |
| Divider power at 7.5 GHz, N = 30 (mW) | 3 | 0.90 | 0.53 | 1.47 | divider |
| Nominal phase spacing error at 7.5 GHz, DIV = 1, no mismatch | | 0.33 ps | 0.60 ps (wires doubled) | | prescaler hand bench |

The nominal spacing figure comes from a development bench of the prescaler that is not in the
repository, with a stand-in for fdiv. The spacing row over 30 mismatch samples is not built
yet.

## Known limits of the first cut

- The oscillator's gain near 7.5 GHz is about 10 GHz/V against the plan's 3 GHz/V, and each
  band tunes 30 to 56 % against the plan's 12 %. The band steps are not of equal ratio (about
  4 % at band 0 to 20 % at the top). The loop crosses over near 35 MHz at code 8, so the
  bandwidth rows are expected to fail once the model exists, until the oscillator is reworked.
- The static phase offset in lock is about 7 ps at tt and 11 ps at ss (fdiv leading), against a
  budget of 5 ps, so the lock row is missed at ss.
- The PFD reset pulse misses its 40 to 60 ps budget at ss and ff, and grows by about 40 % with
  the wire loads doubled.
- The pump current compresses at high codes (86.6 uA at code 15 at tt against 92 uA).
- The prescaler has 194 transistors against a plan of 180, and the whole divider 362.
- The divider bench takes 7 to 11 CPU minutes a corner against a plan of 3.
- The OR gates that clock the select registers load b1 and b2 on one input and b3 and b4 on the
  other, which leaves about 0.15 ps of systematic spacing error.
- fdiv falls one multiplexer period before it rises, not half a reference period away as
  planned. The modulus is retimed on that edge, 4 to 5 input cycles before the next rising edge.
- The preset is a current DAC into a supply divider rather than a tapped string, because the
  string's switches could not settle the filter in time.
- The pump's ibp port is not used inside the pump.

* leaf cells: split div2 or2 mux4 sbreg mapff mapadd
.subckt prescaler ck div1 div0 fdiv mux vdd vss

* DIVIDE BY 4
* Every b phase rises on a falling edge of ck1 (through a2 or a4), so the
* spacing does not depend on the skew of ck1 against ckb1.
xsplit ck ck1 ckb1 vdd vss split
xdiva ck1 ckb1 a1 a2 a3 a4 vdd vss div2
xor23 a2 a3 c23 c23b vdd vss or2
xor41 a4 a1 c41 c41b vdd vss or2
xdivb c23 c41 b1 b2 b3 b4 vdd vss div2

* MULTIPLEXER
xmux b1 b2 b3 b4 x1b x0b x1 x0 mux vdd vss mux4

* PHASE SELECT
* x1 switches b1 and b3, so its register steps at the start of b2 or b4, and
* x0 switches b2 and b4 and steps at the start of b1 or b3. A select then
* changes a fixed register delay after a safe window opens, at any input
* frequency, and DIV steps take DIV successive windows of one input period.
xor24 b2 b4 w24 w24b vdd vss or2
xor13 b1 b3 w13 w13b vdd vss or2
xsel1 w24 w24b x0b x0 c0 c1 c0b c1b x1 x1b vdd vss sbreg
xsel0 w13 w13b x1 x1b c0 c1b c0b c1 x0 x0b vdd vss sbreg

* PHASE MAP
* The accumulator counts in binary, the stop state is {c1, c0} in the order
* 00, 10, 11, 01.
xmap fdiv div1 div0 c0 c0b acc0 acc0b fdivb next1 next0 c1 c1b vdd vss mapadd
xacc1 next1 fdiv fdivb c0 c0b vdd vss mapff
xacc0 next0 fdiv fdivb acc0 acc0b vdd vss mapff
.ends

* leaf cells: split div2 or2 mux4 sbreg mapff mapadd div23 dffn inv4 inv1
.subckt div ck m3 m2 div1 div0 fdiv ck4 vdd vss

* PRESCALER
xpre ck rdiv1 rdiv0 fdiv mux vdd vss prescaler

* DIVIDE BY 2/3 CHAIN
* fdiv is the first cell's modout inverted. It rises one flip-flop delay after a
* multiplexer edge and falls one multiplexer period before its next rise, when
* neither cell is deciding on a swallow, so bits retimed there all land in the
* next output period together with the DIV step taken at the rising edge.
xc1 mux rm2 mod2 out1 mod1 vdd vss div23
xc2 out1 rm3 vdd out2 mod2 vdd vss div23
xfdiv mod1 fdiv vdd vss inv4

* MODULUS RETIMING
xr3 m3 fdiv rm3 vdd vss dffn
xr2 m2 fdiv rm2 vdd vss dffn
xr1 div1 fdiv rdiv1 vdd vss dffn
xr0 div0 fdiv rdiv0 vdd vss dffn

* CALIBRATION COUNT CLOCK
xck4 mux ck4 vdd vss inv1
.ends

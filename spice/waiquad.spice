* leaf cells: bias pfd cp lf vpreset vcmp vco buf split div2 or2 mux4 sbreg mapff mapadd div23 dffn inv4 inv1
.subckt waiquad ref rst en_bias en_cp en_vco en_pre fast sel2 sel1 sel0 band3 band2 band1 band0
+ fs6 fs5 fs4 fs3 fs2 fs1 fs0 code3 code2 code1 code0 m3 m2 div1 div0 gate clk_out fdiv ck4 above below outside vctrl vdd vss
* Every net between blocks already carries the wire load of the cell that drives it.

* REFERENCE PATH
xbias vdd vss en_bias ibn ibp bias
xpfd ref fdiv rst up upb dn dnb vdd vss pfd
xcp up upb dn dnb code3 code2 code1 code0 en_cp ibn ibp vctrl vdd vss itap cp

* FILTER AND PRESET
xlf vctrl vz vss lf
xvpreset en_pre sel2 sel1 sel0 ibn vctrl vz vdd vss itap t1 t2 t4 t5 vpreset
xvcmp ref vz t1 t2 t4 t5 above below outside vdd vss vcmp

* OSCILLATOR AND OUTPUT
xvco vctrl band3 band2 band1 band0 fs6 fs5 fs4 fs3 fs2 fs1 fs0 en_vco fast ibn osc vdd vss vco
xbuf osc gate clk_out tap vdd vss buf

* FEEDBACK
xdiv tap m3 m2 div1 div0 fdiv ck4 vdd vss div
.ends

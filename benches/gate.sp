* gate: the buffer's clock gate opened and closed at an offset that walks over one period at 7.5 GHz
.include header.spice
.include cells.spice

* CLOCK AND GATE
* A full-swing sine has the ring's edge at 7.5 GHz (20 to 80 % in 0.21 of a period at tt and ss).
* gate toggles every cycles/2 periods plus walk/2, so each opening and each closing lands walk
* later in the clock's period than the one before. The first gate period settles the buffer, and
* the edges of the toggles that follow are counted. The run ends four periods after one more
* opening, whose first pulse ends the low pulse of the last counted closing.
* gate's edges are smooth (20 to 80 % in edge), because pulse corners stalled the run at ss.
.param freq=7.5e9 cycles=7 walk=2e-12 toggles=68 edge=15e-12
.param gperiod={cycles/freq+walk} settle={gperiod} counted={settle+toggles*gperiod}
.param tstop={counted+gperiod/4+4/freq} tmax={0.01/freq}
.param sharp={1.3863*gperiod/(6.2832*edge)} turn={6.283185307/gperiod}
vin in 0 sin({vdd/2} {vdd/2} {freq})
bgate gate 0 v={vdd/2}*(1+tanh(-{sharp}*cos({turn}*time)))
vdd vdd 0 {vdd}

* BUFFER, SPINE AND DIVIDER INPUT
xbuf in gate clk tap vdd 0 buf
cspine clk 0 {20f*cspread}
xsplit tap ck ckb vdd 0 split
xdiv2 ck ckb p1 p2 p3 p4 vdd 0 div2

.tran {tmax} {tstop} 0 {tmax}
.meas tran clk_max max v(clk)
.meas tran gate_end find v(gate) at={counted}
.meas tran clock_period param='1/freq'
.meas tran walk_step param='walk'
.meas tran count_from param='settle'
.meas tran count_to param='counted'
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(tap) v(gate)
run
rusage totiter
wrdata gate.txt v(clk) v(tap) v(gate)
.endc
.end

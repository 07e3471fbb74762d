* start: bias and the fixed-share line from a supply ramp, fast held high, a coarse fs step, ring stopped
.include header.spice
.include cells.spice

* SUPPLY RAMP AND ENABLES
* Every edge is smooth, because a ramp or a PWL corner with a 1 ns ceiling stalls the bias (kickp).
.param tstep=4.0u tsearch=4.128u tstop=4.2u
bvdd vdd 0 v={vdd}*0.5*(1+tanh((time-25n)/8n))
ben en 0 v=v(vdd)
vfast fast 0 {vdd}

* FS 32, THEN THE COARSE STEP TO 48
bfs5 fs5 0 v=v(vdd)
bfs4 fs4 0 v={vdd}*0.5*(1+tanh((time-{tstep})/2n))
vfs3 fs3 0 0
vfs2 fs2 0 0
vfs1 fs1 0 0
vfs0 fs0 0 0

* BAND 13 AT THE WINDOW CENTRE
vb3 band3 0 {vdd}
vb2 band2 0 {vdd}
vb1 band1 0 0
vb0 band0 0 {vdd}
vctrl vctrl 0 {vdd/2}

* BIAS, OSCILLATOR AND BUFFER LOAD
xbias vdd 0 en ibn ibp bias
xvco vctrl band3 band2 band1 band0 fs5 fs4 fs3 fs2 fs1 fs0 0 fast ibn osc vdd 0 vco
xbuf osc vdd clk tap vdd 0 buf
cspine clk 0 {20f*cspread}

.tran 0.1n {tstop} 0 1n
.meas tran rest_v find par('v(xvco.fsd)-v(xvco.ibf)') at={tsearch}
.meas tran ibn_final find v(ibn) at={tstep}
.control
set wr_singlescale
set wr_vecnames
run
wrdata start.txt v(ibn) v(xvco.ibf) v(xvco.fsd)
.endc
.end

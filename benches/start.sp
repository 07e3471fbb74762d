* start: bias and the fixed-share line from a supply ramp, fast held high, a coarse fs step, the ring run for the last 50 ns
.include header.spice
.include cells.spice

* SUPPLY RAMP AND ENABLES
* Every edge is smooth, because a ramp or a PWL corner with a 1 ns ceiling stalls the bias (kickp).
.param tstep=4.0u tsearch=4.128u tring=4.15u tstop=4.2u tgrid=10p
bvdd vdd 0 v={vdd}*0.5*(1+tanh((time-25n)/8n))
ben en 0 v=v(vdd)
bring ring 0 v={vdd}*0.5*(1+tanh((time-{tring})/0.2n))
vfast fast 0 {vdd}

* STEP GRID FOR THE RING'S RUN
* The ring needs a fine step, and a step near the 1 ns ceiling into its enable stops the run
* (timestep too small at kickp). Every corner of this pulse is a breakpoint and ngspice takes four
* or five steps between two, so from 1 ns before the enable the step averages a fifth of tgrid.
* Grids of 12 ps and 14 ps stopped the same way at ff.
vgrid grid 0 pulse(0 1 {tring-1n} {tgrid} {tgrid} {tgrid} {4*tgrid})
rgrid grid 0 1meg
* The same at the supply ramp: with the retimed clock gate in the buffer the ramp stalled at 21 ns
* (kickp at tt, the DAC's dsum at ff) under the 1 ns ceiling, so 300 pulses of 200 ps set
* breakpoints over its first 60 ns.
vgridr gridr 0 pulse(0 1 0 50p 50p 50p 200p 300)
rgridr gridr 0 1meg

* FS 64, THEN THE COARSE STEP TO 80
bfs6 fs6 0 v=v(vdd)
vfs5 fs5 0 0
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
xvco vctrl band3 band2 band1 band0 fs6 fs5 fs4 fs3 fs2 fs1 fs0 ring fast ibn osc vdd 0 vco
xbuf osc vdd clk tap vdd 0 buf
cspine clk 0 {20f*cspread}

.tran 0.1n {tstop} 0 1n
.meas tran rest_v find par('v(xvco.fsd)-v(xvco.ibf)') at={tsearch}
* ibn is read 20 ns before the coarse step, whose edge kicks it by about 1 mV through the DAC.
.meas tran ibn_final find v(ibn) at={tstep-20n}
.meas tran ring_period trig v(osc) val={vdd/2} rise=1 td={tstop-2n} targ v(osc) val={vdd/2} rise=2 td={tstop-2n}
.control
set wr_singlescale
set wr_vecnames
run
wrdata start.txt v(ibn) v(xvco.ibf) v(xvco.fsd) v(osc)
.endc
.end

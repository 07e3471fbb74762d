v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WRITE CLOCK} -20 -700 0 0 0.4 0.4 {}
T {The master is written until clkw falls, two stages after clkb, so late blocking inputs from the
accumulator are still taken. The data comes from the accumulator and the other register, never from
this register's own output, so the longer write cannot race its own step.} -20 -650 0 0 0.2 0.2 {}
C {pfet.sym} 0 -500 0 0 {name=pw1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -530 0 0 {name=l101 lab=clkd}
C {lab_pin.sym} -20 -500 0 0 {name=l102 lab=clkb}
C {lab_pin.sym} 20 -470 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 20 -500 0 0 {name=l104 lab=vdd}
T {1 fin: write clock delay, first stage} -20 -455 0 0 0.2 0.2 {}
C {nfet.sym} 600 -500 0 0 {name=nw1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -530 0 0 {name=l105 lab=clkd}
C {lab_pin.sym} 580 -500 0 0 {name=l106 lab=clkb}
C {lab_pin.sym} 620 -470 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 620 -500 0 0 {name=l108 lab=vss}
T {1 fin: write clock delay, first stage} 580 -455 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -500 0 0 {name=pw2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -530 0 0 {name=l109 lab=clkw}
C {lab_pin.sym} 1180 -500 0 0 {name=l110 lab=clkd}
C {lab_pin.sym} 1220 -470 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1220 -500 0 0 {name=l112 lab=vdd}
T {1 fin: slow edge into 12 fins of stack} 1180 -455 0 0 0.2 0.2 {}
C {nfet.sym} 1800 -500 0 0 {name=nw2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -530 0 0 {name=l113 lab=clkw}
C {lab_pin.sym} 1780 -500 0 0 {name=l114 lab=clkd}
C {lab_pin.sym} 1820 -470 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1820 -500 0 0 {name=l116 lab=vss}
T {1 fin: slow edge into 12 fins of stack} 1780 -455 0 0 0.2 0.2 {}
T {MASTER LATCH} -20 -100 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=pma model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=mb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: half the drive of the write stack} -20 45 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=pmb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=mb}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=m}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
T {1 fin: half the drive of the write stack} 580 45 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=nma model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=m}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=mb}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
T {1 fin: static hold of the low side} 1180 45 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=nmb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=mb}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=m}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vss}
T {1 fin: static hold of the low side} 1780 45 0 0 0.2 0.2 {}
T {WRITE STACKS} -20 200 0 0 0.4 0.4 {}
C {nfet.sym} 0 300 0 0 {name=nmr model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=m}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=clkw}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=r1}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {6 fins: three-high write stack, fast at ss} -20 345 0 0 0.2 0.2 {}
C {nfet.sym} 600 300 0 0 {name=ndr model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=r1}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=dreset}
C {lab_pin.sym} 620 330 0 0 {name=l23 lab=r2}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=vss}
T {6 fins: three-high write stack, fast at ss} 580 345 0 0 0.2 0.2 {}
C {nfet.sym} 1200 300 0 0 {name=nra model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 270 0 0 {name=l25 lab=r2}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=ra}
C {lab_pin.sym} 1220 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l28 lab=vss}
T {6 fins: three-high write stack, fast at ss} 1180 345 0 0 0.2 0.2 {}
C {nfet.sym} 1800 300 0 0 {name=nrb model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1820 270 0 0 {name=l29 lab=r2}
C {lab_pin.sym} 1780 300 0 0 {name=l30 lab=rb}
C {lab_pin.sym} 1820 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l32 lab=vss}
T {6 fins: three-high write stack, fast at ss} 1780 345 0 0 0.2 0.2 {}
C {nfet.sym} 0 500 0 0 {name=nms model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=mb}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=clkw}
C {lab_pin.sym} 20 530 0 0 {name=l35 lab=s1}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=vss}
T {6 fins: three-high write stack, fast at ss} -20 545 0 0 0.2 0.2 {}
C {nfet.sym} 600 500 0 0 {name=nds model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 470 0 0 {name=l37 lab=s1}
C {lab_pin.sym} 580 500 0 0 {name=l38 lab=dset}
C {lab_pin.sym} 620 530 0 0 {name=l39 lab=s2}
C {lab_pin.sym} 620 500 0 0 {name=l40 lab=vss}
T {6 fins: three-high write stack, fast at ss} 580 545 0 0 0.2 0.2 {}
C {nfet.sym} 1200 500 0 0 {name=nsa model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 470 0 0 {name=l41 lab=s2}
C {lab_pin.sym} 1180 500 0 0 {name=l42 lab=sa}
C {lab_pin.sym} 1220 530 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l44 lab=vss}
T {6 fins: three-high write stack, fast at ss} 1180 545 0 0 0.2 0.2 {}
C {nfet.sym} 1800 500 0 0 {name=nsb model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1820 470 0 0 {name=l45 lab=s2}
C {lab_pin.sym} 1780 500 0 0 {name=l46 lab=sb}
C {lab_pin.sym} 1820 530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 500 0 0 {name=l48 lab=vss}
T {6 fins: three-high write stack, fast at ss} 1780 545 0 0 0.2 0.2 {}
T {OUTPUT LATCH} -20 700 0 0 0.4 0.4 {}
C {pfet.sym} 0 800 0 0 {name=pqa model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 770 0 0 {name=l49 lab=q}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 20 830 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l52 lab=vdd}
T {3 fins: weaker than the write stack} -20 845 0 0 0.2 0.2 {}
C {pfet.sym} 600 800 0 0 {name=pqb model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 770 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 580 800 0 0 {name=l54 lab=q}
C {lab_pin.sym} 620 830 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l56 lab=vdd}
T {3 fins: weaker than the write stack} 580 845 0 0 0.2 0.2 {}
C {nfet.sym} 1200 800 0 0 {name=nqa model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 770 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1180 800 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 1220 830 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l60 lab=vss}
T {1 fin: static hold of the low side} 1180 845 0 0 0.2 0.2 {}
C {nfet.sym} 1800 800 0 0 {name=nqb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 770 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 1780 800 0 0 {name=l62 lab=q}
C {lab_pin.sym} 1820 830 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l64 lab=vss}
T {1 fin: static hold of the low side} 1780 845 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=nqc model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 970 0 0 {name=l65 lab=q}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 20 1030 0 0 {name=l67 lab=t1}
C {lab_pin.sym} 20 1000 0 0 {name=l68 lab=vss}
T {6 fins: sets the select delay} -20 1045 0 0 0.2 0.2 {}
C {nfet.sym} 600 1000 0 0 {name=nqd model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 970 0 0 {name=l69 lab=t1}
C {lab_pin.sym} 580 1000 0 0 {name=l70 lab=mb}
C {lab_pin.sym} 620 1030 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l72 lab=vss}
T {6 fins: sets the select delay} 580 1045 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1000 0 0 {name=nbc model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 970 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 1180 1000 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 1220 1030 0 0 {name=l75 lab=t2}
C {lab_pin.sym} 1220 1000 0 0 {name=l76 lab=vss}
T {6 fins: sets the select delay} 1180 1045 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1000 0 0 {name=nbd model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1820 970 0 0 {name=l77 lab=t2}
C {lab_pin.sym} 1780 1000 0 0 {name=l78 lab=m}
C {lab_pin.sym} 1820 1030 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l80 lab=vss}
T {6 fins: sets the select delay} 1780 1045 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 1200 0 0 0.4 0.4 {}
C {capa.sym} 0 1300 0 0 {name=cw0 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l81 lab=m}
C {lab_pin.sym} 0 1330 0 0 {name=l82 lab=vss}
C {capa.sym} 300 1300 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 300 1270 0 0 {name=l83 lab=mb}
C {lab_pin.sym} 300 1330 0 0 {name=l84 lab=vss}
C {capa.sym} 600 1300 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 1270 0 0 {name=l85 lab=r1}
C {lab_pin.sym} 600 1330 0 0 {name=l86 lab=vss}
C {capa.sym} 900 1300 0 0 {name=cw3 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 900 1270 0 0 {name=l87 lab=r2}
C {lab_pin.sym} 900 1330 0 0 {name=l88 lab=vss}
C {capa.sym} 1200 1300 0 0 {name=cw4 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l89 lab=s1}
C {lab_pin.sym} 1200 1330 0 0 {name=l90 lab=vss}
C {capa.sym} 1500 1300 0 0 {name=cw5 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1500 1270 0 0 {name=l91 lab=s2}
C {lab_pin.sym} 1500 1330 0 0 {name=l92 lab=vss}
C {capa.sym} 1800 1300 0 0 {name=cw6 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 1270 0 0 {name=l93 lab=q}
C {lab_pin.sym} 1800 1330 0 0 {name=l94 lab=vss}
C {capa.sym} 2100 1300 0 0 {name=cw7 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2100 1270 0 0 {name=l95 lab=qb}
C {lab_pin.sym} 2100 1330 0 0 {name=l96 lab=vss}
C {capa.sym} 2400 1300 0 0 {name=cw8 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2400 1270 0 0 {name=l97 lab=t1}
C {lab_pin.sym} 2400 1330 0 0 {name=l98 lab=vss}
C {capa.sym} 2700 1300 0 0 {name=cw9 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2700 1270 0 0 {name=l99 lab=t2}
C {lab_pin.sym} 2700 1330 0 0 {name=l100 lab=vss}
C {capa.sym} 3000 1300 0 0 {name=cw10 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3000 1270 0 0 {name=l117 lab=clkd}
C {lab_pin.sym} 3000 1330 0 0 {name=l118 lab=vss}
C {capa.sym} 3300 1300 0 0 {name=cw11 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3300 1270 0 0 {name=l119 lab=clkw}
C {lab_pin.sym} 3300 1330 0 0 {name=l120 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=clkb}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=dset}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=dreset}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=sa}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=sb}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=ra}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=rb}
C {opin.sym} -400 -140 0 0 {name=p9 lab=q}
C {opin.sym} -400 -120 0 0 {name=p10 lab=qb}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p12 lab=vss}

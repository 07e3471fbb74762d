v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT STAGES} -20 -100 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=mp1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: first stage, light load on the ring} -20 45 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=mn1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {2 fins: p/n set for duty} 580 45 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=mp2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=tap}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=x1}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vdd}
T {8 fins: taper 3, drives divider input} 1180 45 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=mn2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=tap}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vss}
T {8 fins: taper 3} 1780 45 0 0 0.2 0.2 {}
T {CLOCK GATE LATCH} -20 200 0 0 0.4 0.4 {}
C {pfet.sym} 0 300 0 0 {name=mpl1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=la}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vdd}
T {1 fin: static input} -20 345 0 0 0.2 0.2 {}
C {pfet.sym} 600 300 0 0 {name=mpl2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=lb}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=tap}
C {lab_pin.sym} 620 330 0 0 {name=l23 lab=la}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=vdd}
T {1 fin: clocked, open while tap low} 580 345 0 0 0.2 0.2 {}
C {nfet.sym} 1200 300 0 0 {name=mnl2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 270 0 0 {name=l25 lab=lb}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=x1}
C {lab_pin.sym} 1220 330 0 0 {name=l27 lab=lc}
C {lab_pin.sym} 1220 300 0 0 {name=l28 lab=vss}
T {1 fin: clocked, open while tap low} 1180 345 0 0 0.2 0.2 {}
C {nfet.sym} 1800 300 0 0 {name=mnl1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 270 0 0 {name=l29 lab=lc}
C {lab_pin.sym} 1780 300 0 0 {name=l30 lab=gate}
C {lab_pin.sym} 1820 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l32 lab=vss}
T {1 fin: static input} 1780 345 0 0 0.2 0.2 {}
C {pfet.sym} 0 500 0 0 {name=mpg model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=gl}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=lb}
C {lab_pin.sym} 20 530 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=vdd}
T {1 fin: latch output} -20 545 0 0 0.2 0.2 {}
C {nfet.sym} 600 500 0 0 {name=mng model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 470 0 0 {name=l37 lab=gl}
C {lab_pin.sym} 580 500 0 0 {name=l38 lab=lb}
C {lab_pin.sym} 620 530 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l40 lab=vss}
T {1 fin: latch output} 580 545 0 0 0.2 0.2 {}
C {pfet.sym} 0 700 0 0 {name=mpk1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 670 0 0 {name=l41 lab=ka}
C {lab_pin.sym} -20 700 0 0 {name=l42 lab=gl}
C {lab_pin.sym} 20 730 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l44 lab=vdd}
T {1 fin: keeper} -20 745 0 0 0.2 0.2 {}
C {pfet.sym} 600 700 0 0 {name=mpk2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 670 0 0 {name=l45 lab=lb}
C {lab_pin.sym} 580 700 0 0 {name=l46 lab=x1}
C {lab_pin.sym} 620 730 0 0 {name=l47 lab=ka}
C {lab_pin.sym} 620 700 0 0 {name=l48 lab=vdd}
T {1 fin: keeper, holds while tap high} 580 745 0 0 0.2 0.2 {}
C {nfet.sym} 1200 700 0 0 {name=mnk2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 670 0 0 {name=l49 lab=lb}
C {lab_pin.sym} 1180 700 0 0 {name=l50 lab=tap}
C {lab_pin.sym} 1220 730 0 0 {name=l51 lab=kc}
C {lab_pin.sym} 1220 700 0 0 {name=l52 lab=vss}
T {1 fin: keeper, holds while tap high} 1180 745 0 0 0.2 0.2 {}
C {nfet.sym} 1800 700 0 0 {name=mnk1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 670 0 0 {name=l53 lab=kc}
C {lab_pin.sym} 1780 700 0 0 {name=l54 lab=gl}
C {lab_pin.sym} 1820 730 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1820 700 0 0 {name=l56 lab=vss}
T {1 fin: keeper} 1780 745 0 0 0.2 0.2 {}
T {NAND} -20 900 0 0 0.4 0.4 {}
C {pfet.sym} 0 1000 0 0 {name=mpa model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 970 0 0 {name=l57 lab=y}
C {lab_pin.sym} -20 1000 0 0 {name=l58 lab=tap}
C {lab_pin.sym} 20 1030 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l60 lab=vdd}
T {8 fins: nand, taper 3} -20 1045 0 0 0.2 0.2 {}
C {pfet.sym} 600 1000 0 0 {name=mpb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 970 0 0 {name=l61 lab=y}
C {lab_pin.sym} 580 1000 0 0 {name=l62 lab=gl}
C {lab_pin.sym} 620 1030 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l64 lab=vdd}
T {1 fin: gate leg, static} 580 1045 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1000 0 0 {name=mna model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1220 970 0 0 {name=l65 lab=y}
C {lab_pin.sym} 1180 1000 0 0 {name=l66 lab=tap}
C {lab_pin.sym} 1220 1030 0 0 {name=l67 lab=ya}
C {lab_pin.sym} 1220 1000 0 0 {name=l68 lab=vss}
T {16 fins: nand, series pair doubled} 1180 1045 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1000 0 0 {name=mnb model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1820 970 0 0 {name=l69 lab=ya}
C {lab_pin.sym} 1780 1000 0 0 {name=l70 lab=gl}
C {lab_pin.sym} 1820 1030 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l72 lab=vss}
T {16 fins: nand, series pair doubled} 1780 1045 0 0 0.2 0.2 {}
T {SPINE DRIVER} -20 1200 0 0 0.4 0.4 {}
C {pfet.sym} 0 1300 0 0 {name=mp3 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 1270 0 0 {name=l73 lab=out}
C {lab_pin.sym} -20 1300 0 0 {name=l74 lab=y}
C {lab_pin.sym} 20 1330 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l76 lab=vdd}
T {24 fins: drives 20 fF spine} -20 1345 0 0 0.2 0.2 {}
C {nfet.sym} 600 1300 0 0 {name=mn3 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 620 1270 0 0 {name=l77 lab=out}
C {lab_pin.sym} 580 1300 0 0 {name=l78 lab=y}
C {lab_pin.sym} 620 1330 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 1300 0 0 {name=l80 lab=vss}
T {24 fins: drives 20 fF spine} 580 1345 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 1500 0 0 0.4 0.4 {}
C {capa.sym} 0 1600 0 0 {name=cw_x1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l81 lab=x1}
C {lab_pin.sym} 0 1630 0 0 {name=l82 lab=vss}
C {capa.sym} 300 1600 0 0 {name=cw_tap value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 300 1570 0 0 {name=l83 lab=tap}
C {lab_pin.sym} 300 1630 0 0 {name=l84 lab=vss}
C {capa.sym} 600 1600 0 0 {name=cw_la value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 1570 0 0 {name=l85 lab=la}
C {lab_pin.sym} 600 1630 0 0 {name=l86 lab=vss}
C {capa.sym} 900 1600 0 0 {name=cw_lb value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 900 1570 0 0 {name=l87 lab=lb}
C {lab_pin.sym} 900 1630 0 0 {name=l88 lab=vss}
C {capa.sym} 1200 1600 0 0 {name=cw_lc value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l89 lab=lc}
C {lab_pin.sym} 1200 1630 0 0 {name=l90 lab=vss}
C {capa.sym} 1500 1600 0 0 {name=cw_gl value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1500 1570 0 0 {name=l91 lab=gl}
C {lab_pin.sym} 1500 1630 0 0 {name=l92 lab=vss}
C {capa.sym} 1800 1600 0 0 {name=cw_ka value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 1570 0 0 {name=l93 lab=ka}
C {lab_pin.sym} 1800 1630 0 0 {name=l94 lab=vss}
C {capa.sym} 2100 1600 0 0 {name=cw_kc value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2100 1570 0 0 {name=l95 lab=kc}
C {lab_pin.sym} 2100 1630 0 0 {name=l96 lab=vss}
C {capa.sym} 2400 1600 0 0 {name=cw_y value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2400 1570 0 0 {name=l97 lab=y}
C {lab_pin.sym} 2400 1630 0 0 {name=l98 lab=vss}
C {capa.sym} 2700 1600 0 0 {name=cw_ya value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2700 1570 0 0 {name=l99 lab=ya}
C {lab_pin.sym} 2700 1630 0 0 {name=l100 lab=vss}
C {capa.sym} 3000 1600 0 0 {name=cw_out value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3000 1570 0 0 {name=l101 lab=out}
C {lab_pin.sym} 3000 1630 0 0 {name=l102 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=gate}
C {opin.sym} -400 -140 0 0 {name=p3 lab=out}
C {opin.sym} -400 -120 0 0 {name=p4 lab=tap}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p6 lab=vss}

v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NOR} -20 -100 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=pa model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {6 fins: two-high pull-up} -20 45 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=pb model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=yb}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=m}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
T {6 fins: two-high pull-up} 580 45 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=na model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=yb}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
T {3 fins: half the two-high pull-up} 1180 45 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=nb model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=yb}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vss}
T {3 fins: half the two-high pull-up} 1780 45 0 0 0.2 0.2 {}
T {OUTPUT INVERTER} -20 200 0 0 0.4 0.4 {}
C {pfet.sym} 0 300 0 0 {name=po model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=y}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=yb}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vdd}
T {6 fins: drives two 14-fin gates} -20 345 0 0 0.2 0.2 {}
C {nfet.sym} 600 300 0 0 {name=no model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=y}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=yb}
C {lab_pin.sym} 620 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=vss}
T {6 fins: drives two 14-fin gates} 580 345 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 500 0 0 0.4 0.4 {}
C {capa.sym} 0 600 0 0 {name=cw0 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l25 lab=m}
C {lab_pin.sym} 0 630 0 0 {name=l26 lab=vss}
C {capa.sym} 600 600 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 570 0 0 {name=l27 lab=yb}
C {lab_pin.sym} 600 630 0 0 {name=l28 lab=vss}
C {capa.sym} 1200 600 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l29 lab=y}
C {lab_pin.sym} 1200 630 0 0 {name=l30 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=b}
C {opin.sym} -400 -140 0 0 {name=p3 lab=y}
C {opin.sym} -400 -120 0 0 {name=p4 lab=yb}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p6 lab=vss}

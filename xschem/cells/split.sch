v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRUE CLOCK} -20 -100 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=pa model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tapb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tap}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {4 fins: light load on the buffer tap} -20 45 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=na model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=tapb}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=tap}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {4 fins: light load on the buffer tap} 580 45 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=pb model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=tapb}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vdd}
T {10 fins: drives two 14-fin div2 gates} 1180 45 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=nb model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=tapb}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vss}
T {10 fins: drives two 14-fin div2 gates} 1780 45 0 0 0.2 0.2 {}
T {COMPLEMENT CLOCK} -20 200 0 0 0.4 0.4 {}
C {nfet.sym} 0 300 0 0 {name=nt model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=tapd}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=tap}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {4 fins: always on, matches the input inverter delay} -20 345 0 0 0.2 0.2 {}
C {pfet.sym} 600 300 0 0 {name=pt model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=tapd}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 620 330 0 0 {name=l23 lab=tap}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=vdd}
T {4 fins: always on, matches the input inverter delay} 580 345 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=pc model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1220 270 0 0 {name=l25 lab=ckb}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=tapd}
C {lab_pin.sym} 1220 330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l28 lab=vdd}
T {10 fins: drives two 14-fin div2 gates} 1180 345 0 0 0.2 0.2 {}
C {nfet.sym} 1800 300 0 0 {name=nc model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1820 270 0 0 {name=l29 lab=ckb}
C {lab_pin.sym} 1780 300 0 0 {name=l30 lab=tapd}
C {lab_pin.sym} 1820 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l32 lab=vss}
T {10 fins: drives two 14-fin div2 gates} 1780 345 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 500 0 0 0.4 0.4 {}
C {capa.sym} 0 600 0 0 {name=cw0 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l33 lab=tapb}
C {lab_pin.sym} 0 630 0 0 {name=l34 lab=vss}
C {capa.sym} 600 600 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 570 0 0 {name=l35 lab=ck}
C {lab_pin.sym} 600 630 0 0 {name=l36 lab=vss}
C {capa.sym} 1200 600 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l37 lab=tapd}
C {lab_pin.sym} 1200 630 0 0 {name=l38 lab=vss}
C {capa.sym} 1800 600 0 0 {name=cw3 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l39 lab=ckb}
C {lab_pin.sym} 1800 630 0 0 {name=l40 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=tap}
C {opin.sym} -400 -140 0 0 {name=p2 lab=ck}
C {opin.sym} -400 -120 0 0 {name=p3 lab=ckb}
C {iopin.sym} -400 -100 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vss}

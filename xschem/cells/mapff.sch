v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MASTER} -20 -100 0 0 0.4 0.4 {}
C {nfet.sym} 0 0 0 0 {name=nt1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=d}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2 fins: overrides the 40n keeper} -20 45 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=pt1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=m}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=d}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
T {2 fins: overrides the 40n keeper} 580 45 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=mb}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=m}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vdd}
T {2 fins: reference-rate logic} 1180 45 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=mb}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=m}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vss}
T {2 fins: reference-rate logic} 1780 45 0 0 0.2 0.2 {}
C {pfet.sym} 2400 0 0 0 {name=p2 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 lab=m}
C {lab_pin.sym} 2380 0 0 0 {name=l18 lab=mb}
C {lab_pin.sym} 2420 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l20 lab=vdd}
T {1 fin, 40n rvt: weak keeper} 2380 45 0 0 0.2 0.2 {}
C {nfet.sym} 3000 0 0 0 {name=n2 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l21 lab=m}
C {lab_pin.sym} 2980 0 0 0 {name=l22 lab=mb}
C {lab_pin.sym} 3020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l24 lab=vss}
T {1 fin, 40n rvt: weak keeper} 2980 45 0 0 0.2 0.2 {}
T {SLAVE} -20 200 0 0 0.4 0.4 {}
C {nfet.sym} 0 300 0 0 {name=nt2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=s}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=mb}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {2 fins: overrides the 40n keeper} -20 345 0 0 0.2 0.2 {}
C {pfet.sym} 600 300 0 0 {name=pt2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=s}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=mb}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=vdd}
T {2 fins: overrides the 40n keeper} 580 345 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=p3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=q}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=s}
C {lab_pin.sym} 1220 330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=vdd}
T {2 fins: reference-rate logic} 1180 345 0 0 0.2 0.2 {}
C {nfet.sym} 1800 300 0 0 {name=n3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 270 0 0 {name=l37 lab=q}
C {lab_pin.sym} 1780 300 0 0 {name=l38 lab=s}
C {lab_pin.sym} 1820 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l40 lab=vss}
T {2 fins: reference-rate logic} 1780 345 0 0 0.2 0.2 {}
C {pfet.sym} 2400 300 0 0 {name=p4 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 2420 270 0 0 {name=l41 lab=s}
C {lab_pin.sym} 2380 300 0 0 {name=l42 lab=q}
C {lab_pin.sym} 2420 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2420 300 0 0 {name=l44 lab=vdd}
T {1 fin, 40n rvt: weak keeper} 2380 345 0 0 0.2 0.2 {}
C {nfet.sym} 3000 300 0 0 {name=n4 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 3020 270 0 0 {name=l45 lab=s}
C {lab_pin.sym} 2980 300 0 0 {name=l46 lab=q}
C {lab_pin.sym} 3020 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 3020 300 0 0 {name=l48 lab=vss}
T {1 fin, 40n rvt: weak keeper} 2980 345 0 0 0.2 0.2 {}
T {OUTPUT INVERTER} -20 500 0 0 0.4 0.4 {}
C {pfet.sym} 0 600 0 0 {name=p5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=qb}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=q}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {2 fins: reference-rate logic} -20 645 0 0 0.2 0.2 {}
C {nfet.sym} 600 600 0 0 {name=n5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 570 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=q}
C {lab_pin.sym} 620 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=vss}
T {2 fins: reference-rate logic} 580 645 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 800 0 0 0.4 0.4 {}
C {capa.sym} 0 900 0 0 {name=cw0 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 870 0 0 {name=l57 lab=m}
C {lab_pin.sym} 0 930 0 0 {name=l58 lab=vss}
C {capa.sym} 600 900 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 870 0 0 {name=l59 lab=mb}
C {lab_pin.sym} 600 930 0 0 {name=l60 lab=vss}
C {capa.sym} 1200 900 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l61 lab=s}
C {lab_pin.sym} 1200 930 0 0 {name=l62 lab=vss}
C {capa.sym} 1800 900 0 0 {name=cw3 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 870 0 0 {name=l63 lab=q}
C {lab_pin.sym} 1800 930 0 0 {name=l64 lab=vss}
C {capa.sym} 2400 900 0 0 {name=cw4 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2400 870 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 2400 930 0 0 {name=l66 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=ck}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=ckb}
C {opin.sym} -400 -140 0 0 {name=p4 lab=q}
C {opin.sym} -400 -120 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vss}

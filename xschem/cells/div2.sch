v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PHASE 1} -20 -100 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=pl1 model=pmos_rvt l=40n nfin=10}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {10 fins: spacing sigma, rvt 40n for static current} -20 45 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=nn1 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=p1}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=p2}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {10 fins: successor ends this phase} 580 45 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=no1 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=p1}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=p3}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
T {10 fins: holds the opposite phase low} 1180 45 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=nc1 model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=p1}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vss}
T {14 fins: launch edge, two-high stack} 1780 45 0 0 0.2 0.2 {}
C {nfet.sym} 2400 0 0 0 {name=np1 model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 2380 0 0 0 {name=l18 lab=p4}
C {lab_pin.sym} 2420 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l20 lab=vss}
T {14 fins: two-high stack} 2380 45 0 0 0.2 0.2 {}
T {PHASE 2} -20 200 0 0 0.4 0.4 {}
C {pfet.sym} 0 300 0 0 {name=pl2 model=pmos_rvt l=40n nfin=10}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=p2}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vdd}
T {10 fins: spacing sigma, rvt 40n for static current} -20 345 0 0 0.2 0.2 {}
C {nfet.sym} 600 300 0 0 {name=nn2 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=p2}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=p3}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=vss}
T {10 fins: successor ends this phase} 580 345 0 0 0.2 0.2 {}
C {nfet.sym} 1200 300 0 0 {name=no2 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=p2}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=p4}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=vss}
T {10 fins: holds the opposite phase low} 1180 345 0 0 0.2 0.2 {}
C {nfet.sym} 1800 300 0 0 {name=nc2 model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 1820 270 0 0 {name=l33 lab=p2}
C {lab_pin.sym} 1780 300 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 1820 330 0 0 {name=l35 lab=x2}
C {lab_pin.sym} 1820 300 0 0 {name=l36 lab=vss}
T {14 fins: launch edge, two-high stack} 1780 345 0 0 0.2 0.2 {}
C {nfet.sym} 2400 300 0 0 {name=np2 model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 2420 270 0 0 {name=l37 lab=x2}
C {lab_pin.sym} 2380 300 0 0 {name=l38 lab=p1}
C {lab_pin.sym} 2420 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l40 lab=vss}
T {14 fins: two-high stack} 2380 345 0 0 0.2 0.2 {}
T {PHASE 3} -20 500 0 0 0.4 0.4 {}
C {pfet.sym} 0 600 0 0 {name=pl3 model=pmos_rvt l=40n nfin=10}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=p3}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vdd}
T {10 fins: spacing sigma, rvt 40n for static current} -20 645 0 0 0.2 0.2 {}
C {nfet.sym} 600 600 0 0 {name=nn3 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=p3}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=p4}
C {lab_pin.sym} 620 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=vss}
T {10 fins: successor ends this phase} 580 645 0 0 0.2 0.2 {}
C {nfet.sym} 1200 600 0 0 {name=no3 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1220 570 0 0 {name=l49 lab=p3}
C {lab_pin.sym} 1180 600 0 0 {name=l50 lab=p1}
C {lab_pin.sym} 1220 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l52 lab=vss}
T {10 fins: holds the opposite phase low} 1180 645 0 0 0.2 0.2 {}
C {nfet.sym} 1800 600 0 0 {name=nc3 model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 1820 570 0 0 {name=l53 lab=p3}
C {lab_pin.sym} 1780 600 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 1820 630 0 0 {name=l55 lab=x3}
C {lab_pin.sym} 1820 600 0 0 {name=l56 lab=vss}
T {14 fins: launch edge, two-high stack} 1780 645 0 0 0.2 0.2 {}
C {nfet.sym} 2400 600 0 0 {name=np3 model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 2420 570 0 0 {name=l57 lab=x3}
C {lab_pin.sym} 2380 600 0 0 {name=l58 lab=p2}
C {lab_pin.sym} 2420 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l60 lab=vss}
T {14 fins: two-high stack} 2380 645 0 0 0.2 0.2 {}
T {PHASE 4} -20 800 0 0 0.4 0.4 {}
C {pfet.sym} 0 900 0 0 {name=pl4 model=pmos_rvt l=40n nfin=10}
C {lab_pin.sym} 20 870 0 0 {name=l61 lab=p4}
C {lab_pin.sym} -20 900 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 20 930 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l64 lab=vdd}
T {10 fins: spacing sigma, rvt 40n for static current} -20 945 0 0 0.2 0.2 {}
C {nfet.sym} 600 900 0 0 {name=nn4 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 620 870 0 0 {name=l65 lab=p4}
C {lab_pin.sym} 580 900 0 0 {name=l66 lab=p1}
C {lab_pin.sym} 620 930 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l68 lab=vss}
T {10 fins: successor ends this phase} 580 945 0 0 0.2 0.2 {}
C {nfet.sym} 1200 900 0 0 {name=no4 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1220 870 0 0 {name=l69 lab=p4}
C {lab_pin.sym} 1180 900 0 0 {name=l70 lab=p2}
C {lab_pin.sym} 1220 930 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l72 lab=vss}
T {10 fins: holds the opposite phase low} 1180 945 0 0 0.2 0.2 {}
C {nfet.sym} 1800 900 0 0 {name=nc4 model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 1820 870 0 0 {name=l73 lab=p4}
C {lab_pin.sym} 1780 900 0 0 {name=l74 lab=ck}
C {lab_pin.sym} 1820 930 0 0 {name=l75 lab=x4}
C {lab_pin.sym} 1820 900 0 0 {name=l76 lab=vss}
T {14 fins: launch edge, two-high stack} 1780 945 0 0 0.2 0.2 {}
C {nfet.sym} 2400 900 0 0 {name=np4 model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 2420 870 0 0 {name=l77 lab=x4}
C {lab_pin.sym} 2380 900 0 0 {name=l78 lab=p3}
C {lab_pin.sym} 2420 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2420 900 0 0 {name=l80 lab=vss}
T {14 fins: two-high stack} 2380 945 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 1100 0 0 0.4 0.4 {}
C {capa.sym} 0 1200 0 0 {name=cw0 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l81 lab=p1}
C {lab_pin.sym} 0 1230 0 0 {name=l82 lab=vss}
C {capa.sym} 300 1200 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l83 lab=x1}
C {lab_pin.sym} 300 1230 0 0 {name=l84 lab=vss}
C {capa.sym} 600 1200 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l85 lab=p2}
C {lab_pin.sym} 600 1230 0 0 {name=l86 lab=vss}
C {capa.sym} 900 1200 0 0 {name=cw3 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l87 lab=x2}
C {lab_pin.sym} 900 1230 0 0 {name=l88 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=cw4 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l89 lab=p3}
C {lab_pin.sym} 1200 1230 0 0 {name=l90 lab=vss}
C {capa.sym} 1500 1200 0 0 {name=cw5 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l91 lab=x3}
C {lab_pin.sym} 1500 1230 0 0 {name=l92 lab=vss}
C {capa.sym} 1800 1200 0 0 {name=cw6 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l93 lab=p4}
C {lab_pin.sym} 1800 1230 0 0 {name=l94 lab=vss}
C {capa.sym} 2100 1200 0 0 {name=cw7 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2100 1170 0 0 {name=l95 lab=x4}
C {lab_pin.sym} 2100 1230 0 0 {name=l96 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -200 0 0 {name=p2 lab=ckb}
C {opin.sym} -400 -180 0 0 {name=p3 lab=p1}
C {opin.sym} -400 -160 0 0 {name=p4 lab=p2}
C {opin.sym} -400 -140 0 0 {name=p5 lab=p3}
C {opin.sym} -400 -120 0 0 {name=p6 lab=p4}
C {iopin.sym} -400 -100 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p8 lab=vss}

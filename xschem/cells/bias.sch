v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BETA MULTIPLIER} -20 -100 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=mp1 model=pmos_lvt l=40n nfin=5}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {PMOS mirror unit, 10 uA} -20 45 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=mp2 model=pmos_lvt l=40n nfin=5}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=ibn}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=ibp}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
T {equal to mp1: 1:1 loop} 580 45 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=mn1 model=nmos_lvt l=40n nfin=5}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=ibn}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=ibn}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
T {5 fins l=40n: mirror unit, 10 uA} 1180 45 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=mn2 model=nmos_lvt l=40n nfin=20}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=ibp}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=ibn}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=deg}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vss}
T {4x unit: sets the PTAT drop on rb} 1780 45 0 0 0.2 0.2 {}
C {res.sym} 2400 0 0 0 {name=rb value="\{5.9k*rspread\}" m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l17 lab=deg}
C {lab_pin.sym} 2400 30 0 0 {name=l18 lab=vss}
T {5.9 k: 10 uA with the 4:1 pair} 2380 45 0 0 0.2 0.2 {}
C {capa.sym} 0 200 0 0 {name=cbn value="\{0.2p*cspread\}" m=1}
C {lab_pin.sym} 0 170 0 0 {name=l19 lab=ibn}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=vss}
T {0.2 pF: the start-up stalled the solver at ff without it} -20 245 0 0 0.2 0.2 {}
C {capa.sym} 600 200 0 0 {name=cbp value="\{0.2p*cspread\}" m=1}
C {lab_pin.sym} 600 170 0 0 {name=l21 lab=ibp}
C {lab_pin.sym} 600 230 0 0 {name=l22 lab=vdd}
T {0.2 pF: as cbn, on the PMOS line} 580 245 0 0 0.2 0.2 {}
T {ENABLE} -20 400 0 0 0.4 0.4 {}
C {pfet.sym} 0 500 0 0 {name=mpi model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 470 0 0 {name=l23 lab=enb}
C {lab_pin.sym} -20 500 0 0 {name=l24 lab=en}
C {lab_pin.sym} 20 530 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l26 lab=vdd}
T {minimum inverter} -20 545 0 0 0.2 0.2 {}
C {nfet.sym} 600 500 0 0 {name=mni model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 470 0 0 {name=l27 lab=enb}
C {lab_pin.sym} 580 500 0 0 {name=l28 lab=en}
C {lab_pin.sym} 620 530 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l30 lab=vss}
T {minimum inverter} 580 545 0 0 0.2 0.2 {}
C {pfet.sym} 1200 500 0 0 {name=mpoff model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 470 0 0 {name=l31 lab=ibp}
C {lab_pin.sym} 1180 500 0 0 {name=l32 lab=en}
C {lab_pin.sym} 1220 530 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1220 500 0 0 {name=l34 lab=vdd}
T {holds ibp at vdd when off} 1180 545 0 0 0.2 0.2 {}
C {nfet.sym} 1800 500 0 0 {name=mnoff model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 470 0 0 {name=l35 lab=ibn}
C {lab_pin.sym} 1780 500 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 1820 530 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1820 500 0 0 {name=l38 lab=vss}
T {holds ibn at vss when off} 1780 545 0 0 0.2 0.2 {}
T {START-UP} -20 700 0 0 0.4 0.4 {}
C {pfet.sym} 0 800 0 0 {name=mps1 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l39 lab=kickp}
C {lab_pin.sym} -20 800 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 20 830 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l42 lab=vdd}
T {weak pull-up, off when disabled} -20 845 0 0 0.2 0.2 {}
C {pfet.sym} 600 800 0 0 {name=mps2 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 620 770 0 0 {name=l43 lab=kick}
C {lab_pin.sym} 580 800 0 0 {name=l44 lab=ibn}
C {lab_pin.sym} 620 830 0 0 {name=l45 lab=kickp}
C {lab_pin.sym} 620 800 0 0 {name=l46 lab=vdd}
T {weak: under 1 uA once running} 580 845 0 0 0.2 0.2 {}
C {nfet.sym} 1200 800 0 0 {name=mnk model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 770 0 0 {name=l47 lab=kick}
C {lab_pin.sym} 1180 800 0 0 {name=l48 lab=ibn}
C {lab_pin.sym} 1220 830 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l50 lab=vss}
T {beats mps2 once ibn is up} 1180 845 0 0 0.2 0.2 {}
C {nfet.sym} 1800 800 0 0 {name=mnk2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 770 0 0 {name=l51 lab=kick}
C {lab_pin.sym} 1780 800 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 1820 830 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l54 lab=vss}
T {keeps start-up off when disabled} 1780 845 0 0 0.2 0.2 {}
C {nfet.sym} 2400 800 0 0 {name=mns model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 770 0 0 {name=l55 lab=ibp}
C {lab_pin.sym} 2380 800 0 0 {name=l56 lab=kick}
C {lab_pin.sym} 2420 830 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2420 800 0 0 {name=l58 lab=vss}
T {start-up kick into mp1} 2380 845 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 1000 0 0 0.4 0.4 {}
C {capa.sym} 0 1100 0 0 {name=cw0 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l59 lab=ibn}
C {lab_pin.sym} 0 1130 0 0 {name=l60 lab=vss}
C {capa.sym} 300 1100 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 300 1070 0 0 {name=l61 lab=ibp}
C {lab_pin.sym} 300 1130 0 0 {name=l62 lab=vss}
C {capa.sym} 600 1100 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 1070 0 0 {name=l63 lab=deg}
C {lab_pin.sym} 600 1130 0 0 {name=l64 lab=vss}
C {capa.sym} 900 1100 0 0 {name=cw3 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 900 1070 0 0 {name=l65 lab=enb}
C {lab_pin.sym} 900 1130 0 0 {name=l66 lab=vss}
C {capa.sym} 1200 1100 0 0 {name=cw4 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 1070 0 0 {name=l67 lab=kickp}
C {lab_pin.sym} 1200 1130 0 0 {name=l68 lab=vss}
C {capa.sym} 1500 1100 0 0 {name=cw5 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1500 1070 0 0 {name=l69 lab=kick}
C {lab_pin.sym} 1500 1130 0 0 {name=l70 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=en}
C {opin.sym} -400 -100 0 0 {name=p4 lab=ibn}
C {opin.sym} -400 -80 0 0 {name=p5 lab=ibp}

v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK} -20 -100 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=pc model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ckb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: slow clock} -20 45 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=nc model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {1 fin: slow clock} 580 45 0 0 0.2 0.2 {}
T {MASTER} -20 200 0 0 0.4 0.4 {}
C {nfet.sym} 0 300 0 0 {name=nf1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=d}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=fa}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {1 fin: input gate} -20 345 0 0 0.2 0.2 {}
C {pfet.sym} 600 300 0 0 {name=pf1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 270 0 0 {name=l13 lab=d}
C {lab_pin.sym} 580 300 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 620 330 0 0 {name=l15 lab=fa}
C {lab_pin.sym} 620 300 0 0 {name=l16 lab=vdd}
T {1 fin: input gate} 580 345 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=pf2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l18 lab=fa}
C {lab_pin.sym} 1220 330 0 0 {name=l19 lab=fb}
C {lab_pin.sym} 1220 300 0 0 {name=l20 lab=vdd}
T {1 fin: master} 1180 345 0 0 0.2 0.2 {}
C {nfet.sym} 1800 300 0 0 {name=nf2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 270 0 0 {name=l21 lab=fb}
C {lab_pin.sym} 1780 300 0 0 {name=l22 lab=fa}
C {lab_pin.sym} 1820 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l24 lab=vss}
T {1 fin: master} 1780 345 0 0 0.2 0.2 {}
C {pfet.sym} 0 500 0 0 {name=pf3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 470 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l26 lab=fb}
C {lab_pin.sym} 20 530 0 0 {name=l27 lab=fp1}
C {lab_pin.sym} 20 500 0 0 {name=l28 lab=vdd}
T {1 fin: master keeper} -20 545 0 0 0.2 0.2 {}
C {pfet.sym} 600 500 0 0 {name=pf4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 470 0 0 {name=l29 lab=fp1}
C {lab_pin.sym} 580 500 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 620 530 0 0 {name=l31 lab=fa}
C {lab_pin.sym} 620 500 0 0 {name=l32 lab=vdd}
T {1 fin: master keeper} 580 545 0 0 0.2 0.2 {}
C {nfet.sym} 1200 500 0 0 {name=nf4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 470 0 0 {name=l33 lab=fa}
C {lab_pin.sym} 1180 500 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 1220 530 0 0 {name=l35 lab=fn1}
C {lab_pin.sym} 1220 500 0 0 {name=l36 lab=vss}
T {1 fin: master keeper} 1180 545 0 0 0.2 0.2 {}
C {nfet.sym} 1800 500 0 0 {name=nf3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 470 0 0 {name=l37 lab=fn1}
C {lab_pin.sym} 1780 500 0 0 {name=l38 lab=fb}
C {lab_pin.sym} 1820 530 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1820 500 0 0 {name=l40 lab=vss}
T {1 fin: master keeper} 1780 545 0 0 0.2 0.2 {}
T {SLAVE} -20 700 0 0 0.4 0.4 {}
C {nfet.sym} 0 800 0 0 {name=nf5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l41 lab=fb}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=ckb}
C {lab_pin.sym} 20 830 0 0 {name=l43 lab=fc}
C {lab_pin.sym} 20 800 0 0 {name=l44 lab=vss}
T {1 fin: slave gate} -20 845 0 0 0.2 0.2 {}
C {pfet.sym} 600 800 0 0 {name=pf5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 770 0 0 {name=l45 lab=fb}
C {lab_pin.sym} 580 800 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 620 830 0 0 {name=l47 lab=fc}
C {lab_pin.sym} 620 800 0 0 {name=l48 lab=vdd}
T {1 fin: slave gate} 580 845 0 0 0.2 0.2 {}
C {pfet.sym} 1200 800 0 0 {name=pf6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 770 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l50 lab=fc}
C {lab_pin.sym} 1220 830 0 0 {name=l51 lab=q}
C {lab_pin.sym} 1220 800 0 0 {name=l52 lab=vdd}
T {1 fin: one gate load} 1180 845 0 0 0.2 0.2 {}
C {nfet.sym} 1800 800 0 0 {name=nf6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 770 0 0 {name=l53 lab=q}
C {lab_pin.sym} 1780 800 0 0 {name=l54 lab=fc}
C {lab_pin.sym} 1820 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l56 lab=vss}
T {1 fin: one gate load} 1780 845 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=pf7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l58 lab=q}
C {lab_pin.sym} 20 1030 0 0 {name=l59 lab=fp2}
C {lab_pin.sym} 20 1000 0 0 {name=l60 lab=vdd}
T {1 fin: slave keeper} -20 1045 0 0 0.2 0.2 {}
C {pfet.sym} 600 1000 0 0 {name=pf8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 970 0 0 {name=l61 lab=fp2}
C {lab_pin.sym} 580 1000 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 620 1030 0 0 {name=l63 lab=fc}
C {lab_pin.sym} 620 1000 0 0 {name=l64 lab=vdd}
T {1 fin: slave keeper} 580 1045 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1000 0 0 {name=nf8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 970 0 0 {name=l65 lab=fc}
C {lab_pin.sym} 1180 1000 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 1220 1030 0 0 {name=l67 lab=fn2}
C {lab_pin.sym} 1220 1000 0 0 {name=l68 lab=vss}
T {1 fin: slave keeper} 1180 1045 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1000 0 0 {name=nf7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 970 0 0 {name=l69 lab=fn2}
C {lab_pin.sym} 1780 1000 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1820 1030 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l72 lab=vss}
T {1 fin: slave keeper} 1780 1045 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 1200 0 0 0.4 0.4 {}
C {capa.sym} 0 1300 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l73 lab=ckb}
C {lab_pin.sym} 0 1330 0 0 {name=l74 lab=vss}
C {capa.sym} 300 1300 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 300 1270 0 0 {name=l75 lab=fa}
C {lab_pin.sym} 300 1330 0 0 {name=l76 lab=vss}
C {capa.sym} 600 1300 0 0 {name=cw3 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 1270 0 0 {name=l77 lab=fb}
C {lab_pin.sym} 600 1330 0 0 {name=l78 lab=vss}
C {capa.sym} 900 1300 0 0 {name=cw4 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 900 1270 0 0 {name=l79 lab=fp1}
C {lab_pin.sym} 900 1330 0 0 {name=l80 lab=vss}
C {capa.sym} 1200 1300 0 0 {name=cw5 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l81 lab=fn1}
C {lab_pin.sym} 1200 1330 0 0 {name=l82 lab=vss}
C {capa.sym} 1500 1300 0 0 {name=cw6 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1500 1270 0 0 {name=l83 lab=fc}
C {lab_pin.sym} 1500 1330 0 0 {name=l84 lab=vss}
C {capa.sym} 1800 1300 0 0 {name=cw7 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 1270 0 0 {name=l85 lab=q}
C {lab_pin.sym} 1800 1330 0 0 {name=l86 lab=vss}
C {capa.sym} 2100 1300 0 0 {name=cw8 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2100 1270 0 0 {name=l87 lab=fp2}
C {lab_pin.sym} 2100 1330 0 0 {name=l88 lab=vss}
C {capa.sym} 2400 1300 0 0 {name=cw9 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2400 1270 0 0 {name=l89 lab=fn2}
C {lab_pin.sym} 2400 1330 0 0 {name=l90 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=ck}
C {opin.sym} -400 -120 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -100 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vss}

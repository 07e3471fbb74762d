v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT 1} -20 -100 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=pp1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=p1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {4 fins: rises while the mux output is low} -20 45 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=ps1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=s1}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
T {4 fins: rises while the mux output is low} 580 45 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=np1 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=p1}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=m1}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
T {10 fins: phase edge, top of stack} 1180 45 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=ns1 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=m1}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vss}
T {10 fins: matches the phase device} 1780 45 0 0 0.2 0.2 {}
T {INPUT 2} -20 200 0 0 0.4 0.4 {}
C {pfet.sym} 0 300 0 0 {name=pp2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=n2}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=p2}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vdd}
T {4 fins: rises while the mux output is low} -20 345 0 0 0.2 0.2 {}
C {pfet.sym} 600 300 0 0 {name=ps2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=s2}
C {lab_pin.sym} 620 330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=vdd}
T {4 fins: rises while the mux output is low} 580 345 0 0 0.2 0.2 {}
C {nfet.sym} 1200 300 0 0 {name=np2 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1220 270 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=p2}
C {lab_pin.sym} 1220 330 0 0 {name=l27 lab=m2}
C {lab_pin.sym} 1220 300 0 0 {name=l28 lab=vss}
T {10 fins: phase edge, top of stack} 1180 345 0 0 0.2 0.2 {}
C {nfet.sym} 1800 300 0 0 {name=ns2 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1820 270 0 0 {name=l29 lab=m2}
C {lab_pin.sym} 1780 300 0 0 {name=l30 lab=s2}
C {lab_pin.sym} 1820 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l32 lab=vss}
T {10 fins: matches the phase device} 1780 345 0 0 0.2 0.2 {}
T {INPUT 3} -20 500 0 0 0.4 0.4 {}
C {pfet.sym} 0 600 0 0 {name=pp3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=n3}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=p3}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vdd}
T {4 fins: rises while the mux output is low} -20 645 0 0 0.2 0.2 {}
C {pfet.sym} 600 600 0 0 {name=ps3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 570 0 0 {name=l37 lab=n3}
C {lab_pin.sym} 580 600 0 0 {name=l38 lab=s3}
C {lab_pin.sym} 620 630 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l40 lab=vdd}
T {4 fins: rises while the mux output is low} 580 645 0 0 0.2 0.2 {}
C {nfet.sym} 1200 600 0 0 {name=np3 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1220 570 0 0 {name=l41 lab=n3}
C {lab_pin.sym} 1180 600 0 0 {name=l42 lab=p3}
C {lab_pin.sym} 1220 630 0 0 {name=l43 lab=m3}
C {lab_pin.sym} 1220 600 0 0 {name=l44 lab=vss}
T {10 fins: phase edge, top of stack} 1180 645 0 0 0.2 0.2 {}
C {nfet.sym} 1800 600 0 0 {name=ns3 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1820 570 0 0 {name=l45 lab=m3}
C {lab_pin.sym} 1780 600 0 0 {name=l46 lab=s3}
C {lab_pin.sym} 1820 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l48 lab=vss}
T {10 fins: matches the phase device} 1780 645 0 0 0.2 0.2 {}
T {INPUT 4} -20 800 0 0 0.4 0.4 {}
C {pfet.sym} 0 900 0 0 {name=pp4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=n4}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=p4}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vdd}
T {4 fins: rises while the mux output is low} -20 945 0 0 0.2 0.2 {}
C {pfet.sym} 600 900 0 0 {name=ps4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 870 0 0 {name=l53 lab=n4}
C {lab_pin.sym} 580 900 0 0 {name=l54 lab=s4}
C {lab_pin.sym} 620 930 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 620 900 0 0 {name=l56 lab=vdd}
T {4 fins: rises while the mux output is low} 580 945 0 0 0.2 0.2 {}
C {nfet.sym} 1200 900 0 0 {name=np4 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1220 870 0 0 {name=l57 lab=n4}
C {lab_pin.sym} 1180 900 0 0 {name=l58 lab=p4}
C {lab_pin.sym} 1220 930 0 0 {name=l59 lab=m4}
C {lab_pin.sym} 1220 900 0 0 {name=l60 lab=vss}
T {10 fins: phase edge, top of stack} 1180 945 0 0 0.2 0.2 {}
C {nfet.sym} 1800 900 0 0 {name=ns4 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1820 870 0 0 {name=l61 lab=m4}
C {lab_pin.sym} 1780 900 0 0 {name=l62 lab=s4}
C {lab_pin.sym} 1820 930 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l64 lab=vss}
T {10 fins: matches the phase device} 1780 945 0 0 0.2 0.2 {}
T {OUTPUT NAND} -20 1100 0 0 0.4 0.4 {}
C {pfet.sym} 0 1200 0 0 {name=po1 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 20 1170 0 0 {name=l65 lab=y}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=n1}
C {lab_pin.sym} 20 1230 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l68 lab=vdd}
T {10 fins: rising output edge} -20 1245 0 0 0.2 0.2 {}
C {pfet.sym} 600 1200 0 0 {name=po2 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 620 1170 0 0 {name=l69 lab=y}
C {lab_pin.sym} 580 1200 0 0 {name=l70 lab=n2}
C {lab_pin.sym} 620 1230 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l72 lab=vdd}
T {10 fins: rising output edge} 580 1245 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1200 0 0 {name=po3 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1220 1170 0 0 {name=l73 lab=y}
C {lab_pin.sym} 1180 1200 0 0 {name=l74 lab=n3}
C {lab_pin.sym} 1220 1230 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l76 lab=vdd}
T {10 fins: rising output edge} 1180 1245 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1200 0 0 {name=po4 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1820 1170 0 0 {name=l77 lab=y}
C {lab_pin.sym} 1780 1200 0 0 {name=l78 lab=n4}
C {lab_pin.sym} 1820 1230 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1820 1200 0 0 {name=l80 lab=vdd}
T {10 fins: rising output edge} 1780 1245 0 0 0.2 0.2 {}
C {nfet.sym} 0 1400 0 0 {name=no1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 0 {name=l81 lab=y}
C {lab_pin.sym} -20 1400 0 0 {name=l82 lab=n1}
C {lab_pin.sym} 20 1430 0 0 {name=l83 lab=o1}
C {lab_pin.sym} 20 1400 0 0 {name=l84 lab=vss}
T {2 fins: small stack nodes, so the rising edge is the same for every input} -20 1445 0 0 0.2 0.2 {}
C {nfet.sym} 600 1400 0 0 {name=no2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1370 0 0 {name=l85 lab=o1}
C {lab_pin.sym} 580 1400 0 0 {name=l86 lab=n2}
C {lab_pin.sym} 620 1430 0 0 {name=l87 lab=o2}
C {lab_pin.sym} 620 1400 0 0 {name=l88 lab=vss}
T {2 fins: small stack nodes, so the rising edge is the same for every input} 580 1445 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1400 0 0 {name=no3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1370 0 0 {name=l89 lab=o2}
C {lab_pin.sym} 1180 1400 0 0 {name=l90 lab=n3}
C {lab_pin.sym} 1220 1430 0 0 {name=l91 lab=o3}
C {lab_pin.sym} 1220 1400 0 0 {name=l92 lab=vss}
T {2 fins: small stack nodes, so the rising edge is the same for every input} 1180 1445 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1400 0 0 {name=no4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1370 0 0 {name=l93 lab=o3}
C {lab_pin.sym} 1780 1400 0 0 {name=l94 lab=n4}
C {lab_pin.sym} 1820 1430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1820 1400 0 0 {name=l96 lab=vss}
T {2 fins: small stack nodes, so the rising edge is the same for every input} 1780 1445 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 1600 0 0 0.4 0.4 {}
C {capa.sym} 0 1700 0 0 {name=cw0 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 1670 0 0 {name=l97 lab=n1}
C {lab_pin.sym} 0 1730 0 0 {name=l98 lab=vss}
C {capa.sym} 300 1700 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 300 1670 0 0 {name=l99 lab=m1}
C {lab_pin.sym} 300 1730 0 0 {name=l100 lab=vss}
C {capa.sym} 600 1700 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 1670 0 0 {name=l101 lab=n2}
C {lab_pin.sym} 600 1730 0 0 {name=l102 lab=vss}
C {capa.sym} 900 1700 0 0 {name=cw3 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 900 1670 0 0 {name=l103 lab=m2}
C {lab_pin.sym} 900 1730 0 0 {name=l104 lab=vss}
C {capa.sym} 1200 1700 0 0 {name=cw4 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 1670 0 0 {name=l105 lab=n3}
C {lab_pin.sym} 1200 1730 0 0 {name=l106 lab=vss}
C {capa.sym} 1500 1700 0 0 {name=cw5 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1500 1670 0 0 {name=l107 lab=m3}
C {lab_pin.sym} 1500 1730 0 0 {name=l108 lab=vss}
C {capa.sym} 1800 1700 0 0 {name=cw6 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 1670 0 0 {name=l109 lab=n4}
C {lab_pin.sym} 1800 1730 0 0 {name=l110 lab=vss}
C {capa.sym} 2100 1700 0 0 {name=cw7 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2100 1670 0 0 {name=l111 lab=m4}
C {lab_pin.sym} 2100 1730 0 0 {name=l112 lab=vss}
C {capa.sym} 2400 1700 0 0 {name=cw8 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2400 1670 0 0 {name=l113 lab=y}
C {lab_pin.sym} 2400 1730 0 0 {name=l114 lab=vss}
C {capa.sym} 2700 1700 0 0 {name=cw9 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2700 1670 0 0 {name=l115 lab=o1}
C {lab_pin.sym} 2700 1730 0 0 {name=l116 lab=vss}
C {capa.sym} 3000 1700 0 0 {name=cw10 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3000 1670 0 0 {name=l117 lab=o2}
C {lab_pin.sym} 3000 1730 0 0 {name=l118 lab=vss}
C {capa.sym} 3300 1700 0 0 {name=cw11 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3300 1670 0 0 {name=l119 lab=o3}
C {lab_pin.sym} 3300 1730 0 0 {name=l120 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p1 lab=p1}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=p2}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=p3}
C {ipin.sym} -400 -220 0 0 {name=p4 lab=p4}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=s1}
C {ipin.sym} -400 -180 0 0 {name=p6 lab=s2}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=s3}
C {ipin.sym} -400 -140 0 0 {name=p8 lab=s4}
C {opin.sym} -400 -120 0 0 {name=p9 lab=y}
C {iopin.sym} -400 -100 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p11 lab=vss}

v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTERS} -20 -100 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=pf model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=fdivb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=fdiv}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: clocks two flip-flops} -20 45 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=nf model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=fdivb}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=fdiv}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {2 fins: clocks two flip-flops} 580 45 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=pd0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=div0b}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=div0}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vdd}
T {1 fin: static control} 1180 45 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=nd0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=div0b}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=div0}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vss}
T {1 fin: static control} 1780 45 0 0 0.2 0.2 {}
C {pfet.sym} 2400 0 0 0 {name=pd1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 lab=div1b}
C {lab_pin.sym} 2380 0 0 0 {name=l18 lab=div1}
C {lab_pin.sym} 2420 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l20 lab=vdd}
T {1 fin: static control} 2380 45 0 0 0.2 0.2 {}
C {nfet.sym} 3000 0 0 0 {name=nd1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l21 lab=div1b}
C {lab_pin.sym} 2980 0 0 0 {name=l22 lab=div1}
C {lab_pin.sym} 3020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l24 lab=vss}
T {1 fin: static control} 2980 45 0 0 0.2 0.2 {}
T {SUM BIT 0} -20 200 0 0 0.4 0.4 {}
C {nfet.sym} 0 300 0 0 {name=ns0h model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=n0}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=div0}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=a0b}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {2 fins: sum bit 0} -20 345 0 0 0.2 0.2 {}
C {pfet.sym} 600 300 0 0 {name=ps0h model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=n0}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=div0b}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=a0b}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=vdd}
T {2 fins: sum bit 0} 580 345 0 0 0.2 0.2 {}
C {nfet.sym} 1200 300 0 0 {name=ns0l model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=n0}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=div0b}
C {lab_pin.sym} 1220 330 0 0 {name=l35 lab=a0}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=vss}
T {2 fins: sum bit 0} 1180 345 0 0 0.2 0.2 {}
C {pfet.sym} 1800 300 0 0 {name=ps0l model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 270 0 0 {name=l37 lab=n0}
C {lab_pin.sym} 1780 300 0 0 {name=l38 lab=div0}
C {lab_pin.sym} 1820 330 0 0 {name=l39 lab=a0}
C {lab_pin.sym} 1820 300 0 0 {name=l40 lab=vdd}
T {2 fins: sum bit 0} 1780 345 0 0 0.2 0.2 {}
T {BIT 1 INCREMENT} -20 500 0 0 0.4 0.4 {}
C {nfet.sym} 0 600 0 0 {name=nuh model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=u}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=a0}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=div1b}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vss}
T {2 fins: div1 xor a0} -20 645 0 0 0.2 0.2 {}
C {pfet.sym} 600 600 0 0 {name=puh model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=u}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=a0b}
C {lab_pin.sym} 620 630 0 0 {name=l47 lab=div1b}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=vdd}
T {2 fins: div1 xor a0} 580 645 0 0 0.2 0.2 {}
C {nfet.sym} 1200 600 0 0 {name=nul model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 0 {name=l49 lab=u}
C {lab_pin.sym} 1180 600 0 0 {name=l50 lab=a0b}
C {lab_pin.sym} 1220 630 0 0 {name=l51 lab=div1}
C {lab_pin.sym} 1220 600 0 0 {name=l52 lab=vss}
T {2 fins: div1 xor a0} 1180 645 0 0 0.2 0.2 {}
C {pfet.sym} 1800 600 0 0 {name=pul model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 570 0 0 {name=l53 lab=u}
C {lab_pin.sym} 1780 600 0 0 {name=l54 lab=a0}
C {lab_pin.sym} 1820 630 0 0 {name=l55 lab=div1}
C {lab_pin.sym} 1820 600 0 0 {name=l56 lab=vdd}
T {2 fins: div1 xor a0} 1780 645 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=nth model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l57 lab=t}
C {lab_pin.sym} -20 800 0 0 {name=l58 lab=div0}
C {lab_pin.sym} 20 830 0 0 {name=l59 lab=u}
C {lab_pin.sym} 20 800 0 0 {name=l60 lab=vss}
T {2 fins: bit 1 increment} -20 845 0 0 0.2 0.2 {}
C {pfet.sym} 600 800 0 0 {name=pth model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 770 0 0 {name=l61 lab=t}
C {lab_pin.sym} 580 800 0 0 {name=l62 lab=div0b}
C {lab_pin.sym} 620 830 0 0 {name=l63 lab=u}
C {lab_pin.sym} 620 800 0 0 {name=l64 lab=vdd}
T {2 fins: bit 1 increment} 580 845 0 0 0.2 0.2 {}
C {nfet.sym} 1200 800 0 0 {name=ntl model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 770 0 0 {name=l65 lab=t}
C {lab_pin.sym} 1180 800 0 0 {name=l66 lab=div0b}
C {lab_pin.sym} 1220 830 0 0 {name=l67 lab=div1}
C {lab_pin.sym} 1220 800 0 0 {name=l68 lab=vss}
T {2 fins: bit 1 increment} 1180 845 0 0 0.2 0.2 {}
C {pfet.sym} 1800 800 0 0 {name=ptl model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 770 0 0 {name=l69 lab=t}
C {lab_pin.sym} 1780 800 0 0 {name=l70 lab=div0}
C {lab_pin.sym} 1820 830 0 0 {name=l71 lab=div1}
C {lab_pin.sym} 1820 800 0 0 {name=l72 lab=vdd}
T {2 fins: bit 1 increment} 1780 845 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=pt model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l73 lab=tb}
C {lab_pin.sym} -20 1000 0 0 {name=l74 lab=t}
C {lab_pin.sym} 20 1030 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l76 lab=vdd}
T {1 fin: reference-rate select} -20 1045 0 0 0.2 0.2 {}
C {nfet.sym} 600 1000 0 0 {name=nt model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 970 0 0 {name=l77 lab=tb}
C {lab_pin.sym} 580 1000 0 0 {name=l78 lab=t}
C {lab_pin.sym} 620 1030 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l80 lab=vss}
T {1 fin: reference-rate select} 580 1045 0 0 0.2 0.2 {}
T {SUM BIT 1} -20 1200 0 0 0.4 0.4 {}
C {nfet.sym} 0 1300 0 0 {name=ns1h model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1270 0 0 {name=l81 lab=n1}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=t}
C {lab_pin.sym} 20 1330 0 0 {name=l83 lab=a1b}
C {lab_pin.sym} 20 1300 0 0 {name=l84 lab=vss}
T {2 fins: sum bit 1} -20 1345 0 0 0.2 0.2 {}
C {pfet.sym} 600 1300 0 0 {name=ps1h model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1270 0 0 {name=l85 lab=n1}
C {lab_pin.sym} 580 1300 0 0 {name=l86 lab=tb}
C {lab_pin.sym} 620 1330 0 0 {name=l87 lab=a1b}
C {lab_pin.sym} 620 1300 0 0 {name=l88 lab=vdd}
T {2 fins: sum bit 1} 580 1345 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1300 0 0 {name=ns1l model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1270 0 0 {name=l89 lab=n1}
C {lab_pin.sym} 1180 1300 0 0 {name=l90 lab=tb}
C {lab_pin.sym} 1220 1330 0 0 {name=l91 lab=a1}
C {lab_pin.sym} 1220 1300 0 0 {name=l92 lab=vss}
T {2 fins: sum bit 1} 1180 1345 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1300 0 0 {name=ps1l model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1270 0 0 {name=l93 lab=n1}
C {lab_pin.sym} 1780 1300 0 0 {name=l94 lab=t}
C {lab_pin.sym} 1820 1330 0 0 {name=l95 lab=a1}
C {lab_pin.sym} 1820 1300 0 0 {name=l96 lab=vdd}
T {2 fins: sum bit 1} 1780 1345 0 0 0.2 0.2 {}
T {GRAY DECODE} -20 1500 0 0 0.4 0.4 {}
C {nfet.sym} 0 1600 0 0 {name=nch model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 0 {name=l97 lab=c1}
C {lab_pin.sym} -20 1600 0 0 {name=l98 lab=a0}
C {lab_pin.sym} 20 1630 0 0 {name=l99 lab=a1b}
C {lab_pin.sym} 20 1600 0 0 {name=l100 lab=vss}
T {2 fins: a1 xor a0} -20 1645 0 0 0.2 0.2 {}
C {pfet.sym} 600 1600 0 0 {name=pch model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1570 0 0 {name=l101 lab=c1}
C {lab_pin.sym} 580 1600 0 0 {name=l102 lab=a0b}
C {lab_pin.sym} 620 1630 0 0 {name=l103 lab=a1b}
C {lab_pin.sym} 620 1600 0 0 {name=l104 lab=vdd}
T {2 fins: a1 xor a0} 580 1645 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1600 0 0 {name=ncl model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1570 0 0 {name=l105 lab=c1}
C {lab_pin.sym} 1180 1600 0 0 {name=l106 lab=a0b}
C {lab_pin.sym} 1220 1630 0 0 {name=l107 lab=a1}
C {lab_pin.sym} 1220 1600 0 0 {name=l108 lab=vss}
T {2 fins: a1 xor a0} 1180 1645 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1600 0 0 {name=pcl model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1570 0 0 {name=l109 lab=c1}
C {lab_pin.sym} 1780 1600 0 0 {name=l110 lab=a0}
C {lab_pin.sym} 1820 1630 0 0 {name=l111 lab=a1}
C {lab_pin.sym} 1820 1600 0 0 {name=l112 lab=vdd}
T {2 fins: a1 xor a0} 1780 1645 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1600 0 0 {name=pc model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 1570 0 0 {name=l113 lab=c1b}
C {lab_pin.sym} 2380 1600 0 0 {name=l114 lab=c1}
C {lab_pin.sym} 2420 1630 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2420 1600 0 0 {name=l116 lab=vdd}
T {2 fins: drives four blocking gates} 2380 1645 0 0 0.2 0.2 {}
C {nfet.sym} 3000 1600 0 0 {name=nc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3020 1570 0 0 {name=l117 lab=c1b}
C {lab_pin.sym} 2980 1600 0 0 {name=l118 lab=c1}
C {lab_pin.sym} 3020 1630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 3020 1600 0 0 {name=l120 lab=vss}
T {2 fins: drives four blocking gates} 2980 1645 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 1800 0 0 0.4 0.4 {}
C {capa.sym} 0 1900 0 0 {name=cw0 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 1870 0 0 {name=l121 lab=fdivb}
C {lab_pin.sym} 0 1930 0 0 {name=l122 lab=vss}
C {capa.sym} 300 1900 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 300 1870 0 0 {name=l123 lab=div0b}
C {lab_pin.sym} 300 1930 0 0 {name=l124 lab=vss}
C {capa.sym} 600 1900 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 1870 0 0 {name=l125 lab=div1b}
C {lab_pin.sym} 600 1930 0 0 {name=l126 lab=vss}
C {capa.sym} 900 1900 0 0 {name=cw3 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 900 1870 0 0 {name=l127 lab=n0}
C {lab_pin.sym} 900 1930 0 0 {name=l128 lab=vss}
C {capa.sym} 1200 1900 0 0 {name=cw4 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 1870 0 0 {name=l129 lab=u}
C {lab_pin.sym} 1200 1930 0 0 {name=l130 lab=vss}
C {capa.sym} 1500 1900 0 0 {name=cw5 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1500 1870 0 0 {name=l131 lab=t}
C {lab_pin.sym} 1500 1930 0 0 {name=l132 lab=vss}
C {capa.sym} 1800 1900 0 0 {name=cw6 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 1870 0 0 {name=l133 lab=tb}
C {lab_pin.sym} 1800 1930 0 0 {name=l134 lab=vss}
C {capa.sym} 2100 1900 0 0 {name=cw7 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2100 1870 0 0 {name=l135 lab=n1}
C {lab_pin.sym} 2100 1930 0 0 {name=l136 lab=vss}
C {capa.sym} 2400 1900 0 0 {name=cw8 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2400 1870 0 0 {name=l137 lab=c1}
C {lab_pin.sym} 2400 1930 0 0 {name=l138 lab=vss}
C {capa.sym} 2700 1900 0 0 {name=cw9 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2700 1870 0 0 {name=l139 lab=c1b}
C {lab_pin.sym} 2700 1930 0 0 {name=l140 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p1 lab=fdiv}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=div1}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=div0}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=a1}
C {ipin.sym} -400 -260 0 0 {name=p5 lab=a1b}
C {ipin.sym} -400 -240 0 0 {name=p6 lab=a0}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=a0b}
C {opin.sym} -400 -200 0 0 {name=p8 lab=fdivb}
C {opin.sym} -400 -180 0 0 {name=p9 lab=n1}
C {opin.sym} -400 -160 0 0 {name=p10 lab=n0}
C {opin.sym} -400 -140 0 0 {name=p11 lab=c1}
C {opin.sym} -400 -120 0 0 {name=p12 lab=c1b}
C {iopin.sym} -400 -100 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p14 lab=vss}

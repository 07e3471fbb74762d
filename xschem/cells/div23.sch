v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK INVERTER} -20 -100 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=pc model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ckb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: drives 8 clock gates} -20 45 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=nc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {2 fins: drives 8 clock gates} 580 45 0 0 0.2 0.2 {}
T {SWALLOW GATE} -20 200 0 0 0.4 0.4 {}
C {pfet.sym} 0 300 0 0 {name=pa1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=modout}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=ax}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vdd}
T {1 fin: swallow gate} -20 345 0 0 0.2 0.2 {}
C {pfet.sym} 600 300 0 0 {name=pa2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 270 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l14 lab=p}
C {lab_pin.sym} 620 330 0 0 {name=l15 lab=ax}
C {lab_pin.sym} 620 300 0 0 {name=l16 lab=vdd}
T {1 fin: swallow gate} 580 345 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=pa3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 270 0 0 {name=l17 lab=ax}
C {lab_pin.sym} 1180 300 0 0 {name=l18 lab=out}
C {lab_pin.sym} 1220 330 0 0 {name=l19 lab=dq}
C {lab_pin.sym} 1220 300 0 0 {name=l20 lab=vdd}
T {1 fin: swallow gate} 1180 345 0 0 0.2 0.2 {}
C {nfet.sym} 1800 300 0 0 {name=na1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 270 0 0 {name=l21 lab=dq}
C {lab_pin.sym} 1780 300 0 0 {name=l22 lab=modout}
C {lab_pin.sym} 1820 330 0 0 {name=l23 lab=ay}
C {lab_pin.sym} 1820 300 0 0 {name=l24 lab=vss}
T {1 fin: swallow gate} 1780 345 0 0 0.2 0.2 {}
C {nfet.sym} 2400 300 0 0 {name=na2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 270 0 0 {name=l25 lab=ay}
C {lab_pin.sym} 2380 300 0 0 {name=l26 lab=p}
C {lab_pin.sym} 2420 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l28 lab=vss}
T {1 fin: swallow gate} 2380 345 0 0 0.2 0.2 {}
C {nfet.sym} 3000 300 0 0 {name=na3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 270 0 0 {name=l29 lab=dq}
C {lab_pin.sym} 2980 300 0 0 {name=l30 lab=out}
C {lab_pin.sym} 3020 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 3020 300 0 0 {name=l32 lab=vss}
T {1 fin: swallow gate} 2980 345 0 0 0.2 0.2 {}
T {MODULUS GATE} -20 500 0 0 0.4 0.4 {}
C {pfet.sym} 0 600 0 0 {name=pb1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=out}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=dm}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vdd}
T {1 fin: modulus gate} -20 645 0 0 0.2 0.2 {}
C {pfet.sym} 600 600 0 0 {name=pb2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 570 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l38 lab=modin}
C {lab_pin.sym} 620 630 0 0 {name=l39 lab=dm}
C {lab_pin.sym} 620 600 0 0 {name=l40 lab=vdd}
T {1 fin: modulus gate} 580 645 0 0 0.2 0.2 {}
C {nfet.sym} 1200 600 0 0 {name=nb1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 570 0 0 {name=l41 lab=dm}
C {lab_pin.sym} 1180 600 0 0 {name=l42 lab=out}
C {lab_pin.sym} 1220 630 0 0 {name=l43 lab=bx}
C {lab_pin.sym} 1220 600 0 0 {name=l44 lab=vss}
T {1 fin: modulus gate} 1180 645 0 0 0.2 0.2 {}
C {nfet.sym} 1800 600 0 0 {name=nb2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 570 0 0 {name=l45 lab=bx}
C {lab_pin.sym} 1780 600 0 0 {name=l46 lab=modin}
C {lab_pin.sym} 1820 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l48 lab=vss}
T {1 fin: modulus gate} 1780 645 0 0 0.2 0.2 {}
T {MODULUS OUTPUT} -20 800 0 0 0.4 0.4 {}
C {pfet.sym} 0 900 0 0 {name=po model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=modb}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=modout}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vdd}
T {1 fin: two gates and the next cell} -20 945 0 0 0.2 0.2 {}
C {nfet.sym} 600 900 0 0 {name=no model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 870 0 0 {name=l53 lab=modout}
C {lab_pin.sym} 580 900 0 0 {name=l54 lab=modb}
C {lab_pin.sym} 620 930 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l56 lab=vss}
T {1 fin: two gates and the next cell} 580 945 0 0 0.2 0.2 {}
T {OUTPUT FLIP-FLOP} -20 1100 0 0 0.4 0.4 {}
C {nfet.sym} 0 1200 0 0 {name=nq1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l57 lab=dq}
C {lab_pin.sym} -20 1200 0 0 {name=l58 lab=ckb}
C {lab_pin.sym} 20 1230 0 0 {name=l59 lab=qa}
C {lab_pin.sym} 20 1200 0 0 {name=l60 lab=vss}
T {1 fin: input gate} -20 1245 0 0 0.2 0.2 {}
C {pfet.sym} 600 1200 0 0 {name=pq1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1170 0 0 {name=l61 lab=dq}
C {lab_pin.sym} 580 1200 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 620 1230 0 0 {name=l63 lab=qa}
C {lab_pin.sym} 620 1200 0 0 {name=l64 lab=vdd}
T {1 fin: input gate} 580 1245 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1200 0 0 {name=pq2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l66 lab=qa}
C {lab_pin.sym} 1220 1230 0 0 {name=l67 lab=qb}
C {lab_pin.sym} 1220 1200 0 0 {name=l68 lab=vdd}
T {1 fin: master} 1180 1245 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1200 0 0 {name=nq2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 1170 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 1780 1200 0 0 {name=l70 lab=qa}
C {lab_pin.sym} 1820 1230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l72 lab=vss}
T {1 fin: master} 1780 1245 0 0 0.2 0.2 {}
C {pfet.sym} 0 1400 0 0 {name=pq3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 20 1430 0 0 {name=l75 lab=qp1}
C {lab_pin.sym} 20 1400 0 0 {name=l76 lab=vdd}
T {1 fin: master keeper} -20 1445 0 0 0.2 0.2 {}
C {pfet.sym} 600 1400 0 0 {name=pq4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1370 0 0 {name=l77 lab=qp1}
C {lab_pin.sym} 580 1400 0 0 {name=l78 lab=ckb}
C {lab_pin.sym} 620 1430 0 0 {name=l79 lab=qa}
C {lab_pin.sym} 620 1400 0 0 {name=l80 lab=vdd}
T {1 fin: master keeper} 580 1445 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1400 0 0 {name=nq4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1370 0 0 {name=l81 lab=qa}
C {lab_pin.sym} 1180 1400 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 1220 1430 0 0 {name=l83 lab=qn1}
C {lab_pin.sym} 1220 1400 0 0 {name=l84 lab=vss}
T {1 fin: master keeper} 1180 1445 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1400 0 0 {name=nq3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 1370 0 0 {name=l85 lab=qn1}
C {lab_pin.sym} 1780 1400 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 1820 1430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1820 1400 0 0 {name=l88 lab=vss}
T {1 fin: master keeper} 1780 1445 0 0 0.2 0.2 {}
C {nfet.sym} 0 1600 0 0 {name=nq5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1570 0 0 {name=l89 lab=qb}
C {lab_pin.sym} -20 1600 0 0 {name=l90 lab=ck}
C {lab_pin.sym} 20 1630 0 0 {name=l91 lab=qc}
C {lab_pin.sym} 20 1600 0 0 {name=l92 lab=vss}
T {1 fin: slave gate} -20 1645 0 0 0.2 0.2 {}
C {pfet.sym} 600 1600 0 0 {name=pq5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1570 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 580 1600 0 0 {name=l94 lab=ckb}
C {lab_pin.sym} 620 1630 0 0 {name=l95 lab=qc}
C {lab_pin.sym} 620 1600 0 0 {name=l96 lab=vdd}
T {1 fin: slave gate} 580 1645 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1600 0 0 {name=pq6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1180 1600 0 0 {name=l98 lab=qc}
C {lab_pin.sym} 1220 1630 0 0 {name=l99 lab=out}
C {lab_pin.sym} 1220 1600 0 0 {name=l100 lab=vdd}
T {2 fins: out clocks the next cell} 1180 1645 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1600 0 0 {name=nq6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1570 0 0 {name=l101 lab=out}
C {lab_pin.sym} 1780 1600 0 0 {name=l102 lab=qc}
C {lab_pin.sym} 1820 1630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l104 lab=vss}
T {2 fins: out clocks the next cell} 1780 1645 0 0 0.2 0.2 {}
C {pfet.sym} 0 1800 0 0 {name=pq7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l106 lab=out}
C {lab_pin.sym} 20 1830 0 0 {name=l107 lab=qp2}
C {lab_pin.sym} 20 1800 0 0 {name=l108 lab=vdd}
T {1 fin: slave keeper} -20 1845 0 0 0.2 0.2 {}
C {pfet.sym} 600 1800 0 0 {name=pq8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1770 0 0 {name=l109 lab=qp2}
C {lab_pin.sym} 580 1800 0 0 {name=l110 lab=ck}
C {lab_pin.sym} 620 1830 0 0 {name=l111 lab=qc}
C {lab_pin.sym} 620 1800 0 0 {name=l112 lab=vdd}
T {1 fin: slave keeper} 580 1845 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1800 0 0 {name=nq8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1770 0 0 {name=l113 lab=qc}
C {lab_pin.sym} 1180 1800 0 0 {name=l114 lab=ckb}
C {lab_pin.sym} 1220 1830 0 0 {name=l115 lab=qn2}
C {lab_pin.sym} 1220 1800 0 0 {name=l116 lab=vss}
T {1 fin: slave keeper} 1180 1845 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1800 0 0 {name=nq7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 1770 0 0 {name=l117 lab=qn2}
C {lab_pin.sym} 1780 1800 0 0 {name=l118 lab=out}
C {lab_pin.sym} 1820 1830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1820 1800 0 0 {name=l120 lab=vss}
T {1 fin: slave keeper} 1780 1845 0 0 0.2 0.2 {}
T {MODULUS FLIP-FLOP} -20 2000 0 0 0.4 0.4 {}
C {nfet.sym} 0 2100 0 0 {name=nm1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2070 0 0 {name=l121 lab=dm}
C {lab_pin.sym} -20 2100 0 0 {name=l122 lab=ckb}
C {lab_pin.sym} 20 2130 0 0 {name=l123 lab=ma}
C {lab_pin.sym} 20 2100 0 0 {name=l124 lab=vss}
T {1 fin: input gate} -20 2145 0 0 0.2 0.2 {}
C {pfet.sym} 600 2100 0 0 {name=pm1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 2070 0 0 {name=l125 lab=dm}
C {lab_pin.sym} 580 2100 0 0 {name=l126 lab=ck}
C {lab_pin.sym} 620 2130 0 0 {name=l127 lab=ma}
C {lab_pin.sym} 620 2100 0 0 {name=l128 lab=vdd}
T {1 fin: input gate} 580 2145 0 0 0.2 0.2 {}
C {pfet.sym} 1200 2100 0 0 {name=pm2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 2070 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1180 2100 0 0 {name=l130 lab=ma}
C {lab_pin.sym} 1220 2130 0 0 {name=l131 lab=mb}
C {lab_pin.sym} 1220 2100 0 0 {name=l132 lab=vdd}
T {1 fin: master} 1180 2145 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2100 0 0 {name=nm2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 2070 0 0 {name=l133 lab=mb}
C {lab_pin.sym} 1780 2100 0 0 {name=l134 lab=ma}
C {lab_pin.sym} 1820 2130 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1820 2100 0 0 {name=l136 lab=vss}
T {1 fin: master} 1780 2145 0 0 0.2 0.2 {}
C {pfet.sym} 0 2300 0 0 {name=pm3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2270 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} -20 2300 0 0 {name=l138 lab=mb}
C {lab_pin.sym} 20 2330 0 0 {name=l139 lab=mp1}
C {lab_pin.sym} 20 2300 0 0 {name=l140 lab=vdd}
T {1 fin: master keeper} -20 2345 0 0 0.2 0.2 {}
C {pfet.sym} 600 2300 0 0 {name=pm4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 2270 0 0 {name=l141 lab=mp1}
C {lab_pin.sym} 580 2300 0 0 {name=l142 lab=ckb}
C {lab_pin.sym} 620 2330 0 0 {name=l143 lab=ma}
C {lab_pin.sym} 620 2300 0 0 {name=l144 lab=vdd}
T {1 fin: master keeper} 580 2345 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2300 0 0 {name=nm4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 2270 0 0 {name=l145 lab=ma}
C {lab_pin.sym} 1180 2300 0 0 {name=l146 lab=ck}
C {lab_pin.sym} 1220 2330 0 0 {name=l147 lab=mn1}
C {lab_pin.sym} 1220 2300 0 0 {name=l148 lab=vss}
T {1 fin: master keeper} 1180 2345 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2300 0 0 {name=nm3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 2270 0 0 {name=l149 lab=mn1}
C {lab_pin.sym} 1780 2300 0 0 {name=l150 lab=mb}
C {lab_pin.sym} 1820 2330 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1820 2300 0 0 {name=l152 lab=vss}
T {1 fin: master keeper} 1780 2345 0 0 0.2 0.2 {}
C {nfet.sym} 0 2500 0 0 {name=nm5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2470 0 0 {name=l153 lab=mb}
C {lab_pin.sym} -20 2500 0 0 {name=l154 lab=ck}
C {lab_pin.sym} 20 2530 0 0 {name=l155 lab=mc}
C {lab_pin.sym} 20 2500 0 0 {name=l156 lab=vss}
T {1 fin: slave gate} -20 2545 0 0 0.2 0.2 {}
C {pfet.sym} 600 2500 0 0 {name=pm5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 2470 0 0 {name=l157 lab=mb}
C {lab_pin.sym} 580 2500 0 0 {name=l158 lab=ckb}
C {lab_pin.sym} 620 2530 0 0 {name=l159 lab=mc}
C {lab_pin.sym} 620 2500 0 0 {name=l160 lab=vdd}
T {1 fin: slave gate} 580 2545 0 0 0.2 0.2 {}
C {pfet.sym} 1200 2500 0 0 {name=pm6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 2470 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1180 2500 0 0 {name=l162 lab=mc}
C {lab_pin.sym} 1220 2530 0 0 {name=l163 lab=modb}
C {lab_pin.sym} 1220 2500 0 0 {name=l164 lab=vdd}
T {1 fin: modout buffer only} 1180 2545 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2500 0 0 {name=nm6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 2470 0 0 {name=l165 lab=modb}
C {lab_pin.sym} 1780 2500 0 0 {name=l166 lab=mc}
C {lab_pin.sym} 1820 2530 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1820 2500 0 0 {name=l168 lab=vss}
T {1 fin: modout buffer only} 1780 2545 0 0 0.2 0.2 {}
C {pfet.sym} 0 2700 0 0 {name=pm7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2670 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=l170 lab=modb}
C {lab_pin.sym} 20 2730 0 0 {name=l171 lab=mp2}
C {lab_pin.sym} 20 2700 0 0 {name=l172 lab=vdd}
T {1 fin: slave keeper} -20 2745 0 0 0.2 0.2 {}
C {pfet.sym} 600 2700 0 0 {name=pm8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 2670 0 0 {name=l173 lab=mp2}
C {lab_pin.sym} 580 2700 0 0 {name=l174 lab=ck}
C {lab_pin.sym} 620 2730 0 0 {name=l175 lab=mc}
C {lab_pin.sym} 620 2700 0 0 {name=l176 lab=vdd}
T {1 fin: slave keeper} 580 2745 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2700 0 0 {name=nm8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 2670 0 0 {name=l177 lab=mc}
C {lab_pin.sym} 1180 2700 0 0 {name=l178 lab=ckb}
C {lab_pin.sym} 1220 2730 0 0 {name=l179 lab=mn2}
C {lab_pin.sym} 1220 2700 0 0 {name=l180 lab=vss}
T {1 fin: slave keeper} 1180 2745 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2700 0 0 {name=nm7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 2670 0 0 {name=l181 lab=mn2}
C {lab_pin.sym} 1780 2700 0 0 {name=l182 lab=modb}
C {lab_pin.sym} 1820 2730 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1820 2700 0 0 {name=l184 lab=vss}
T {1 fin: slave keeper} 1780 2745 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 2900 0 0 0.4 0.4 {}
C {capa.sym} 0 3000 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l185 lab=ckb}
C {lab_pin.sym} 0 3030 0 0 {name=l186 lab=vss}
C {capa.sym} 300 3000 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 300 2970 0 0 {name=l187 lab=ax}
C {lab_pin.sym} 300 3030 0 0 {name=l188 lab=vss}
C {capa.sym} 600 3000 0 0 {name=cw3 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 2970 0 0 {name=l189 lab=dq}
C {lab_pin.sym} 600 3030 0 0 {name=l190 lab=vss}
C {capa.sym} 900 3000 0 0 {name=cw4 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 900 2970 0 0 {name=l191 lab=ay}
C {lab_pin.sym} 900 3030 0 0 {name=l192 lab=vss}
C {capa.sym} 1200 3000 0 0 {name=cw5 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 2970 0 0 {name=l193 lab=dm}
C {lab_pin.sym} 1200 3030 0 0 {name=l194 lab=vss}
C {capa.sym} 1500 3000 0 0 {name=cw6 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1500 2970 0 0 {name=l195 lab=bx}
C {lab_pin.sym} 1500 3030 0 0 {name=l196 lab=vss}
C {capa.sym} 1800 3000 0 0 {name=cw7 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 2970 0 0 {name=l197 lab=modout}
C {lab_pin.sym} 1800 3030 0 0 {name=l198 lab=vss}
C {capa.sym} 2100 3000 0 0 {name=cw8 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2100 2970 0 0 {name=l199 lab=qa}
C {lab_pin.sym} 2100 3030 0 0 {name=l200 lab=vss}
C {capa.sym} 0 3200 0 0 {name=cw9 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 3170 0 0 {name=l201 lab=qb}
C {lab_pin.sym} 0 3230 0 0 {name=l202 lab=vss}
C {capa.sym} 300 3200 0 0 {name=cw10 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 300 3170 0 0 {name=l203 lab=qp1}
C {lab_pin.sym} 300 3230 0 0 {name=l204 lab=vss}
C {capa.sym} 600 3200 0 0 {name=cw11 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 3170 0 0 {name=l205 lab=qn1}
C {lab_pin.sym} 600 3230 0 0 {name=l206 lab=vss}
C {capa.sym} 900 3200 0 0 {name=cw12 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 900 3170 0 0 {name=l207 lab=qc}
C {lab_pin.sym} 900 3230 0 0 {name=l208 lab=vss}
C {capa.sym} 1200 3200 0 0 {name=cw13 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 3170 0 0 {name=l209 lab=out}
C {lab_pin.sym} 1200 3230 0 0 {name=l210 lab=vss}
C {capa.sym} 1500 3200 0 0 {name=cw14 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1500 3170 0 0 {name=l211 lab=qp2}
C {lab_pin.sym} 1500 3230 0 0 {name=l212 lab=vss}
C {capa.sym} 1800 3200 0 0 {name=cw15 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 3170 0 0 {name=l213 lab=qn2}
C {lab_pin.sym} 1800 3230 0 0 {name=l214 lab=vss}
C {capa.sym} 2100 3200 0 0 {name=cw16 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2100 3170 0 0 {name=l215 lab=ma}
C {lab_pin.sym} 2100 3230 0 0 {name=l216 lab=vss}
C {capa.sym} 0 3400 0 0 {name=cw17 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 3370 0 0 {name=l217 lab=mb}
C {lab_pin.sym} 0 3430 0 0 {name=l218 lab=vss}
C {capa.sym} 300 3400 0 0 {name=cw18 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 300 3370 0 0 {name=l219 lab=mp1}
C {lab_pin.sym} 300 3430 0 0 {name=l220 lab=vss}
C {capa.sym} 600 3400 0 0 {name=cw19 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 3370 0 0 {name=l221 lab=mn1}
C {lab_pin.sym} 600 3430 0 0 {name=l222 lab=vss}
C {capa.sym} 900 3400 0 0 {name=cw20 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 900 3370 0 0 {name=l223 lab=mc}
C {lab_pin.sym} 900 3430 0 0 {name=l224 lab=vss}
C {capa.sym} 1200 3400 0 0 {name=cw21 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 3370 0 0 {name=l225 lab=modb}
C {lab_pin.sym} 1200 3430 0 0 {name=l226 lab=vss}
C {capa.sym} 1500 3400 0 0 {name=cw22 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1500 3370 0 0 {name=l227 lab=mp2}
C {lab_pin.sym} 1500 3430 0 0 {name=l228 lab=vss}
C {capa.sym} 1800 3400 0 0 {name=cw23 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 3370 0 0 {name=l229 lab=mn2}
C {lab_pin.sym} 1800 3430 0 0 {name=l230 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=p}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=modin}
C {opin.sym} -400 -140 0 0 {name=p4 lab=out}
C {opin.sym} -400 -120 0 0 {name=p5 lab=modout}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vss}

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
C {pfet.sym} 0 200 0 0 {name=mpt model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=tapb}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=tap}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
T {3 fins: late clock, the only load of the latches below on tap} -20 245 0 0 0.2 0.2 {}
C {nfet.sym} 600 200 0 0 {name=mnt model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=tapb}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=tap}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
T {3 fins: late clock, drives 15 fins} 580 245 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=mpd model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=tapd}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=tapb}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vdd}
T {3 fins: later true clock, drives 9 fins} -20 445 0 0 0.2 0.2 {}
C {nfet.sym} 600 400 0 0 {name=mnd model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 370 0 0 {name=l29 lab=tapd}
C {lab_pin.sym} 580 400 0 0 {name=l30 lab=tapb}
C {lab_pin.sym} 620 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l32 lab=vss}
T {3 fins: later true clock, drives 9 fins} 580 445 0 0 0.2 0.2 {}
T {GATE SAMPLING LATCH} -20 600 0 0 0.4 0.4 {}
C {pfet.sym} 0 700 0 0 {name=mps1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 670 0 0 {name=l33 lab=sa}
C {lab_pin.sym} -20 700 0 0 {name=l34 lab=gate}
C {lab_pin.sym} 20 730 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l36 lab=vdd}
T {1 fin: gate input, light load on the logic} -20 745 0 0 0.2 0.2 {}
C {pfet.sym} 600 700 0 0 {name=mps2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 670 0 0 {name=l37 lab=sb}
C {lab_pin.sym} 580 700 0 0 {name=l38 lab=tapd}
C {lab_pin.sym} 620 730 0 0 {name=l39 lab=sa}
C {lab_pin.sym} 620 700 0 0 {name=l40 lab=vdd}
T {1 fin: clocked, open while tap low} 580 745 0 0 0.2 0.2 {}
C {nfet.sym} 1200 700 0 0 {name=mns2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 670 0 0 {name=l41 lab=sb}
C {lab_pin.sym} 1180 700 0 0 {name=l42 lab=tapb}
C {lab_pin.sym} 1220 730 0 0 {name=l43 lab=sc}
C {lab_pin.sym} 1220 700 0 0 {name=l44 lab=vss}
T {1 fin: clocked, open while tap low} 1180 745 0 0 0.2 0.2 {}
C {nfet.sym} 1800 700 0 0 {name=mns1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 670 0 0 {name=l45 lab=sc}
C {lab_pin.sym} 1780 700 0 0 {name=l46 lab=gate}
C {lab_pin.sym} 1820 730 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 700 0 0 {name=l48 lab=vss}
T {1 fin: gate input} 1780 745 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=mpsq model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=sq}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=sb}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vdd}
T {4 fins: with the keeper, resolves a marginal sample in a few ps} -20 945 0 0 0.2 0.2 {}
C {nfet.sym} 600 900 0 0 {name=mnsq model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 870 0 0 {name=l53 lab=sq}
C {lab_pin.sym} 580 900 0 0 {name=l54 lab=sb}
C {lab_pin.sym} 620 930 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l56 lab=vss}
T {4 fins: with the keeper, resolves a marginal sample in a few ps} 580 945 0 0 0.2 0.2 {}
C {pfet.sym} 0 1100 0 0 {name=mpsk1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1070 0 0 {name=l57 lab=ska}
C {lab_pin.sym} -20 1100 0 0 {name=l58 lab=sq}
C {lab_pin.sym} 20 1130 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l60 lab=vdd}
T {4 fins: keeper, sized with sq's inverter} -20 1145 0 0 0.2 0.2 {}
C {pfet.sym} 600 1100 0 0 {name=mpsk2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 1070 0 0 {name=l61 lab=sb}
C {lab_pin.sym} 580 1100 0 0 {name=l62 lab=tapb}
C {lab_pin.sym} 620 1130 0 0 {name=l63 lab=ska}
C {lab_pin.sym} 620 1100 0 0 {name=l64 lab=vdd}
T {4 fins: keeper, holds while tap high} 580 1145 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1100 0 0 {name=mnsk2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 1070 0 0 {name=l65 lab=sb}
C {lab_pin.sym} 1180 1100 0 0 {name=l66 lab=tapd}
C {lab_pin.sym} 1220 1130 0 0 {name=l67 lab=skc}
C {lab_pin.sym} 1220 1100 0 0 {name=l68 lab=vss}
T {4 fins: keeper, holds while tap high} 1180 1145 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1100 0 0 {name=mnsk1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 1070 0 0 {name=l69 lab=skc}
C {lab_pin.sym} 1780 1100 0 0 {name=l70 lab=sq}
C {lab_pin.sym} 1820 1130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 1100 0 0 {name=l72 lab=vss}
T {4 fins: keeper, sized with sq's inverter} 1780 1145 0 0 0.2 0.2 {}
T {GATE RETIMING LATCH} -20 1300 0 0 0.4 0.4 {}
C {pfet.sym} 0 1400 0 0 {name=mpr1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 0 {name=l73 lab=ra}
C {lab_pin.sym} -20 1400 0 0 {name=l74 lab=sq}
C {lab_pin.sym} 20 1430 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l76 lab=vdd}
T {2 fins: sampled gate, passed well before tap falls} -20 1445 0 0 0.2 0.2 {}
C {pfet.sym} 600 1400 0 0 {name=mpr2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1370 0 0 {name=l77 lab=rb}
C {lab_pin.sym} 580 1400 0 0 {name=l78 lab=tapb}
C {lab_pin.sym} 620 1430 0 0 {name=l79 lab=ra}
C {lab_pin.sym} 620 1400 0 0 {name=l80 lab=vdd}
T {2 fins: clocked on tapb, so it opens after the gate latch closes} 580 1445 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1400 0 0 {name=mnr2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1370 0 0 {name=l81 lab=rb}
C {lab_pin.sym} 1180 1400 0 0 {name=l82 lab=tapd}
C {lab_pin.sym} 1220 1430 0 0 {name=l83 lab=rc}
C {lab_pin.sym} 1220 1400 0 0 {name=l84 lab=vss}
T {2 fins: clocked on tapd, open while tap high} 1180 1445 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1400 0 0 {name=mnr1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1370 0 0 {name=l85 lab=rc}
C {lab_pin.sym} 1780 1400 0 0 {name=l86 lab=sq}
C {lab_pin.sym} 1820 1430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1820 1400 0 0 {name=l88 lab=vss}
T {2 fins: sampled gate} 1780 1445 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=mprq model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1570 0 0 {name=l89 lab=rq}
C {lab_pin.sym} -20 1600 0 0 {name=l90 lab=rb}
C {lab_pin.sym} 20 1630 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l92 lab=vdd}
T {4 fins: drives the gate latch input and keeper} -20 1645 0 0 0.2 0.2 {}
C {nfet.sym} 600 1600 0 0 {name=mnrq model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 1570 0 0 {name=l93 lab=rq}
C {lab_pin.sym} 580 1600 0 0 {name=l94 lab=rb}
C {lab_pin.sym} 620 1630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l96 lab=vss}
T {4 fins: drives the gate latch input and keeper} 580 1645 0 0 0.2 0.2 {}
C {pfet.sym} 0 1800 0 0 {name=mprk1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1770 0 0 {name=l97 lab=rka}
C {lab_pin.sym} -20 1800 0 0 {name=l98 lab=rq}
C {lab_pin.sym} 20 1830 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l100 lab=vdd}
T {2 fins: keeper} -20 1845 0 0 0.2 0.2 {}
C {pfet.sym} 600 1800 0 0 {name=mprk2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1770 0 0 {name=l101 lab=rb}
C {lab_pin.sym} 580 1800 0 0 {name=l102 lab=tapd}
C {lab_pin.sym} 620 1830 0 0 {name=l103 lab=rka}
C {lab_pin.sym} 620 1800 0 0 {name=l104 lab=vdd}
T {2 fins: keeper, holds while tap low} 580 1845 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1800 0 0 {name=mnrk2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1770 0 0 {name=l105 lab=rb}
C {lab_pin.sym} 1180 1800 0 0 {name=l106 lab=tapb}
C {lab_pin.sym} 1220 1830 0 0 {name=l107 lab=rkc}
C {lab_pin.sym} 1220 1800 0 0 {name=l108 lab=vss}
T {2 fins: keeper, holds while tap low} 1180 1845 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1800 0 0 {name=mnrk1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1770 0 0 {name=l109 lab=rkc}
C {lab_pin.sym} 1780 1800 0 0 {name=l110 lab=rq}
C {lab_pin.sym} 1820 1830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1820 1800 0 0 {name=l112 lab=vss}
T {2 fins: keeper} 1780 1845 0 0 0.2 0.2 {}
T {CLOCK GATE LATCH} -20 2000 0 0 0.4 0.4 {}
C {pfet.sym} 0 2100 0 0 {name=mpl1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2070 0 0 {name=l113 lab=la}
C {lab_pin.sym} -20 2100 0 0 {name=l114 lab=rq}
C {lab_pin.sym} 20 2130 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l116 lab=vdd}
T {2 fins: retimed gate} -20 2145 0 0 0.2 0.2 {}
C {pfet.sym} 600 2100 0 0 {name=mpl2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 2070 0 0 {name=l117 lab=lb}
C {lab_pin.sym} 580 2100 0 0 {name=l118 lab=tap}
C {lab_pin.sym} 620 2130 0 0 {name=l119 lab=la}
C {lab_pin.sym} 620 2100 0 0 {name=l120 lab=vdd}
T {2 fins: clocked, open while tap low, settles gl in half a period at ss} 580 2145 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2100 0 0 {name=mnl2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 2070 0 0 {name=l121 lab=lb}
C {lab_pin.sym} 1180 2100 0 0 {name=l122 lab=x1}
C {lab_pin.sym} 1220 2130 0 0 {name=l123 lab=lc}
C {lab_pin.sym} 1220 2100 0 0 {name=l124 lab=vss}
T {2 fins: clocked, open while tap low} 1180 2145 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2100 0 0 {name=mnl1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 2070 0 0 {name=l125 lab=lc}
C {lab_pin.sym} 1780 2100 0 0 {name=l126 lab=rq}
C {lab_pin.sym} 1820 2130 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1820 2100 0 0 {name=l128 lab=vss}
T {2 fins: retimed gate} 1780 2145 0 0 0.2 0.2 {}
C {pfet.sym} 0 2300 0 0 {name=mpg model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 2270 0 0 {name=l129 lab=gl}
C {lab_pin.sym} -20 2300 0 0 {name=l130 lab=lb}
C {lab_pin.sym} 20 2330 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 2300 0 0 {name=l132 lab=vdd}
T {6 fins: latch output, fanout 3 into the 19 fins on gl} -20 2345 0 0 0.2 0.2 {}
C {nfet.sym} 600 2300 0 0 {name=mng model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 2270 0 0 {name=l133 lab=gl}
C {lab_pin.sym} 580 2300 0 0 {name=l134 lab=lb}
C {lab_pin.sym} 620 2330 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 620 2300 0 0 {name=l136 lab=vss}
T {6 fins: latch output} 580 2345 0 0 0.2 0.2 {}
C {pfet.sym} 0 2500 0 0 {name=mpk1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2470 0 0 {name=l137 lab=ka}
C {lab_pin.sym} -20 2500 0 0 {name=l138 lab=gl}
C {lab_pin.sym} 20 2530 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 20 2500 0 0 {name=l140 lab=vdd}
T {1 fin: keeper} -20 2545 0 0 0.2 0.2 {}
C {pfet.sym} 600 2500 0 0 {name=mpk2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 2470 0 0 {name=l141 lab=lb}
C {lab_pin.sym} 580 2500 0 0 {name=l142 lab=x1}
C {lab_pin.sym} 620 2530 0 0 {name=l143 lab=ka}
C {lab_pin.sym} 620 2500 0 0 {name=l144 lab=vdd}
T {1 fin: keeper, holds while tap high} 580 2545 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2500 0 0 {name=mnk2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 2470 0 0 {name=l145 lab=lb}
C {lab_pin.sym} 1180 2500 0 0 {name=l146 lab=tap}
C {lab_pin.sym} 1220 2530 0 0 {name=l147 lab=kc}
C {lab_pin.sym} 1220 2500 0 0 {name=l148 lab=vss}
T {1 fin: keeper, holds while tap high} 1180 2545 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2500 0 0 {name=mnk1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 2470 0 0 {name=l149 lab=kc}
C {lab_pin.sym} 1780 2500 0 0 {name=l150 lab=gl}
C {lab_pin.sym} 1820 2530 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1820 2500 0 0 {name=l152 lab=vss}
T {1 fin: keeper} 1780 2545 0 0 0.2 0.2 {}
T {NAND} -20 2700 0 0 0.4 0.4 {}
C {pfet.sym} 0 2800 0 0 {name=mpa model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 2770 0 0 {name=l153 lab=y}
C {lab_pin.sym} -20 2800 0 0 {name=l154 lab=tap}
C {lab_pin.sym} 20 2830 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 20 2800 0 0 {name=l156 lab=vdd}
T {8 fins: nand, taper 3} -20 2845 0 0 0.2 0.2 {}
C {pfet.sym} 600 2800 0 0 {name=mpb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 2770 0 0 {name=l157 lab=y}
C {lab_pin.sym} 580 2800 0 0 {name=l158 lab=gl}
C {lab_pin.sym} 620 2830 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 620 2800 0 0 {name=l160 lab=vdd}
T {1 fin: gate leg, static} 580 2845 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2800 0 0 {name=mna model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1220 2770 0 0 {name=l161 lab=y}
C {lab_pin.sym} 1180 2800 0 0 {name=l162 lab=tap}
C {lab_pin.sym} 1220 2830 0 0 {name=l163 lab=ya}
C {lab_pin.sym} 1220 2800 0 0 {name=l164 lab=vss}
T {16 fins: nand, series pair doubled} 1180 2845 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2800 0 0 {name=mnb model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1820 2770 0 0 {name=l165 lab=ya}
C {lab_pin.sym} 1780 2800 0 0 {name=l166 lab=gl}
C {lab_pin.sym} 1820 2830 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1820 2800 0 0 {name=l168 lab=vss}
T {16 fins: nand, series pair doubled} 1780 2845 0 0 0.2 0.2 {}
T {SPINE DRIVER} -20 3000 0 0 0.4 0.4 {}
C {pfet.sym} 0 3100 0 0 {name=mp3 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 3070 0 0 {name=l169 lab=out}
C {lab_pin.sym} -20 3100 0 0 {name=l170 lab=y}
C {lab_pin.sym} 20 3130 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 20 3100 0 0 {name=l172 lab=vdd}
T {24 fins: drives 20 fF spine} -20 3145 0 0 0.2 0.2 {}
C {nfet.sym} 600 3100 0 0 {name=mn3 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 620 3070 0 0 {name=l173 lab=out}
C {lab_pin.sym} 580 3100 0 0 {name=l174 lab=y}
C {lab_pin.sym} 620 3130 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 620 3100 0 0 {name=l176 lab=vss}
T {24 fins: drives 20 fF spine} 580 3145 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 3300 0 0 0.4 0.4 {}
C {capa.sym} 0 3400 0 0 {name=cw_x1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 3370 0 0 {name=l177 lab=x1}
C {lab_pin.sym} 0 3430 0 0 {name=l178 lab=vss}
C {capa.sym} 300 3400 0 0 {name=cw_tap value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 300 3370 0 0 {name=l179 lab=tap}
C {lab_pin.sym} 300 3430 0 0 {name=l180 lab=vss}
C {capa.sym} 600 3400 0 0 {name=cw_tapb value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 3370 0 0 {name=l181 lab=tapb}
C {lab_pin.sym} 600 3430 0 0 {name=l182 lab=vss}
C {capa.sym} 900 3400 0 0 {name=cw_tapd value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 900 3370 0 0 {name=l183 lab=tapd}
C {lab_pin.sym} 900 3430 0 0 {name=l184 lab=vss}
C {capa.sym} 1200 3400 0 0 {name=cw_sa value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 3370 0 0 {name=l185 lab=sa}
C {lab_pin.sym} 1200 3430 0 0 {name=l186 lab=vss}
C {capa.sym} 1500 3400 0 0 {name=cw_sb value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1500 3370 0 0 {name=l187 lab=sb}
C {lab_pin.sym} 1500 3430 0 0 {name=l188 lab=vss}
C {capa.sym} 1800 3400 0 0 {name=cw_sc value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 3370 0 0 {name=l189 lab=sc}
C {lab_pin.sym} 1800 3430 0 0 {name=l190 lab=vss}
C {capa.sym} 2100 3400 0 0 {name=cw_sq value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2100 3370 0 0 {name=l191 lab=sq}
C {lab_pin.sym} 2100 3430 0 0 {name=l192 lab=vss}
C {capa.sym} 2400 3400 0 0 {name=cw_ska value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2400 3370 0 0 {name=l193 lab=ska}
C {lab_pin.sym} 2400 3430 0 0 {name=l194 lab=vss}
C {capa.sym} 2700 3400 0 0 {name=cw_skc value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2700 3370 0 0 {name=l195 lab=skc}
C {lab_pin.sym} 2700 3430 0 0 {name=l196 lab=vss}
C {capa.sym} 3000 3400 0 0 {name=cw_ra value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3000 3370 0 0 {name=l197 lab=ra}
C {lab_pin.sym} 3000 3430 0 0 {name=l198 lab=vss}
C {capa.sym} 3300 3400 0 0 {name=cw_rb value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3300 3370 0 0 {name=l199 lab=rb}
C {lab_pin.sym} 3300 3430 0 0 {name=l200 lab=vss}
C {capa.sym} 3600 3400 0 0 {name=cw_rc value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3600 3370 0 0 {name=l201 lab=rc}
C {lab_pin.sym} 3600 3430 0 0 {name=l202 lab=vss}
C {capa.sym} 3900 3400 0 0 {name=cw_rq value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3900 3370 0 0 {name=l203 lab=rq}
C {lab_pin.sym} 3900 3430 0 0 {name=l204 lab=vss}
C {capa.sym} 4200 3400 0 0 {name=cw_rka value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 4200 3370 0 0 {name=l205 lab=rka}
C {lab_pin.sym} 4200 3430 0 0 {name=l206 lab=vss}
C {capa.sym} 4500 3400 0 0 {name=cw_rkc value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 4500 3370 0 0 {name=l207 lab=rkc}
C {lab_pin.sym} 4500 3430 0 0 {name=l208 lab=vss}
C {capa.sym} 4800 3400 0 0 {name=cw_la value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 4800 3370 0 0 {name=l209 lab=la}
C {lab_pin.sym} 4800 3430 0 0 {name=l210 lab=vss}
C {capa.sym} 5100 3400 0 0 {name=cw_lb value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 5100 3370 0 0 {name=l211 lab=lb}
C {lab_pin.sym} 5100 3430 0 0 {name=l212 lab=vss}
C {capa.sym} 5400 3400 0 0 {name=cw_lc value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 5400 3370 0 0 {name=l213 lab=lc}
C {lab_pin.sym} 5400 3430 0 0 {name=l214 lab=vss}
C {capa.sym} 5700 3400 0 0 {name=cw_gl value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 5700 3370 0 0 {name=l215 lab=gl}
C {lab_pin.sym} 5700 3430 0 0 {name=l216 lab=vss}
C {capa.sym} 6000 3400 0 0 {name=cw_ka value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 6000 3370 0 0 {name=l217 lab=ka}
C {lab_pin.sym} 6000 3430 0 0 {name=l218 lab=vss}
C {capa.sym} 6300 3400 0 0 {name=cw_kc value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 6300 3370 0 0 {name=l219 lab=kc}
C {lab_pin.sym} 6300 3430 0 0 {name=l220 lab=vss}
C {capa.sym} 6600 3400 0 0 {name=cw_y value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 6600 3370 0 0 {name=l221 lab=y}
C {lab_pin.sym} 6600 3430 0 0 {name=l222 lab=vss}
C {capa.sym} 6900 3400 0 0 {name=cw_ya value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 6900 3370 0 0 {name=l223 lab=ya}
C {lab_pin.sym} 6900 3430 0 0 {name=l224 lab=vss}
C {capa.sym} 7200 3400 0 0 {name=cw_out value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 7200 3370 0 0 {name=l225 lab=out}
C {lab_pin.sym} 7200 3430 0 0 {name=l226 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=gate}
C {opin.sym} -400 -140 0 0 {name=p3 lab=out}
C {opin.sym} -400 -120 0 0 {name=p4 lab=tap}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p6 lab=vss}

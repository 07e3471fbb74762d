v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTERS} -20 -100 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=mpi model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 300 0 0 0 {name=mni model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 600 0 0 0 {name=mpi0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=selb0}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=sel0}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {nfet.sym} 900 0 0 0 {name=mni0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=selb0}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=sel0}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 1200 0 0 0 {name=mpi1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=selb1}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=sel1}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 1500 0 0 0 {name=mni1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=selb1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=sel1}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {pfet.sym} 1800 0 0 0 {name=mpi2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=selb2}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=sel2}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
C {nfet.sym} 2100 0 0 0 {name=mni2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=selb2}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=sel2}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
T {minimum inverters: en and sel are static} -20 45 0 0 0.2 0.2 {}

T {TAP CURRENT} -20 200 0 0 0.4 0.4 {}
C {pfet.sym} 0 300 0 0 {name=mpg model=pmos_lvt l=40n nfin=80}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=itap}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=itap}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {PMOS diode for the pump's tap copy, 157 uA at tt, 2 uA a fin} -20 345 0 0 0.2 0.2 {}
C {pfet.sym} 600 300 0 0 {name=mpsrc model=pmos_lvt l=40n nfin=90}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=t7}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=itap}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vdd}
T {string source, 180 uA} 580 345 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=mpsk model=pmos_lvt l=40n nfin=30}
C {lab_pin.sym} 1220 270 0 0 {name=l41 lab=nk}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=itap}
C {lab_pin.sym} 1220 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=vdd}
T {60 uA into the sink's diode} 1180 345 0 0 0.2 0.2 {}
C {nfet.sym} 1800 300 0 0 {name=mnk model=nmos_lvt l=40n nfin=30}
C {lab_pin.sym} 1820 270 0 0 {name=l45 lab=nk}
C {lab_pin.sym} 1780 300 0 0 {name=l46 lab=nk}
C {lab_pin.sym} 1820 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l48 lab=vss}
T {NMOS diode, same density} 1780 345 0 0 0.2 0.2 {}
C {nfet.sym} 2400 300 0 0 {name=mnsnk model=nmos_lvt l=40n nfin=90}
C {lab_pin.sym} 2420 270 0 0 {name=l49 lab=t0}
C {lab_pin.sym} 2380 300 0 0 {name=l50 lab=nk}
C {lab_pin.sym} 2420 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l52 lab=vss}
T {string sink, 180 uA to match the source} 2380 345 0 0 0.2 0.2 {}
T {Source and sink both come from itap, so the string current is a copy of the pump's base
and cancels in the centre. Their mismatch only shifts every tap together through the divider.} -20 380 0 0 0.2 0.2 {}

T {TAP STRING} -20 500 0 0 0.4 0.4 {}
C {res.sym} 0 600 0 0 {name=r7 value="\{160*rspread\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l53 lab=t7}
C {lab_pin.sym} 0 630 0 0 {name=l54 lab=t6}
C {res.sym} 300 600 0 0 {name=r6 value="\{160*rspread\}" m=1}
C {lab_pin.sym} 300 570 0 0 {name=l55 lab=t6}
C {lab_pin.sym} 300 630 0 0 {name=l56 lab=t5}
C {res.sym} 600 600 0 0 {name=r5 value="\{160*rspread\}" m=1}
C {lab_pin.sym} 600 570 0 0 {name=l57 lab=t5}
C {lab_pin.sym} 600 630 0 0 {name=l58 lab=t4}
C {res.sym} 900 600 0 0 {name=r4 value="\{160*rspread\}" m=1}
C {lab_pin.sym} 900 570 0 0 {name=l59 lab=t4}
C {lab_pin.sym} 900 630 0 0 {name=l60 lab=t3}
C {res.sym} 1200 600 0 0 {name=r3 value="\{160*rspread\}" m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l61 lab=t3}
C {lab_pin.sym} 1200 630 0 0 {name=l62 lab=t2}
C {res.sym} 1500 600 0 0 {name=r2 value="\{160*rspread\}" m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l63 lab=t2}
C {lab_pin.sym} 1500 630 0 0 {name=l64 lab=t1}
C {res.sym} 1800 600 0 0 {name=r1 value="\{160*rspread\}" m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l65 lab=t1}
C {lab_pin.sym} 1800 630 0 0 {name=l66 lab=t0}
T {160 ohm, the filter's kind: 180 uA gives a step near 28 mV, which scales with Icp R} -20 645 0 0 0.2 0.2 {}
C {res.sym} 2400 600 0 0 {name=rtop value="\{1.2k*rspread\}" m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2400 630 0 0 {name=l68 lab=t3}
C {res.sym} 2700 600 0 0 {name=rbot value="\{1.2k*rspread\}" m=1}
C {lab_pin.sym} 2700 570 0 0 {name=l69 lab=t3}
C {lab_pin.sym} 2700 630 0 0 {name=l70 lab=vss}
T {divider holds t3 at mid-supply through 600 ohm, so the outer taps settle in 40 cycles} 2380 645 0 0 0.2 0.2 {}
T {The string runs whenever the bias does, so t1, t2, t4 and t5 stay valid for vcmp while the loop runs.} -20 680 0 0 0.2 0.2 {}

T {TAP SELECT} -20 800 0 0 0.4 0.4 {}
C {nfet.sym} 0 900 0 0 {name=mna0 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 20 870 0 0 {name=l71 lab=t0}
C {lab_pin.sym} -20 900 0 0 {name=l72 lab=selb0}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=a0}
C {lab_pin.sym} 20 900 0 0 {name=l74 lab=vss}
C {pfet.sym} 200 900 0 0 {name=mpa0 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 220 870 0 0 {name=l75 lab=t0}
C {lab_pin.sym} 180 900 0 0 {name=l76 lab=sel0}
C {lab_pin.sym} 220 930 0 0 {name=l77 lab=a0}
C {lab_pin.sym} 220 900 0 0 {name=l78 lab=vdd}
C {nfet.sym} 400 900 0 0 {name=mna1 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 420 870 0 0 {name=l79 lab=t1}
C {lab_pin.sym} 380 900 0 0 {name=l80 lab=sel0}
C {lab_pin.sym} 420 930 0 0 {name=l81 lab=a0}
C {lab_pin.sym} 420 900 0 0 {name=l82 lab=vss}
C {pfet.sym} 600 900 0 0 {name=mpa1 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 620 870 0 0 {name=l83 lab=t1}
C {lab_pin.sym} 580 900 0 0 {name=l84 lab=selb0}
C {lab_pin.sym} 620 930 0 0 {name=l85 lab=a0}
C {lab_pin.sym} 620 900 0 0 {name=l86 lab=vdd}
C {nfet.sym} 800 900 0 0 {name=mna2 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 820 870 0 0 {name=l87 lab=t2}
C {lab_pin.sym} 780 900 0 0 {name=l88 lab=selb0}
C {lab_pin.sym} 820 930 0 0 {name=l89 lab=a1}
C {lab_pin.sym} 820 900 0 0 {name=l90 lab=vss}
C {pfet.sym} 1000 900 0 0 {name=mpa2 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 1020 870 0 0 {name=l91 lab=t2}
C {lab_pin.sym} 980 900 0 0 {name=l92 lab=sel0}
C {lab_pin.sym} 1020 930 0 0 {name=l93 lab=a1}
C {lab_pin.sym} 1020 900 0 0 {name=l94 lab=vdd}
C {nfet.sym} 1200 900 0 0 {name=mna3 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 1220 870 0 0 {name=l95 lab=t3}
C {lab_pin.sym} 1180 900 0 0 {name=l96 lab=sel0}
C {lab_pin.sym} 1220 930 0 0 {name=l97 lab=a1}
C {lab_pin.sym} 1220 900 0 0 {name=l98 lab=vss}
C {pfet.sym} 1400 900 0 0 {name=mpa3 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 1420 870 0 0 {name=l99 lab=t3}
C {lab_pin.sym} 1380 900 0 0 {name=l100 lab=selb0}
C {lab_pin.sym} 1420 930 0 0 {name=l101 lab=a1}
C {lab_pin.sym} 1420 900 0 0 {name=l102 lab=vdd}
C {nfet.sym} 1600 900 0 0 {name=mna4 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 1620 870 0 0 {name=l103 lab=t4}
C {lab_pin.sym} 1580 900 0 0 {name=l104 lab=selb0}
C {lab_pin.sym} 1620 930 0 0 {name=l105 lab=a2}
C {lab_pin.sym} 1620 900 0 0 {name=l106 lab=vss}
C {pfet.sym} 1800 900 0 0 {name=mpa4 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 1820 870 0 0 {name=l107 lab=t4}
C {lab_pin.sym} 1780 900 0 0 {name=l108 lab=sel0}
C {lab_pin.sym} 1820 930 0 0 {name=l109 lab=a2}
C {lab_pin.sym} 1820 900 0 0 {name=l110 lab=vdd}
C {nfet.sym} 2000 900 0 0 {name=mna5 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 2020 870 0 0 {name=l111 lab=t5}
C {lab_pin.sym} 1980 900 0 0 {name=l112 lab=sel0}
C {lab_pin.sym} 2020 930 0 0 {name=l113 lab=a2}
C {lab_pin.sym} 2020 900 0 0 {name=l114 lab=vss}
C {pfet.sym} 2200 900 0 0 {name=mpa5 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 2220 870 0 0 {name=l115 lab=t5}
C {lab_pin.sym} 2180 900 0 0 {name=l116 lab=selb0}
C {lab_pin.sym} 2220 930 0 0 {name=l117 lab=a2}
C {lab_pin.sym} 2220 900 0 0 {name=l118 lab=vdd}
C {nfet.sym} 2400 900 0 0 {name=mna6 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 2420 870 0 0 {name=l119 lab=t6}
C {lab_pin.sym} 2380 900 0 0 {name=l120 lab=selb0}
C {lab_pin.sym} 2420 930 0 0 {name=l121 lab=a3}
C {lab_pin.sym} 2420 900 0 0 {name=l122 lab=vss}
C {pfet.sym} 2600 900 0 0 {name=mpa6 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 2620 870 0 0 {name=l123 lab=t6}
C {lab_pin.sym} 2580 900 0 0 {name=l124 lab=sel0}
C {lab_pin.sym} 2620 930 0 0 {name=l125 lab=a3}
C {lab_pin.sym} 2620 900 0 0 {name=l126 lab=vdd}
C {nfet.sym} 2800 900 0 0 {name=mna7 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 2820 870 0 0 {name=l127 lab=t7}
C {lab_pin.sym} 2780 900 0 0 {name=l128 lab=sel0}
C {lab_pin.sym} 2820 930 0 0 {name=l129 lab=a3}
C {lab_pin.sym} 2820 900 0 0 {name=l130 lab=vss}
C {pfet.sym} 3000 900 0 0 {name=mpa7 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 3020 870 0 0 {name=l131 lab=t7}
C {lab_pin.sym} 2980 900 0 0 {name=l132 lab=selb0}
C {lab_pin.sym} 3020 930 0 0 {name=l133 lab=a3}
C {lab_pin.sym} 3020 900 0 0 {name=l134 lab=vdd}
T {sel0 stage: slvt for overdrive at mid-supply, 48 fins because three gates stand in series} -20 945 0 0 0.2 0.2 {}
C {nfet.sym} 0 1100 0 0 {name=mnb0 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 20 1070 0 0 {name=l135 lab=a0}
C {lab_pin.sym} -20 1100 0 0 {name=l136 lab=selb1}
C {lab_pin.sym} 20 1130 0 0 {name=l137 lab=b0}
C {lab_pin.sym} 20 1100 0 0 {name=l138 lab=vss}
C {pfet.sym} 200 1100 0 0 {name=mpb0 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 220 1070 0 0 {name=l139 lab=a0}
C {lab_pin.sym} 180 1100 0 0 {name=l140 lab=sel1}
C {lab_pin.sym} 220 1130 0 0 {name=l141 lab=b0}
C {lab_pin.sym} 220 1100 0 0 {name=l142 lab=vdd}
C {nfet.sym} 400 1100 0 0 {name=mnb1 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 420 1070 0 0 {name=l143 lab=a1}
C {lab_pin.sym} 380 1100 0 0 {name=l144 lab=sel1}
C {lab_pin.sym} 420 1130 0 0 {name=l145 lab=b0}
C {lab_pin.sym} 420 1100 0 0 {name=l146 lab=vss}
C {pfet.sym} 600 1100 0 0 {name=mpb1 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 620 1070 0 0 {name=l147 lab=a1}
C {lab_pin.sym} 580 1100 0 0 {name=l148 lab=selb1}
C {lab_pin.sym} 620 1130 0 0 {name=l149 lab=b0}
C {lab_pin.sym} 620 1100 0 0 {name=l150 lab=vdd}
C {nfet.sym} 800 1100 0 0 {name=mnb2 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 820 1070 0 0 {name=l151 lab=a2}
C {lab_pin.sym} 780 1100 0 0 {name=l152 lab=selb1}
C {lab_pin.sym} 820 1130 0 0 {name=l153 lab=b1}
C {lab_pin.sym} 820 1100 0 0 {name=l154 lab=vss}
C {pfet.sym} 1000 1100 0 0 {name=mpb2 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 1020 1070 0 0 {name=l155 lab=a2}
C {lab_pin.sym} 980 1100 0 0 {name=l156 lab=sel1}
C {lab_pin.sym} 1020 1130 0 0 {name=l157 lab=b1}
C {lab_pin.sym} 1020 1100 0 0 {name=l158 lab=vdd}
C {nfet.sym} 1200 1100 0 0 {name=mnb3 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 1220 1070 0 0 {name=l159 lab=a3}
C {lab_pin.sym} 1180 1100 0 0 {name=l160 lab=sel1}
C {lab_pin.sym} 1220 1130 0 0 {name=l161 lab=b1}
C {lab_pin.sym} 1220 1100 0 0 {name=l162 lab=vss}
C {pfet.sym} 1400 1100 0 0 {name=mpb3 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 1420 1070 0 0 {name=l163 lab=a3}
C {lab_pin.sym} 1380 1100 0 0 {name=l164 lab=selb1}
C {lab_pin.sym} 1420 1130 0 0 {name=l165 lab=b1}
C {lab_pin.sym} 1420 1100 0 0 {name=l166 lab=vdd}
T {sel1 stage} -20 1145 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1100 0 0 {name=mnc0 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 1820 1070 0 0 {name=l167 lab=b0}
C {lab_pin.sym} 1780 1100 0 0 {name=l168 lab=selb2}
C {lab_pin.sym} 1820 1130 0 0 {name=l169 lab=tap}
C {lab_pin.sym} 1820 1100 0 0 {name=l170 lab=vss}
C {pfet.sym} 2000 1100 0 0 {name=mpc0 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 2020 1070 0 0 {name=l171 lab=b0}
C {lab_pin.sym} 1980 1100 0 0 {name=l172 lab=sel2}
C {lab_pin.sym} 2020 1130 0 0 {name=l173 lab=tap}
C {lab_pin.sym} 2020 1100 0 0 {name=l174 lab=vdd}
C {nfet.sym} 2200 1100 0 0 {name=mnc1 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 2220 1070 0 0 {name=l175 lab=b1}
C {lab_pin.sym} 2180 1100 0 0 {name=l176 lab=sel2}
C {lab_pin.sym} 2220 1130 0 0 {name=l177 lab=tap}
C {lab_pin.sym} 2220 1100 0 0 {name=l178 lab=vss}
C {pfet.sym} 2400 1100 0 0 {name=mpc1 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 2420 1070 0 0 {name=l179 lab=b1}
C {lab_pin.sym} 2380 1100 0 0 {name=l180 lab=selb2}
C {lab_pin.sym} 2420 1130 0 0 {name=l181 lab=tap}
C {lab_pin.sym} 2420 1100 0 0 {name=l182 lab=vdd}
T {sel2 stage} 1780 1145 0 0 0.2 0.2 {}

T {PASS GATES} -20 1300 0 0 0.4 0.4 {}
C {nfet.sym} 0 1400 0 0 {name=mnt1 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 1370 0 0 {name=l183 lab=vctrl}
C {lab_pin.sym} -20 1400 0 0 {name=l184 lab=en}
C {lab_pin.sym} 20 1430 0 0 {name=l185 lab=tap}
C {lab_pin.sym} 20 1400 0 0 {name=l186 lab=vss}
C {pfet.sym} 300 1400 0 0 {name=mpt1 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 320 1370 0 0 {name=l187 lab=vctrl}
C {lab_pin.sym} 280 1400 0 0 {name=l188 lab=enb}
C {lab_pin.sym} 320 1430 0 0 {name=l189 lab=tap}
C {lab_pin.sym} 320 1400 0 0 {name=l190 lab=vdd}
C {nfet.sym} 600 1400 0 0 {name=mnt2 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 620 1370 0 0 {name=l191 lab=vz}
C {lab_pin.sym} 580 1400 0 0 {name=l192 lab=en}
C {lab_pin.sym} 620 1430 0 0 {name=l193 lab=tap}
C {lab_pin.sym} 620 1400 0 0 {name=l194 lab=vss}
C {pfet.sym} 900 1400 0 0 {name=mpt2 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 920 1370 0 0 {name=l195 lab=vz}
C {lab_pin.sym} 880 1400 0 0 {name=l196 lab=enb}
C {lab_pin.sym} 920 1430 0 0 {name=l197 lab=tap}
C {lab_pin.sym} 920 1400 0 0 {name=l198 lab=vdd}
T {slvt pass gates, 32 fins: small against the string's own resistance} -20 1445 0 0 0.2 0.2 {}
T {The select tree keeps tap on a live tap while the loop runs, so the open pass gates see
full reverse gate bias and leak only picoamperes into vctrl and vz.} -20 1480 0 0 0.2 0.2 {}

T {WIRE LOADS} -20 1600 0 0 0.4 0.4 {}
C {capa.sym} 0 1700 0 0 {name=cw0 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 1670 0 0 {name=l199 lab=enb}
C {lab_pin.sym} 0 1730 0 0 {name=l200 lab=vss}
C {capa.sym} 200 1700 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 200 1670 0 0 {name=l201 lab=selb0}
C {lab_pin.sym} 200 1730 0 0 {name=l202 lab=vss}
C {capa.sym} 400 1700 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 400 1670 0 0 {name=l203 lab=selb1}
C {lab_pin.sym} 400 1730 0 0 {name=l204 lab=vss}
C {capa.sym} 600 1700 0 0 {name=cw3 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 1670 0 0 {name=l205 lab=selb2}
C {lab_pin.sym} 600 1730 0 0 {name=l206 lab=vss}
C {capa.sym} 800 1700 0 0 {name=cw4 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 800 1670 0 0 {name=l207 lab=nk}
C {lab_pin.sym} 800 1730 0 0 {name=l208 lab=vss}
C {capa.sym} 1000 1700 0 0 {name=cw5 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1000 1670 0 0 {name=l209 lab=tap}
C {lab_pin.sym} 1000 1730 0 0 {name=l210 lab=vss}
C {capa.sym} 1200 1700 0 0 {name=cw6 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 1670 0 0 {name=l211 lab=vctrl}
C {lab_pin.sym} 1200 1730 0 0 {name=l212 lab=vss}
C {capa.sym} 1400 1700 0 0 {name=cw7 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1400 1670 0 0 {name=l213 lab=vz}
C {lab_pin.sym} 1400 1730 0 0 {name=l214 lab=vss}
C {capa.sym} 1600 1700 0 0 {name=cw8 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1600 1670 0 0 {name=l215 lab=a0}
C {lab_pin.sym} 1600 1730 0 0 {name=l216 lab=vss}
C {capa.sym} 1800 1700 0 0 {name=cw9 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 1670 0 0 {name=l217 lab=a1}
C {lab_pin.sym} 1800 1730 0 0 {name=l218 lab=vss}
C {capa.sym} 2000 1700 0 0 {name=cw10 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2000 1670 0 0 {name=l219 lab=a2}
C {lab_pin.sym} 2000 1730 0 0 {name=l220 lab=vss}
C {capa.sym} 2200 1700 0 0 {name=cw11 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2200 1670 0 0 {name=l221 lab=a3}
C {lab_pin.sym} 2200 1730 0 0 {name=l222 lab=vss}
C {capa.sym} 2400 1700 0 0 {name=cw12 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2400 1670 0 0 {name=l223 lab=b0}
C {lab_pin.sym} 2400 1730 0 0 {name=l224 lab=vss}
C {capa.sym} 2600 1700 0 0 {name=cw13 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2600 1670 0 0 {name=l225 lab=b1}
C {lab_pin.sym} 2600 1730 0 0 {name=l226 lab=vss}
C {capa.sym} 0 1900 0 0 {name=cw14 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 1870 0 0 {name=l227 lab=t0}
C {lab_pin.sym} 0 1930 0 0 {name=l228 lab=vss}
C {capa.sym} 200 1900 0 0 {name=cw15 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 200 1870 0 0 {name=l229 lab=t1}
C {lab_pin.sym} 200 1930 0 0 {name=l230 lab=vss}
C {capa.sym} 400 1900 0 0 {name=cw16 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 400 1870 0 0 {name=l231 lab=t2}
C {lab_pin.sym} 400 1930 0 0 {name=l232 lab=vss}
C {capa.sym} 600 1900 0 0 {name=cw17 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 1870 0 0 {name=l233 lab=t3}
C {lab_pin.sym} 600 1930 0 0 {name=l234 lab=vss}
C {capa.sym} 800 1900 0 0 {name=cw18 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 800 1870 0 0 {name=l235 lab=t4}
C {lab_pin.sym} 800 1930 0 0 {name=l236 lab=vss}
C {capa.sym} 1000 1900 0 0 {name=cw19 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1000 1870 0 0 {name=l237 lab=t5}
C {lab_pin.sym} 1000 1930 0 0 {name=l238 lab=vss}
C {capa.sym} 1200 1900 0 0 {name=cw20 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 1870 0 0 {name=l239 lab=t6}
C {lab_pin.sym} 1200 1930 0 0 {name=l240 lab=vss}
C {capa.sym} 1400 1900 0 0 {name=cw21 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1400 1870 0 0 {name=l241 lab=t7}
C {lab_pin.sym} 1400 1930 0 0 {name=l242 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=sel2}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=sel1}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=sel0}
C {ipin.sym} -400 -160 0 0 {name=p5 lab=ibn}
C {iopin.sym} -400 -140 0 0 {name=p6 lab=vctrl}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vz}
C {iopin.sym} -400 -100 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {iopin.sym} -400 -60 0 0 {name=p10 lab=itap}
C {opin.sym} -400 -40 0 0 {name=p11 lab=t1}
C {opin.sym} -400 -20 0 0 {name=p12 lab=t2}
C {opin.sym} -400 0 0 0 {name=p13 lab=t4}
C {opin.sym} -400 20 0 0 {name=p14 lab=t5}

v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=mpru model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nau}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rsti}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {precharge a while reset is low} -20 45 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=mpcu model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=au}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=nau}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
T {arms a while ref is low} 580 45 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=mnru model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=au}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=rsti}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
T {reset clears a} 1180 45 0 0 0.2 0.2 {}
C {pfet.sym} 1800 0 0 0 {name=mpbu model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=bu}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=au}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vdd}
T {b high while a is low} 1780 45 0 0 0.2 0.2 {}
C {nfet.sym} 2400 0 0 0 {name=mnbu model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 lab=bu}
C {lab_pin.sym} 2380 0 0 0 {name=l18 lab=au}
C {lab_pin.sym} 2420 30 0 0 {name=l19 lab=nbu}
C {lab_pin.sym} 2420 0 0 0 {name=l20 lab=vss}
T {evaluates b on the ref edge} 2380 45 0 0 0.2 0.2 {}
C {nfet.sym} 3000 0 0 0 {name=mncu model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l21 lab=nbu}
C {lab_pin.sym} 2980 0 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 3020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l24 lab=vss}
T {clocked foot} 2980 45 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=mpou model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=up}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=bu}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {drives the pump switch} -20 245 0 0 0.2 0.2 {}
C {nfet.sym} 600 200 0 0 {name=mnou model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=up}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=bu}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=vss}
T {drives the pump switch} 580 245 0 0 0.2 0.2 {}
C {pfet.sym} 1200 200 0 0 {name=mpiu model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 170 0 0 {name=l33 lab=upb}
C {lab_pin.sym} 1180 200 0 0 {name=l34 lab=up}
C {lab_pin.sym} 1220 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l36 lab=vdd}
T {complement, same load as up} 1180 245 0 0 0.2 0.2 {}
C {nfet.sym} 1800 200 0 0 {name=mniu model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 170 0 0 {name=l37 lab=upb}
C {lab_pin.sym} 1780 200 0 0 {name=l38 lab=up}
C {lab_pin.sym} 1820 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l40 lab=vss}
T {complement, same load as up} 1780 245 0 0 0.2 0.2 {}
C {pfet.sym} 2400 200 0 0 {name=mprd model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 170 0 0 {name=l41 lab=nad}
C {lab_pin.sym} 2380 200 0 0 {name=l42 lab=rsti}
C {lab_pin.sym} 2420 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2420 200 0 0 {name=l44 lab=vdd}
T {mirror of the ref half} 2380 245 0 0 0.2 0.2 {}
C {pfet.sym} 3000 200 0 0 {name=mpcd model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 170 0 0 {name=l45 lab=ad}
C {lab_pin.sym} 2980 200 0 0 {name=l46 lab=fdiv}
C {lab_pin.sym} 3020 230 0 0 {name=l47 lab=nad}
C {lab_pin.sym} 3020 200 0 0 {name=l48 lab=vdd}
T {mirror of the ref half} 2980 245 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=mnrd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=ad}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=rsti}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {mirror of the ref half} -20 445 0 0 0.2 0.2 {}
C {pfet.sym} 600 400 0 0 {name=mpbd model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 370 0 0 {name=l53 lab=bd}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=ad}
C {lab_pin.sym} 620 430 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=vdd}
T {mirror of the ref half} 580 445 0 0 0.2 0.2 {}
C {nfet.sym} 1200 400 0 0 {name=mnbd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 370 0 0 {name=l57 lab=bd}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=ad}
C {lab_pin.sym} 1220 430 0 0 {name=l59 lab=nbd}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=vss}
T {mirror of the ref half} 1180 445 0 0 0.2 0.2 {}
C {nfet.sym} 1800 400 0 0 {name=mncd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 370 0 0 {name=l61 lab=nbd}
C {lab_pin.sym} 1780 400 0 0 {name=l62 lab=fdiv}
C {lab_pin.sym} 1820 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l64 lab=vss}
T {mirror of the ref half} 1780 445 0 0 0.2 0.2 {}
C {pfet.sym} 2400 400 0 0 {name=mpod model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2420 370 0 0 {name=l65 lab=dn}
C {lab_pin.sym} 2380 400 0 0 {name=l66 lab=bd}
C {lab_pin.sym} 2420 430 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2420 400 0 0 {name=l68 lab=vdd}
T {mirror of the ref half} 2380 445 0 0 0.2 0.2 {}
C {nfet.sym} 3000 400 0 0 {name=mnod model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3020 370 0 0 {name=l69 lab=dn}
C {lab_pin.sym} 2980 400 0 0 {name=l70 lab=bd}
C {lab_pin.sym} 3020 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 3020 400 0 0 {name=l72 lab=vss}
T {mirror of the ref half} 2980 445 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=mpid model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=dnb}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vdd}
T {mirror of the ref half} -20 645 0 0 0.2 0.2 {}
C {nfet.sym} 600 600 0 0 {name=mnid model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 570 0 0 {name=l77 lab=dnb}
C {lab_pin.sym} 580 600 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 620 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l80 lab=vss}
T {mirror of the ref half} 580 645 0 0 0.2 0.2 {}
C {pfet.sym} 1200 600 0 0 {name=mpa1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 570 0 0 {name=l81 lab=both1}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=bu}
C {lab_pin.sym} 1220 630 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l84 lab=vdd}
T {NOR of b: both flip-flops set} 1180 645 0 0 0.2 0.2 {}
C {pfet.sym} 1800 600 0 0 {name=mpa2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 570 0 0 {name=l85 lab=both}
C {lab_pin.sym} 1780 600 0 0 {name=l86 lab=bd}
C {lab_pin.sym} 1820 630 0 0 {name=l87 lab=both1}
C {lab_pin.sym} 1820 600 0 0 {name=l88 lab=vdd}
T {NOR of b: both flip-flops set} 1780 645 0 0 0.2 0.2 {}
C {nfet.sym} 2400 600 0 0 {name=mna1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 570 0 0 {name=l89 lab=both}
C {lab_pin.sym} 2380 600 0 0 {name=l90 lab=bu}
C {lab_pin.sym} 2420 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l92 lab=vss}
T {NOR of b} 2380 645 0 0 0.2 0.2 {}
C {nfet.sym} 3000 600 0 0 {name=mna2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 570 0 0 {name=l93 lab=both}
C {lab_pin.sym} 2980 600 0 0 {name=l94 lab=bd}
C {lab_pin.sym} 3020 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 3020 600 0 0 {name=l96 lab=vss}
T {NOR of b} 2980 645 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=mpd1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=del1}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=both}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vdd}
T {reset delay} -20 845 0 0 0.2 0.2 {}
C {nfet.sym} 600 800 0 0 {name=mnd1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 770 0 0 {name=l101 lab=del1}
C {lab_pin.sym} 580 800 0 0 {name=l102 lab=both}
C {lab_pin.sym} 620 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l104 lab=vss}
T {reset delay} 580 845 0 0 0.2 0.2 {}
C {pfet.sym} 1200 800 0 0 {name=mpd2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 770 0 0 {name=l105 lab=del2}
C {lab_pin.sym} 1180 800 0 0 {name=l106 lab=del1}
C {lab_pin.sym} 1220 830 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l108 lab=vdd}
T {reset delay} 1180 845 0 0 0.2 0.2 {}
C {nfet.sym} 1800 800 0 0 {name=mnd2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 770 0 0 {name=l109 lab=del2}
C {lab_pin.sym} 1780 800 0 0 {name=l110 lab=del1}
C {lab_pin.sym} 1820 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l112 lab=vss}
T {reset delay} 1780 845 0 0 0.2 0.2 {}
C {pfet.sym} 2400 800 0 0 {name=mpo1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 770 0 0 {name=l113 lab=rstn1}
C {lab_pin.sym} 2380 800 0 0 {name=l114 lab=del2}
C {lab_pin.sym} 2420 830 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2420 800 0 0 {name=l116 lab=vdd}
T {NOR with the external reset} 2380 845 0 0 0.2 0.2 {}
C {pfet.sym} 3000 800 0 0 {name=mpo2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 770 0 0 {name=l117 lab=rstn}
C {lab_pin.sym} 2980 800 0 0 {name=l118 lab=rst}
C {lab_pin.sym} 3020 830 0 0 {name=l119 lab=rstn1}
C {lab_pin.sym} 3020 800 0 0 {name=l120 lab=vdd}
T {NOR with the external reset} 2980 845 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=mno1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l121 lab=rstn}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=del2}
C {lab_pin.sym} 20 1030 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=vss}
T {NOR with the external reset} -20 1045 0 0 0.2 0.2 {}
C {nfet.sym} 600 1000 0 0 {name=mno2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 970 0 0 {name=l125 lab=rstn}
C {lab_pin.sym} 580 1000 0 0 {name=l126 lab=rst}
C {lab_pin.sym} 620 1030 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l128 lab=vss}
T {NOR with the external reset} 580 1045 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1000 0 0 {name=mpr model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 970 0 0 {name=l129 lab=rsti}
C {lab_pin.sym} 1180 1000 0 0 {name=l130 lab=rstn}
C {lab_pin.sym} 1220 1030 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l132 lab=vdd}
T {drives four reset gates} 1180 1045 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1000 0 0 {name=mnr model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 970 0 0 {name=l133 lab=rsti}
C {lab_pin.sym} 1780 1000 0 0 {name=l134 lab=rstn}
C {lab_pin.sym} 1820 1030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l136 lab=vss}
T {drives four reset gates} 1780 1045 0 0 0.2 0.2 {}
C {capa.sym} 2400 1000 0 0 {name=cw0 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2400 970 0 0 {name=l137 lab=nau}
C {lab_pin.sym} 2400 1030 0 0 {name=l138 lab=vss}
C {capa.sym} 3000 1000 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3000 970 0 0 {name=l139 lab=au}
C {lab_pin.sym} 3000 1030 0 0 {name=l140 lab=vss}
C {capa.sym} 0 1200 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l141 lab=bu}
C {lab_pin.sym} 0 1230 0 0 {name=l142 lab=vss}
C {capa.sym} 600 1200 0 0 {name=cw3 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l143 lab=nbu}
C {lab_pin.sym} 600 1230 0 0 {name=l144 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=cw4 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l145 lab=up}
C {lab_pin.sym} 1200 1230 0 0 {name=l146 lab=vss}
C {capa.sym} 1800 1200 0 0 {name=cw5 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l147 lab=upb}
C {lab_pin.sym} 1800 1230 0 0 {name=l148 lab=vss}
C {capa.sym} 2400 1200 0 0 {name=cw6 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2400 1170 0 0 {name=l149 lab=nad}
C {lab_pin.sym} 2400 1230 0 0 {name=l150 lab=vss}
C {capa.sym} 3000 1200 0 0 {name=cw7 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3000 1170 0 0 {name=l151 lab=ad}
C {lab_pin.sym} 3000 1230 0 0 {name=l152 lab=vss}
C {capa.sym} 0 1400 0 0 {name=cw8 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l153 lab=bd}
C {lab_pin.sym} 0 1430 0 0 {name=l154 lab=vss}
C {capa.sym} 600 1400 0 0 {name=cw9 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 1370 0 0 {name=l155 lab=nbd}
C {lab_pin.sym} 600 1430 0 0 {name=l156 lab=vss}
C {capa.sym} 1200 1400 0 0 {name=cw10 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l157 lab=dn}
C {lab_pin.sym} 1200 1430 0 0 {name=l158 lab=vss}
C {capa.sym} 1800 1400 0 0 {name=cw11 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 1370 0 0 {name=l159 lab=dnb}
C {lab_pin.sym} 1800 1430 0 0 {name=l160 lab=vss}
C {capa.sym} 2400 1400 0 0 {name=cw12 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2400 1370 0 0 {name=l161 lab=both1}
C {lab_pin.sym} 2400 1430 0 0 {name=l162 lab=vss}
C {capa.sym} 3000 1400 0 0 {name=cw13 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3000 1370 0 0 {name=l163 lab=both}
C {lab_pin.sym} 3000 1430 0 0 {name=l164 lab=vss}
C {capa.sym} 0 1600 0 0 {name=cw14 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l165 lab=del1}
C {lab_pin.sym} 0 1630 0 0 {name=l166 lab=vss}
C {capa.sym} 600 1600 0 0 {name=cw15 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 1570 0 0 {name=l167 lab=del2}
C {lab_pin.sym} 600 1630 0 0 {name=l168 lab=vss}
C {capa.sym} 1200 1600 0 0 {name=cw16 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l169 lab=rstn1}
C {lab_pin.sym} 1200 1630 0 0 {name=l170 lab=vss}
C {capa.sym} 1800 1600 0 0 {name=cw17 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 1570 0 0 {name=l171 lab=rstn}
C {lab_pin.sym} 1800 1630 0 0 {name=l172 lab=vss}
C {capa.sym} 2400 1600 0 0 {name=cw18 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2400 1570 0 0 {name=l173 lab=rsti}
C {lab_pin.sym} 2400 1630 0 0 {name=l174 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=fdiv}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=rst}
C {opin.sym} -400 -180 0 0 {name=p4 lab=up}
C {opin.sym} -400 -160 0 0 {name=p5 lab=upb}
C {opin.sym} -400 -140 0 0 {name=p6 lab=dn}
C {opin.sym} -400 -120 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 -100 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}

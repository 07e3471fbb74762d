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
T {minimum inverter} -20 45 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=mni model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {minimum inverter} 580 45 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=mpi0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=selb0}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=sel0}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vdd}
T {minimum inverter} 1180 45 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=mni0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=selb0}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=sel0}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vss}
T {minimum inverter} 1780 45 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=mpi1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=selb1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=sel1}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
T {minimum inverter} -20 245 0 0 0.2 0.2 {}
C {nfet.sym} 600 200 0 0 {name=mni1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=selb1}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=sel1}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
T {minimum inverter} 580 245 0 0 0.2 0.2 {}
C {pfet.sym} 1200 200 0 0 {name=mpi2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 170 0 0 {name=l25 lab=selb2}
C {lab_pin.sym} 1180 200 0 0 {name=l26 lab=sel2}
C {lab_pin.sym} 1220 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l28 lab=vdd}
T {minimum inverter} 1180 245 0 0 0.2 0.2 {}
C {nfet.sym} 1800 200 0 0 {name=mni2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 170 0 0 {name=l29 lab=selb2}
C {lab_pin.sym} 1780 200 0 0 {name=l30 lab=sel2}
C {lab_pin.sym} 1820 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l32 lab=vss}
T {minimum inverter} 1780 245 0 0 0.2 0.2 {}
T {SUPPLY DIVIDER} -20 400 0 0 0.4 0.4 {}
C {pfet.sym} 0 500 0 0 {name=mpdv model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=dtop}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 20 530 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=vdd}
T {rvt divider head: low leakage when off, 32 fins: small against rd} -20 545 0 0 0.2 0.2 {}
C {res.sym} 600 500 0 0 {name=rtop value="\{1.8k*rspread\}" m=1}
C {lab_pin.sym} 600 470 0 0 {name=l37 lab=dtop}
C {lab_pin.sym} 600 530 0 0 {name=l38 lab=tap}
T {1.8 k, the filter's kind: 30 uA moves tap 27 mV} 580 545 0 0 0.2 0.2 {}
C {res.sym} 1200 500 0 0 {name=rbot value="\{1.8k*rspread\}" m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l39 lab=tap}
C {lab_pin.sym} 1200 530 0 0 {name=l40 lab=dbot}
T {equal to rtop: tap at mid-supply} 1180 545 0 0 0.2 0.2 {}
C {nfet.sym} 1800 500 0 0 {name=mndv model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1820 470 0 0 {name=l41 lab=dbot}
C {lab_pin.sym} 1780 500 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1820 530 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1820 500 0 0 {name=l44 lab=vss}
T {rvt divider foot, matched to the head} 1780 545 0 0 0.2 0.2 {}
C {res.sym} 2400 500 0 0 {name=rhold1 value="\{300k*rspread\}" m=1}
C {lab_pin.sym} 2400 470 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2400 530 0 0 {name=l140 lab=tap}
C {res.sym} 3000 500 0 0 {name=rhold2 value="\{300k*rspread\}" m=1}
C {lab_pin.sym} 3000 470 0 0 {name=l141 lab=tap}
C {lab_pin.sym} 3000 530 0 0 {name=l142 lab=vss}
T {Hold tap near mid-supply while the divider is off. Left floating, the leakage of the
legs and the head pulls it to 0.57 V at ss and 105 C, where the pass gates lose their
reverse gate bias and pass about 50 nA into vctrl and vz.} 2380 380 0 0 0.2 0.2 {}
T {300 k each: about 1 uA, 0.6 % off the tap step} 2380 545 0 0 0.2 0.2 {}
T {TAP CURRENT} -20 700 0 0 0.4 0.4 {}
T {itap: 4 times the pump's base of 8 units, sunk by its tap copy} -20 845 0 0 0.2 0.2 {}
T {The step comes from the pump's own chain, so a tap step scales with Icp R and the trim sees the pump's mismatch.} -20 870 0 0 0.2 0.2 {}
C {nfet.sym} 600 800 0 0 {name=mnfe model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 620 770 0 0 {name=l49 lab=pg}
C {lab_pin.sym} 580 800 0 0 {name=l50 lab=en}
C {lab_pin.sym} 620 830 0 0 {name=l51 lab=itap}
C {lab_pin.sym} 620 800 0 0 {name=l52 lab=vss}
T {enable, scaled with the 40 uA} 580 845 0 0 0.2 0.2 {}
C {pfet.sym} 1200 800 0 0 {name=mpg model=pmos_lvt l=40n nfin=20}
C {lab_pin.sym} 1220 770 0 0 {name=l53 lab=pg}
C {lab_pin.sym} 1180 800 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 1220 830 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l56 lab=vdd}
T {PMOS diode, 40 uA at tt: 2 uA a fin as the legs, and 3.4 mV of offset
against Icp, which it does not share} 1180 845 0 0 0.2 0.2 {}
C {pfet.sym} 1800 800 0 0 {name=mpgoff model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 770 0 0 {name=l57 lab=pg}
C {lab_pin.sym} 1780 800 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1820 830 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 800 0 0 {name=l60 lab=vdd}
T {legs off when disabled} 1780 845 0 0 0.2 0.2 {}
T {SOURCE LEGS} -20 1000 0 0 0.4 0.4 {}
C {pfet.sym} 0 1100 0 0 {name=mp0 model=pmos_lvt l=40n nfin=15}
C {lab_pin.sym} 20 1070 0 0 {name=l61 lab=s0}
C {lab_pin.sym} -20 1100 0 0 {name=l62 lab=pg}
C {lab_pin.sym} 20 1130 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l64 lab=vdd}
T {30 uA: one step} -20 1145 0 0 0.2 0.2 {}
C {pfet.sym} 600 1100 0 0 {name=mps0 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 620 1070 0 0 {name=l65 lab=tap}
C {lab_pin.sym} 580 1100 0 0 {name=l66 lab=selb0}
C {lab_pin.sym} 620 1130 0 0 {name=l67 lab=s0}
C {lab_pin.sym} 620 1100 0 0 {name=l68 lab=vdd}
T {rvt sel0 switch: off leakage of the legs into tap} 580 1145 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1100 0 0 {name=mp1 model=pmos_lvt l=40n nfin=30}
C {lab_pin.sym} 1220 1070 0 0 {name=l69 lab=s1}
C {lab_pin.sym} 1180 1100 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 1220 1130 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 1100 0 0 {name=l72 lab=vdd}
T {60 uA: two steps} 1180 1145 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1100 0 0 {name=mps1 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1820 1070 0 0 {name=l73 lab=tap}
C {lab_pin.sym} 1780 1100 0 0 {name=l74 lab=selb1}
C {lab_pin.sym} 1820 1130 0 0 {name=l75 lab=s1}
C {lab_pin.sym} 1820 1100 0 0 {name=l76 lab=vdd}
T {rvt sel1 switch} 1780 1145 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1100 0 0 {name=mp2 model=pmos_lvt l=40n nfin=60}
C {lab_pin.sym} 2420 1070 0 0 {name=l77 lab=s2}
C {lab_pin.sym} 2380 1100 0 0 {name=l78 lab=pg}
C {lab_pin.sym} 2420 1130 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2420 1100 0 0 {name=l80 lab=vdd}
T {120 uA: four steps} 2380 1145 0 0 0.2 0.2 {}
C {pfet.sym} 3000 1100 0 0 {name=mps2 model=pmos_rvt l=20n nfin=24}
C {lab_pin.sym} 3020 1070 0 0 {name=l81 lab=tap}
C {lab_pin.sym} 2980 1100 0 0 {name=l82 lab=selb2}
C {lab_pin.sym} 3020 1130 0 0 {name=l83 lab=s2}
C {lab_pin.sym} 3020 1100 0 0 {name=l84 lab=vdd}
T {rvt sel2 switch} 2980 1145 0 0 0.2 0.2 {}
T {SINK} -20 1300 0 0 0.4 0.4 {}
C {nfet.sym} 0 1400 0 0 {name=mns model=nmos_lvt l=40n nfin=45}
C {lab_pin.sym} 20 1370 0 0 {name=l85 lab=ns}
C {lab_pin.sym} -20 1400 0 0 {name=l86 lab=ibn}
C {lab_pin.sym} 20 1430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l88 lab=vss}
T {90 uA: three steps down, so sel = 3 is the centre} -20 1445 0 0 0.2 0.2 {}
C {nfet.sym} 600 1400 0 0 {name=mnse model=nmos_rvt l=20n nfin=24}
C {lab_pin.sym} 620 1370 0 0 {name=l89 lab=tap}
C {lab_pin.sym} 580 1400 0 0 {name=l90 lab=en}
C {lab_pin.sym} 620 1430 0 0 {name=l91 lab=ns}
C {lab_pin.sym} 620 1400 0 0 {name=l92 lab=vss}
T {rvt enable: the sink stays biased, so this alone stops leakage} 580 1445 0 0 0.2 0.2 {}
T {PASS GATES} -20 1600 0 0 0.4 0.4 {}
C {nfet.sym} 0 1700 0 0 {name=mnt1 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 1670 0 0 {name=l93 lab=vctrl}
C {lab_pin.sym} -20 1700 0 0 {name=l94 lab=en}
C {lab_pin.sym} 20 1730 0 0 {name=l95 lab=tap}
C {lab_pin.sym} 20 1700 0 0 {name=l96 lab=vss}
T {slvt pass gate: little overdrive at mid-supply} -20 1745 0 0 0.2 0.2 {}
C {pfet.sym} 600 1700 0 0 {name=mpt1 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 620 1670 0 0 {name=l97 lab=vctrl}
C {lab_pin.sym} 580 1700 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 620 1730 0 0 {name=l99 lab=tap}
C {lab_pin.sym} 620 1700 0 0 {name=l100 lab=vdd}
T {slvt pass gate} 580 1745 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1700 0 0 {name=mnt2 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1220 1670 0 0 {name=l101 lab=vz}
C {lab_pin.sym} 1180 1700 0 0 {name=l102 lab=en}
C {lab_pin.sym} 1220 1730 0 0 {name=l103 lab=tap}
C {lab_pin.sym} 1220 1700 0 0 {name=l104 lab=vss}
T {slvt pass gate} 1180 1745 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1700 0 0 {name=mpt2 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1820 1670 0 0 {name=l105 lab=vz}
C {lab_pin.sym} 1780 1700 0 0 {name=l106 lab=enb}
C {lab_pin.sym} 1820 1730 0 0 {name=l107 lab=tap}
C {lab_pin.sym} 1820 1700 0 0 {name=l108 lab=vdd}
T {slvt pass gate} 1780 1745 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 1900 0 0 0.4 0.4 {}
C {capa.sym} 0 2000 0 0 {name=cw0 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l109 lab=enb}
C {lab_pin.sym} 0 2030 0 0 {name=l110 lab=vss}
C {capa.sym} 300 2000 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 300 1970 0 0 {name=l111 lab=selb0}
C {lab_pin.sym} 300 2030 0 0 {name=l112 lab=vss}
C {capa.sym} 600 2000 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 1970 0 0 {name=l113 lab=selb1}
C {lab_pin.sym} 600 2030 0 0 {name=l114 lab=vss}
C {capa.sym} 900 2000 0 0 {name=cw3 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 900 1970 0 0 {name=l115 lab=selb2}
C {lab_pin.sym} 900 2030 0 0 {name=l116 lab=vss}
C {capa.sym} 1200 2000 0 0 {name=cw4 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l117 lab=dtop}
C {lab_pin.sym} 1200 2030 0 0 {name=l118 lab=vss}
C {capa.sym} 1500 2000 0 0 {name=cw5 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1500 1970 0 0 {name=l119 lab=dbot}
C {lab_pin.sym} 1500 2030 0 0 {name=l120 lab=vss}
C {capa.sym} 2100 2000 0 0 {name=cw7 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2100 1970 0 0 {name=l123 lab=pg}
C {lab_pin.sym} 2100 2030 0 0 {name=l124 lab=vss}
C {capa.sym} 0 2200 0 0 {name=cw8 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l125 lab=s0}
C {lab_pin.sym} 0 2230 0 0 {name=l126 lab=vss}
C {capa.sym} 300 2200 0 0 {name=cw9 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 300 2170 0 0 {name=l127 lab=tap}
C {lab_pin.sym} 300 2230 0 0 {name=l128 lab=vss}
C {capa.sym} 600 2200 0 0 {name=cw10 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 2170 0 0 {name=l129 lab=s1}
C {lab_pin.sym} 600 2230 0 0 {name=l130 lab=vss}
C {capa.sym} 900 2200 0 0 {name=cw11 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 900 2170 0 0 {name=l131 lab=s2}
C {lab_pin.sym} 900 2230 0 0 {name=l132 lab=vss}
C {capa.sym} 1200 2200 0 0 {name=cw12 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 2170 0 0 {name=l133 lab=ns}
C {lab_pin.sym} 1200 2230 0 0 {name=l134 lab=vss}
C {capa.sym} 1500 2200 0 0 {name=cw13 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1500 2170 0 0 {name=l135 lab=vctrl}
C {lab_pin.sym} 1500 2230 0 0 {name=l136 lab=vss}
C {capa.sym} 1800 2200 0 0 {name=cw14 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 2170 0 0 {name=l137 lab=vz}
C {lab_pin.sym} 1800 2230 0 0 {name=l138 lab=vss}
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

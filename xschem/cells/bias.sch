v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START-UP} 0 -340 0 0 0.4 0.4 {}
C {pfet.sym} 100 -170 2 1 {name=mps1 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 120 -200 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -170 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=vdd}
T {weak pull-up, off when disabled} 150 -190 0 0 0.2 0.2 {}
N 120 -140 120 -110 {lab=kickp}
C {lab_pin.sym} 120 -125 0 1 {name=l4 lab=kickp}
C {pfet.sym} 100 -80 2 1 {name=mps2 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 80 -80 0 0 {name=l5 lab=ibn}
C {lab_pin.sym} 120 -80 0 0 {name=l6 lab=vdd}
T {weak: under 1 uA once running} 150 -100 0 0 0.2 0.2 {}
N 120 -50 120 -35 {lab=kick}
N 120 -35 120 -20 {lab=kick}
N 120 -35 320 -35 {lab=kick}
N 320 -35 320 -20 {lab=kick}
N 320 -35 440 -35 {lab=kick}
N 440 -35 440 10 {lab=kick}
N 440 10 480 10 {lab=kick}
C {lab_pin.sym} 440 -35 0 1 {name=l7 lab=kick}
C {nfet.sym} 100 10 0 0 {name=mnk model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 10 0 0 {name=l8 lab=ibn}
C {lab_pin.sym} 120 10 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 120 40 0 0 {name=l10 lab=vss}
T {beats mps2 once ibn is up} 40 60 0 0 0.2 0.2 {}
C {nfet.sym} 300 10 0 0 {name=mnk2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 10 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 320 10 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 320 40 0 0 {name=l13 lab=vss}
T {holds kick low when disabled} 240 80 0 0 0.2 0.2 {}
C {nfet.sym} 500 10 0 0 {name=mns model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 -20 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 520 10 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 40 0 0 {name=l16 lab=vss}
T {kick into pg} 480 60 0 0 0.2 0.2 {}

T {BETA MULTIPLIER} 700 -340 0 0 0.4 0.4 {}
C {res.sym} 820 -250 0 0 {name=rs1 value="\{39k*rspread\}" m=1}
C {lab_pin.sym} 820 -280 0 0 {name=l17 lab=vdd}
T {39 k: 0.16 V, so mp1 and mp2 match through it} 850 -270 0 0 0.2 0.2 {}
N 820 -220 820 -200 {lab=s1}
C {lab_pin.sym} 820 -220 0 1 {name=l81 lab=s1}
C {pfet.sym} 800 -170 2 1 {name=mp1 model=pmos_lvt l=40n nfin=40}
C {lab_pin.sym} 820 -170 0 0 {name=l18 lab=vdd}
T {40 fins at 0.1 uA a fin} 850 -190 0 0 0.2 0.2 {}
N 820 -140 820 -110 {lab=pg}
N 820 -110 820 -80 {lab=pg}
N 820 -110 760 -110 {lab=pg}
N 760 -110 760 -170 {lab=pg}
N 760 -170 780 -170 {lab=pg}
C {lab_pin.sym} 760 -110 0 0 {name=l19 lab=pg}
C {nfet.sym} 800 -50 0 0 {name=mn2 model=nmos_lvt l=40n nfin=1280}
C {lab_pin.sym} 780 -50 0 0 {name=l20 lab=ng}
C {lab_pin.sym} 820 -50 0 0 {name=l21 lab=vss}
T {8 x mn1: 56 mV across rb at tt} 850 -70 0 0 0.2 0.2 {}
N 820 -20 820 10 {lab=deg}
C {lab_pin.sym} 820 10 0 1 {name=l84 lab=deg}
C {res.sym} 820 40 0 0 {name=rb value="\{14k*rspread\}" m=1}
C {lab_pin.sym} 820 70 0 0 {name=l22 lab=vss}
T {14 k: 4 uA a branch, 10 uA in a 5-fin load} 850 30 0 0 0.2 0.2 {}
C {res.sym} 1320 -250 0 0 {name=rs2 value="\{39k*rspread\}" m=1}
C {lab_pin.sym} 1320 -280 0 0 {name=l23 lab=vdd}
N 1320 -220 1320 -200 {lab=s2}
C {lab_pin.sym} 1320 -220 0 1 {name=l82 lab=s2}
C {pfet.sym} 1300 -170 2 1 {name=mp2 model=pmos_lvt l=40n nfin=40}
C {lab_pin.sym} 1280 -170 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 1320 -170 0 0 {name=l25 lab=vdd}
T {as mp1: 1:1 core} 1350 -190 0 0 0.2 0.2 {}
N 1320 -140 1320 -110 {lab=ng}
N 1320 -110 1320 -80 {lab=ng}
N 1320 -110 1260 -110 {lab=ng}
N 1260 -110 1260 -50 {lab=ng}
N 1260 -50 1280 -50 {lab=ng}
C {lab_pin.sym} 1260 -110 0 0 {name=l26 lab=ng}
C {nfet.sym} 1300 -50 0 0 {name=mn1 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 1320 -20 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1320 -50 0 0 {name=l28 lab=vss}
T {160 fins at 25 nA a fin: 1.2 mV sigma} 1350 -70 0 0 0.2 0.2 {}

T {OUTPUT} 1900 -340 0 0 0.4 0.4 {}
C {res.sym} 1920 -250 0 0 {name=rs3 value="\{3k*rspread\}" m=1}
C {lab_pin.sym} 1920 -280 0 0 {name=l29 lab=vdd}
T {3 k: rs1 / 13, as mp3 to mp1} 1950 -270 0 0 0.2 0.2 {}
N 1920 -220 1920 -200 {lab=s3}
C {lab_pin.sym} 1920 -220 0 1 {name=l83 lab=s3}
C {pfet.sym} 1900 -170 2 1 {name=mp3 model=pmos_lvt l=40n nfin=520}
C {lab_pin.sym} 1880 -170 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 1920 -170 0 0 {name=l31 lab=vdd}
T {13 x mp1: 52 uA. With mp1 and mp3 at twice these fins,
the loop bench's operating point failed at ff.} 1950 -190 0 0 0.2 0.2 {}
N 1920 -140 1920 -110 {lab=ibn}
N 1920 -110 1920 -80 {lab=ibn}
N 1920 -110 1860 -110 {lab=ibn}
N 1860 -110 1860 -50 {lab=ibn}
N 1860 -50 1880 -50 {lab=ibn}
N 1920 -110 2000 -110 {lab=ibn}
C {lab_pin.sym} 2000 -110 0 1 {name=l32 lab=ibn}
C {capa.sym} 2060 -50 0 0 {name=cbn value="\{0.2p*cspread\}" m=1}
C {lab_pin.sym} 2060 -80 0 0 {name=l85 lab=ibn}
C {lab_pin.sym} 2060 -20 0 0 {name=l86 lab=vss}
T {0.2 pF: the start-up loop stalled the solver without it} 2090 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1900 -50 0 0 {name=mn3 model=nmos_lvt l=40n nfin=26}
C {lab_pin.sym} 1920 -20 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1920 -50 0 0 {name=l34 lab=vss}
T {2 uA a fin as in the loads, so a 5-fin load draws 10 uA.
26 fins hold its offset to 3 mV, and more would pass 60 uW at ff.} 1750 -10 0 0 0.2 0.2 {}
C {pfet.sym} 2500 -170 2 1 {name=mp4 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2520 -200 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2520 -170 0 0 {name=l36 lab=vdd}
N 2520 -140 2520 -110 {lab=ibp}
N 2520 -110 2520 -80 {lab=ibp}
N 2520 -110 2460 -110 {lab=ibp}
N 2460 -110 2460 -170 {lab=ibp}
N 2460 -170 2480 -170 {lab=ibp}
N 2520 -110 2600 -110 {lab=ibp}
C {lab_pin.sym} 2600 -110 0 1 {name=l37 lab=ibp}
T {ibp at 2 uA a fin for PMOS loads} 2550 -190 0 0 0.2 0.2 {}
C {nfet.sym} 2500 -50 0 0 {name=mn4 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2480 -50 0 0 {name=l38 lab=ibn}
C {lab_pin.sym} 2520 -20 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2520 -50 0 0 {name=l40 lab=vss}
T {2 uA from ibn} 2550 -70 0 0 0.2 0.2 {}

T {ENABLE} 0 160 0 0 0.4 0.4 {}
C {pfet.sym} 100 230 2 1 {name=mpi model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 200 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 120 230 0 0 {name=l42 lab=vdd}
N 80 230 60 230 {lab=en}
N 60 230 60 320 {lab=en}
N 60 320 80 320 {lab=en}
C {lab_pin.sym} 60 275 0 0 {name=l43 lab=en}
N 120 260 120 275 {lab=enb}
N 120 275 120 290 {lab=enb}
N 120 275 180 275 {lab=enb}
C {lab_pin.sym} 180 275 0 1 {name=l44 lab=enb}
C {nfet.sym} 100 320 0 0 {name=mni model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 320 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 120 350 0 0 {name=l46 lab=vss}
T {minimum inverter} 40 370 0 0 0.2 0.2 {}
C {pfet.sym} 400 230 2 1 {name=mpoff model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 200 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 380 230 0 0 {name=l48 lab=en}
C {lab_pin.sym} 420 230 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 420 260 0 0 {name=l50 lab=pg}
T {holds pg at vdd when off} 450 240 0 0 0.2 0.2 {}
C {nfet.sym} 800 320 0 0 {name=mnoff model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 290 0 0 {name=l51 lab=ng}
C {lab_pin.sym} 780 320 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 820 320 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 820 350 0 0 {name=l54 lab=vss}
T {holds ng at vss when off} 850 300 0 0 0.2 0.2 {}
C {nfet.sym} 1200 320 0 0 {name=mnoff2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 290 0 0 {name=l55 lab=ibn}
C {lab_pin.sym} 1180 320 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 1220 320 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1220 350 0 0 {name=l58 lab=vss}
T {holds ibn at vss when off} 1250 300 0 0 0.2 0.2 {}

T {WIRE LOADS} 0 480 0 0 0.4 0.4 {}
C {capa.sym} 0 580 0 0 {name=cw0 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 550 0 0 {name=l59 lab=ibn}
C {lab_pin.sym} 0 610 0 0 {name=l60 lab=vss}
C {capa.sym} 200 580 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 200 550 0 0 {name=l61 lab=ibp}
C {lab_pin.sym} 200 610 0 0 {name=l62 lab=vss}
C {capa.sym} 400 580 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 400 550 0 0 {name=l63 lab=deg}
C {lab_pin.sym} 400 610 0 0 {name=l64 lab=vss}
C {capa.sym} 600 580 0 0 {name=cw3 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 550 0 0 {name=l65 lab=enb}
C {lab_pin.sym} 600 610 0 0 {name=l66 lab=vss}
C {capa.sym} 800 580 0 0 {name=cw4 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 800 550 0 0 {name=l67 lab=kickp}
C {lab_pin.sym} 800 610 0 0 {name=l68 lab=vss}
C {capa.sym} 1000 580 0 0 {name=cw5 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1000 550 0 0 {name=l69 lab=kick}
C {lab_pin.sym} 1000 610 0 0 {name=l70 lab=vss}
C {capa.sym} 1200 580 0 0 {name=cw6 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 550 0 0 {name=l71 lab=pg}
C {lab_pin.sym} 1200 610 0 0 {name=l72 lab=vss}
C {capa.sym} 1400 580 0 0 {name=cw7 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1400 550 0 0 {name=l73 lab=ng}
C {lab_pin.sym} 1400 610 0 0 {name=l74 lab=vss}
C {capa.sym} 1600 580 0 0 {name=cw8 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1600 550 0 0 {name=l75 lab=s1}
C {lab_pin.sym} 1600 610 0 0 {name=l76 lab=vss}
C {capa.sym} 1800 580 0 0 {name=cw9 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 550 0 0 {name=l77 lab=s2}
C {lab_pin.sym} 1800 610 0 0 {name=l78 lab=vss}
C {capa.sym} 2000 580 0 0 {name=cw10 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2000 550 0 0 {name=l79 lab=s3}
C {lab_pin.sym} 2000 610 0 0 {name=l80 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=en}
C {opin.sym} -400 -100 0 0 {name=p4 lab=ibn}
C {opin.sym} -400 -80 0 0 {name=p5 lab=ibp}

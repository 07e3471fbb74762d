v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The unit current is set by mnd against mnb (40 against 272 fins a device, four in series each),
1.22 uA at tt. The dn sink is mirrored from the DAC, and the DAC and its mirrors carry four times
the sink's current at 2 uA a fin, so that their offsets stay small against a step of the trim.
The servo sets the up source so that both currents cancel on the dump node between pulses.} -300 -640 0 0 0.3 0.3 {}
T {Each side turns its vctrl switch one gate before its dump switch, and an 8-fin gate drives
every switch gate, so both sides steer alike. Driving mpsd from up and mpsw from upb turned
the up dump off before its switch came on, and that gap charge gave near 5 ps of offset.} -300 -580 0 0 0.22 0.22 {}

T {PMOS DIODE} 250 -160 0 0 0.4 0.4 {}
C {pfet.sym} 320 -50 2 1 {name=mpd model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 340 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 300 -50 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 340 -50 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 340 -20 0 0 {name=l4 lab=vbp}
T {64 fins: takes the DAC, 2 uA a fin at mid code} 250 -120 0 0 0.2 0.2 {}
N 340 -20 340 120 {lab=vbp}

T {DN REFERENCE} 480 -160 0 0 0.4 0.4 {}
C {pfet.sym} 520 -50 2 1 {name=mpm model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 540 -80 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 500 -50 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 540 -50 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 -20 0 0 {name=l8 lab=vbn}
N 540 -20 540 50 {lab=vbn}
C {nfet.sym} 520 80 0 0 {name=mnb model=nmos_lvt l=40n nfin=272}
C {lab_pin.sym} 500 80 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 540 80 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 540 110 0 0 {name=l11 lab=nb1}
T {mnb1 to mnb3, the rest of the reference stack, drawn beside the sink stack they mirror} 1200 720 0 0 0.2 0.2 {}
C {nfet.sym} 1350 450 0 0 {name=mnb1 model=nmos_lvt l=40n nfin=272}
C {lab_pin.sym} 1370 420 0 0 {name=l400 lab=nb1}
C {lab_pin.sym} 1330 450 0 0 {name=l401 lab=vbn}
C {lab_pin.sym} 1370 450 0 0 {name=l402 lab=vss}
C {lab_pin.sym} 1370 480 0 0 {name=l403 lab=nb2}
C {nfet.sym} 1350 540 0 0 {name=mnb2 model=nmos_lvt l=40n nfin=272}
C {lab_pin.sym} 1370 510 0 0 {name=l404 lab=nb2}
C {lab_pin.sym} 1330 540 0 0 {name=l405 lab=vbn}
C {lab_pin.sym} 1370 540 0 0 {name=l406 lab=vss}
C {lab_pin.sym} 1370 570 0 0 {name=l407 lab=nb3}
C {nfet.sym} 1350 630 0 0 {name=mnb3 model=nmos_lvt l=40n nfin=272}
C {lab_pin.sym} 1370 600 0 0 {name=l408 lab=nb3}
C {lab_pin.sym} 1330 630 0 0 {name=l409 lab=vbn}
C {lab_pin.sym} 1370 630 0 0 {name=l410 lab=vss}
C {lab_pin.sym} 1370 660 0 0 {name=l411 lab=vss}
T {mpm as mpd; mnb to mnb3 as mnd to mnd3 at 6.8 times the fins, so both stacks run at one
density} 580 90 0 0 0.2 0.2 {}

T {CURRENT DAC} -40 200 0 0 0.4 0.4 {}
T {TAP COPY} 480 520 0 0 0.4 0.4 {}
C {nfet.sym} 520 620 0 0 {name=mtap model=nmos_lvt l=40n nfin=78}
C {lab_pin.sym} 540 590 0 0 {name=l180 lab=itap}
C {lab_pin.sym} 500 620 0 0 {name=l181 lab=ibn}
C {lab_pin.sym} 540 620 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 540 650 0 0 {name=l183 lab=vss}
T {78 fins of ibn, 157 uA: the string's only source in the trim and in lock alike. It copies ibn
and never the code legs, so the taps stay put when the pump is enabled or the code moves.} 580 630 0 0 0.2 0.2 {}
C {nfet.sym} 320 150 0 0 {name=men model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 300 150 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 340 150 0 0 {name=l13 lab=vss}
T {always on: DAC runs with the bias} 400 160 0 0 0.2 0.2 {}
N 340 180 340 210 {lab=dsum}
C {lab_pin.sym} 340 210 0 0 {name=l176 lab=dsum}
N 20 250 100 250 {lab=dsum}
N 180 250 340 250 {lab=dcode}
N 340 250 500 250 {lab=dcode}
N 500 250 660 250 {lab=dcode}
C {lab_pin.sym} 660 250 2 0 {name=l185 lab=dcode}
C {lab_pin.sym} 20 250 0 0 {name=l14 lab=dsum}
C {nfet.sym} 180 200 0 0 {name=mce model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 200 170 0 0 {name=l177 lab=dsum}
C {lab_pin.sym} 160 200 0 0 {name=l178 lab=en}
C {lab_pin.sym} 200 200 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 200 230 0 0 {name=l184 lab=dcode}
T {code legs off while the pump is off} -40 90 0 0 0.2 0.2 {}

C {nfet.sym} 0 300 0 0 {name=msb model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} -20 300 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
N 20 270 20 250 {lab=dsum}
N 20 330 20 370 {lab=lb}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=lb}
C {nfet.sym} 0 400 0 0 {name=mdb model=nmos_lvt l=40n nfin=32}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=ibn}
C {lab_pin.sym} 20 400 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 430 0 0 {name=l20 lab=vss}
T {always on: drop of a code switch} -60 450 0 0 0.2 0.2 {}
T {base of 8 units, 2 uA a fin, four fins a unit} -60 470 0 0 0.2 0.2 {}

C {nfet.sym} 160 300 0 0 {name=ms0 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 140 300 0 0 {name=l21 lab=code0}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=vss}
N 180 270 180 250 {lab=dcode}
N 180 330 180 370 {lab=l0}
C {lab_pin.sym} 180 330 0 0 {name=l23 lab=l0}
C {nfet.sym} 160 400 0 0 {name=md0 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 140 400 0 0 {name=l24 lab=ibn}
C {lab_pin.sym} 180 400 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 180 430 0 0 {name=l26 lab=vss}
T {1 unit} 160 450 0 0 0.2 0.2 {}

C {nfet.sym} 320 300 0 0 {name=ms1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 300 300 0 0 {name=l27 lab=code1}
C {lab_pin.sym} 340 300 0 0 {name=l28 lab=vss}
N 340 270 340 250 {lab=dcode}
N 340 330 340 370 {lab=l1}
C {lab_pin.sym} 340 330 0 0 {name=l29 lab=l1}
C {nfet.sym} 320 400 0 0 {name=md1 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 300 400 0 0 {name=l30 lab=ibn}
C {lab_pin.sym} 340 400 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 340 430 0 0 {name=l32 lab=vss}
T {2 units} 320 450 0 0 0.2 0.2 {}

C {nfet.sym} 480 300 0 0 {name=ms2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 460 300 0 0 {name=l33 lab=code2}
C {lab_pin.sym} 500 300 0 0 {name=l34 lab=vss}
N 500 270 500 250 {lab=dcode}
N 500 330 500 370 {lab=l2}
C {lab_pin.sym} 500 330 0 0 {name=l35 lab=l2}
C {nfet.sym} 480 400 0 0 {name=md2 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 460 400 0 0 {name=l36 lab=ibn}
C {lab_pin.sym} 500 400 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 500 430 0 0 {name=l38 lab=vss}
T {4 units} 480 450 0 0 0.2 0.2 {}

C {nfet.sym} 640 300 0 0 {name=ms3 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 620 300 0 0 {name=l39 lab=code3}
C {lab_pin.sym} 660 300 0 0 {name=l40 lab=vss}
N 660 270 660 250 {lab=dcode}
N 660 330 660 370 {lab=l3}
C {lab_pin.sym} 660 330 0 0 {name=l41 lab=l3}
C {nfet.sym} 640 400 0 0 {name=md3 model=nmos_lvt l=40n nfin=32}
C {lab_pin.sym} 620 400 0 0 {name=l42 lab=ibn}
C {lab_pin.sym} 660 400 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 660 430 0 0 {name=l44 lab=vss}
T {8 units, each code switch sized as its leg} 640 450 0 0 0.2 0.2 {}

T {ENABLE} 800 -540 0 0 0.4 0.4 {}
C {pfet.sym} 850 -450 2 1 {name=mpi model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 870 -480 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 830 -450 0 0 {name=l46 lab=en}
C {lab_pin.sym} 870 -450 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 870 -420 0 0 {name=l48 lab=enb}
N 870 -420 870 -380 {lab=enb}
C {nfet.sym} 850 -350 0 0 {name=mni model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 830 -350 0 0 {name=l49 lab=en}
C {lab_pin.sym} 870 -350 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 870 -320 0 0 {name=l51 lab=vss}
T {minimum inverter: en and enb are static} 800 -300 0 0 0.2 0.2 {}
T {A disabled pump steers both sources into the dump, so the servo stays settled
through calibration and nothing moves at enable.} 1000 -480 0 0 0.2 0.2 {}

T {UP DRIVERS} 800 -260 0 0 0.4 0.4 {}
C {pfet.sym} 850 -200 2 1 {name=mpua model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 870 -230 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 830 -200 0 0 {name=l53 lab=up}
C {lab_pin.sym} 870 -200 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 870 -170 0 0 {name=l55 lab=gup}
C {pfet.sym} 1000 -200 2 1 {name=mpue model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 -230 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l57 lab=en}
C {lab_pin.sym} 1020 -200 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1020 -170 0 0 {name=l59 lab=gup}
N 870 -170 870 -130 {lab=gup}
C {nfet.sym} 850 -100 0 0 {name=mnua model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 830 -100 0 0 {name=l60 lab=up}
C {lab_pin.sym} 870 -100 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 870 -70 0 0 {name=l62 lab=nua}
N 870 -70 870 -30 {lab=nua}
C {nfet.sym} 850 0 0 0 {name=mnue model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 830 0 0 0 {name=l63 lab=en}
C {lab_pin.sym} 870 0 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 870 30 0 0 {name=l65 lab=vss}
T {gup: NAND of up and en} 800 50 0 0 0.2 0.2 {}

C {pfet.sym} 1150 -200 2 1 {name=mpda model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1170 -230 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1130 -200 0 0 {name=l67 lab=enb}
C {lab_pin.sym} 1170 -200 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1170 -170 0 0 {name=l69 lab=pda}
N 1170 -170 1170 -130 {lab=pda}
C {pfet.sym} 1150 -100 2 1 {name=mpdb model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1130 -100 0 0 {name=l70 lab=upb}
C {lab_pin.sym} 1170 -100 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1170 -70 0 0 {name=l72 lab=gupd}
N 1170 -70 1170 -30 {lab=gupd}
C {nfet.sym} 1150 0 0 0 {name=mnda model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1130 0 0 0 {name=l73 lab=upb}
C {lab_pin.sym} 1170 0 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1170 30 0 0 {name=l75 lab=vss}
C {nfet.sym} 1300 0 0 0 {name=mnde model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1320 -30 0 0 {name=l76 lab=gupd}
C {lab_pin.sym} 1280 0 0 0 {name=l77 lab=enb}
C {lab_pin.sym} 1320 0 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1320 30 0 0 {name=l79 lab=vss}
T {gupd: NOR of upb and enb} 1100 50 0 0 0.2 0.2 {}
T {8 fins, stacks at 16: the switch edge within a few ps, same load on all four ports} 800 80 0 0 0.2 0.2 {}

T {DN DRIVERS} 800 200 0 0 0.4 0.4 {}
C {pfet.sym} 850 300 2 1 {name=mpba model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 870 270 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 830 300 0 0 {name=l81 lab=dn}
C {lab_pin.sym} 870 300 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 870 330 0 0 {name=l83 lab=bd}
C {pfet.sym} 1000 300 2 1 {name=mpbe model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 270 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l85 lab=en}
C {lab_pin.sym} 1020 300 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1020 330 0 0 {name=l87 lab=bd}
N 870 330 870 370 {lab=bd}
C {nfet.sym} 850 400 0 0 {name=mnba model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 830 400 0 0 {name=l88 lab=dn}
C {lab_pin.sym} 870 400 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 870 430 0 0 {name=l90 lab=nba}
N 870 430 870 470 {lab=nba}
C {nfet.sym} 850 500 0 0 {name=mnbe model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 830 500 0 0 {name=l91 lab=en}
C {lab_pin.sym} 870 500 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 870 530 0 0 {name=l93 lab=vss}
T {bd: NAND of dn and en} 800 550 0 0 0.2 0.2 {}
C {pfet.sym} 1150 300 2 1 {name=mpgd model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1170 270 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1130 300 0 0 {name=l95 lab=bd}
C {lab_pin.sym} 1170 300 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1170 330 0 0 {name=l97 lab=gdn}
N 1170 330 1170 370 {lab=gdn}
C {nfet.sym} 1150 400 0 0 {name=mngd model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1130 400 0 0 {name=l98 lab=bd}
C {lab_pin.sym} 1170 400 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1170 430 0 0 {name=l100 lab=vss}

C {pfet.sym} 850 650 2 1 {name=mpca model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 870 620 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 830 650 0 0 {name=l102 lab=enb}
C {lab_pin.sym} 870 650 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 870 680 0 0 {name=l104 lab=pca}
N 870 680 870 720 {lab=pca}
C {pfet.sym} 850 750 2 1 {name=mpcb model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 830 750 0 0 {name=l105 lab=dnb}
C {lab_pin.sym} 870 750 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 870 780 0 0 {name=l107 lab=bdb}
N 870 780 870 820 {lab=bdb}
C {nfet.sym} 850 850 0 0 {name=mnca model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 830 850 0 0 {name=l108 lab=dnb}
C {lab_pin.sym} 870 850 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 870 880 0 0 {name=l110 lab=vss}
C {nfet.sym} 1000 850 0 0 {name=mnce model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 820 0 0 {name=l111 lab=bdb}
C {lab_pin.sym} 980 850 0 0 {name=l112 lab=enb}
C {lab_pin.sym} 1020 850 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1020 880 0 0 {name=l114 lab=vss}
T {bdb: NOR of dnb and enb} 800 900 0 0 0.2 0.2 {}
C {pfet.sym} 1150 650 2 1 {name=mpgdb model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1170 620 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1130 650 0 0 {name=l116 lab=bdb}
C {lab_pin.sym} 1170 650 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1170 680 0 0 {name=l118 lab=gdnd}
N 1170 680 1170 720 {lab=gdnd}
C {nfet.sym} 1150 750 0 0 {name=mngdb model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1130 750 0 0 {name=l119 lab=bdb}
C {lab_pin.sym} 1170 750 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1170 780 0 0 {name=l121 lab=vss}
T {8 fins, as the up drivers} 1100 800 0 0 0.2 0.2 {}

T {UP SOURCE} 1500 -260 0 0 0.4 0.4 {}
C {pfet.sym} 1550 -150 2 1 {name=mpu model=pmos_slvt l=40n nfin=10}
C {lab_pin.sym} 1570 -180 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1530 -150 0 0 {name=l123 lab=vbpup}
C {lab_pin.sym} 1570 -150 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 1570 -120 0 0 {name=l125 lab=pu}
T {slvt, 10 fins: its gate sits near 0.42 V,} 1600 -160 0 0 0.2 0.2 {}
T {inside the follower's range at vctrl = vdd - 0.2 V} 1600 -140 0 0 0.2 0.2 {}
N 1570 -120 1570 -30 {lab=pu}
N 1570 -80 1770 -80 {lab=pu}
N 1770 -80 1770 -30 {lab=pu}

T {SWITCHES} 1500 -60 0 0 0.4 0.4 {}
C {pfet.sym} 1550 0 2 1 {name=mpsd model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1530 0 0 0 {name=l126 lab=gupd}
C {lab_pin.sym} 1570 0 0 0 {name=l127 lab=vdd}
C {pfet.sym} 1750 0 2 1 {name=mpsw model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1730 0 0 0 {name=l128 lab=gup}
C {lab_pin.sym} 1770 0 0 0 {name=l129 lab=vdd}
T {slvt, 4 fins: light gates and drains} 1800 -30 0 0 0.2 0.2 {}
N 1570 30 1570 75 {lab=dump}
N 1570 75 1570 120 {lab=dump}
C {lab_pin.sym} 1570 75 0 0 {name=l130 lab=dump}
N 1770 30 1770 75 {lab=vctrl}
N 1770 75 1770 120 {lab=vctrl}
N 1770 75 1950 75 {lab=vctrl}
C {nfet.sym} 1550 150 0 0 {name=mnsd model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1530 150 0 0 {name=l131 lab=gdnd}
C {lab_pin.sym} 1570 150 0 0 {name=l132 lab=vss}
C {nfet.sym} 1750 150 0 0 {name=mnsw model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1730 150 0 0 {name=l133 lab=gdn}
C {lab_pin.sym} 1770 150 0 0 {name=l134 lab=vss}
N 1570 180 1570 230 {lab=nd}
N 1770 180 1770 230 {lab=nd}
N 1570 230 1770 230 {lab=nd}
N 1570 230 1570 270 {lab=nd}
C {lab_pin.sym} 1770 230 0 0 {name=l135 lab=nd}

T {DN SINK} 1500 380 0 0 0.4 0.4 {}
C {nfet.sym} 1550 300 0 0 {name=mnd model=nmos_lvt l=40n nfin=40}
C {lab_pin.sym} 1530 300 0 0 {name=l136 lab=vbn}
C {lab_pin.sym} 1570 300 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1570 330 0 0 {name=l138 lab=nd1}
C {nfet.sym} 1550 450 0 0 {name=mnd1 model=nmos_lvt l=40n nfin=40}
C {lab_pin.sym} 1570 420 0 0 {name=l420 lab=nd1}
C {lab_pin.sym} 1530 450 0 0 {name=l421 lab=vbn}
C {lab_pin.sym} 1570 450 0 0 {name=l422 lab=vss}
C {lab_pin.sym} 1570 480 0 0 {name=l423 lab=nd2}
C {nfet.sym} 1550 550 0 0 {name=mnd2 model=nmos_lvt l=40n nfin=40}
C {lab_pin.sym} 1570 520 0 0 {name=l424 lab=nd2}
C {lab_pin.sym} 1530 550 0 0 {name=l425 lab=vbn}
C {lab_pin.sym} 1570 550 0 0 {name=l426 lab=vss}
C {lab_pin.sym} 1570 580 0 0 {name=l427 lab=nd3}
C {nfet.sym} 1550 650 0 0 {name=mnd3 model=nmos_lvt l=40n nfin=40}
C {lab_pin.sym} 1570 620 0 0 {name=l428 lab=nd3}
C {lab_pin.sym} 1530 650 0 0 {name=l429 lab=vbn}
C {lab_pin.sym} 1570 650 0 0 {name=l430 lab=vss}
C {lab_pin.sym} 1570 680 0 0 {name=l431 lab=vss}
T {Four 40-fin devices in series, a 160 nm sink in kit lengths at the DAC's density. More fins at
one length would lower the density and raise gm/Id, which gives back most of what the area buys.} 1600 310 0 0 0.2 0.2 {}

C {capa.sym} 1900 300 0 0 {name=cdump value="\{1p*cspread\}" m=1}
C {lab_pin.sym} 1900 270 0 0 {name=l139 lab=dump}
C {lab_pin.sym} 1900 330 0 0 {name=l140 lab=vss}
T {1 pF: the servo's integrator, and a 200 ps pulse of one side moves dump by 3 mV} 1850 350 0 0 0.2 0.2 {}

T {SERVO} 2100 -260 0 0 0.4 0.4 {}
C {pfet.sym} 2150 0 2 1 {name=mla model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 2170 -30 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 2130 0 0 0 {name=l142 lab=fm}
C {lab_pin.sym} 2170 0 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2170 30 0 0 {name=l144 lab=fm}
C {pfet.sym} 2350 0 2 1 {name=mlb model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 2370 -30 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 2330 0 0 0 {name=l146 lab=fm}
C {lab_pin.sym} 2370 0 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 2370 30 0 0 {name=l148 lab=ao}
T {slvt mirror load: fm sits near ao, so the pair carries no built-in offset} 2100 -60 0 0 0.2 0.2 {}
N 2170 30 2170 120 {lab=fm}
N 2370 30 2370 120 {lab=ao}
C {nfet.sym} 2150 150 0 0 {name=mia model=nmos_slvt l=40n nfin=16}
C {lab_pin.sym} 2130 150 0 0 {name=l149 lab=dump}
C {lab_pin.sym} 2170 150 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 2170 180 0 0 {name=l151 lab=st}
C {nfet.sym} 2350 150 0 0 {name=mib model=nmos_slvt l=40n nfin=16}
C {lab_pin.sym} 2330 150 0 0 {name=l152 lab=vctrl}
C {lab_pin.sym} 2370 150 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 2370 180 0 0 {name=l154 lab=st}
T {slvt, 16 fins at 1 uA: the tail keeps its headroom at vctrl = 0.2 V, offset sigma 5 mV} 2100 210 0 0 0.2 0.2 {}
N 2170 180 2170 230 {lab=st}
N 2170 230 2370 230 {lab=st}
N 2370 180 2370 230 {lab=st}
N 2270 230 2270 270 {lab=st}
C {nfet.sym} 2250 300 0 0 {name=mit model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2230 300 0 0 {name=l155 lab=ibn}
C {lab_pin.sym} 2270 300 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 2270 330 0 0 {name=l157 lab=vss}
T {1 fin: 2 uA tail} 2300 310 0 0 0.2 0.2 {}

C {capa.sym} 2500 -150 0 0 {name=cc value="\{3p*cspread\}" m=1}
C {lab_pin.sym} 2500 -180 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 2500 -120 0 0 {name=l159 lab=zc}
C {res.sym} 2500 -60 0 0 {name=rz value="\{15k*rspread\}" m=1}
C {lab_pin.sym} 2500 -90 0 0 {name=l160 lab=zc}
C {lab_pin.sym} 2500 -30 0 0 {name=l161 lab=ao}
N 2370 75 2500 75 {lab=ao}
N 2500 -30 2500 75 {lab=ao}
T {Dump already integrates, so the amplifier's own pole at cc takes rz for a zero at 3.5 MHz.} 2550 -170 0 0 0.2 0.2 {}
T {A 10 mV step of vctrl overshoots dump by 9 % at most, codes 0 and 15, every corner.} 2550 -150 0 0 0.2 0.2 {}

C {nfet.sym} 2650 100 0 0 {name=mfo model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 2670 70 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 2630 100 0 0 {name=l163 lab=ao}
C {lab_pin.sym} 2670 100 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 2670 130 0 0 {name=l165 lab=vbpup}
N 2670 130 2670 220 {lab=vbpup}
C {nfet.sym} 2650 250 0 0 {name=mfs model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2630 250 0 0 {name=l166 lab=ibn}
C {lab_pin.sym} 2670 250 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2670 280 0 0 {name=l168 lab=vss}
T {follower, 6 fins at 2 uA: moves ao down 0.15 V onto mpu's gate} 2700 110 0 0 0.2 0.2 {}

T {WIRE LOADS} -40 1000 0 0 0.4 0.4 {}
C {capa.sym} 0 1090 0 0 {name=cw0 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 1060 0 0 {name=l200 lab=lb}
C {lab_pin.sym} 0 1120 0 0 {name=l201 lab=vss}
C {capa.sym} 100 1090 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 100 1060 0 0 {name=l202 lab=dsum}
C {lab_pin.sym} 100 1120 0 0 {name=l203 lab=vss}
C {capa.sym} 200 1090 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 200 1060 0 0 {name=l204 lab=l0}
C {lab_pin.sym} 200 1120 0 0 {name=l205 lab=vss}
C {capa.sym} 300 1090 0 0 {name=cw3 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 300 1060 0 0 {name=l206 lab=l1}
C {lab_pin.sym} 300 1120 0 0 {name=l207 lab=vss}
C {capa.sym} 400 1090 0 0 {name=cw4 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 400 1060 0 0 {name=l208 lab=l2}
C {lab_pin.sym} 400 1120 0 0 {name=l209 lab=vss}
C {capa.sym} 500 1090 0 0 {name=cw5 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 500 1060 0 0 {name=l210 lab=l3}
C {lab_pin.sym} 500 1120 0 0 {name=l211 lab=vss}
C {capa.sym} 600 1090 0 0 {name=cw6 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 1060 0 0 {name=l212 lab=vbp}
C {lab_pin.sym} 600 1120 0 0 {name=l213 lab=vss}
C {capa.sym} 700 1090 0 0 {name=cw7 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 700 1060 0 0 {name=l214 lab=vbn}
C {lab_pin.sym} 700 1120 0 0 {name=l215 lab=vss}
C {capa.sym} 800 1090 0 0 {name=cw8 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 800 1060 0 0 {name=l216 lab=enb}
C {lab_pin.sym} 800 1120 0 0 {name=l217 lab=vss}
C {capa.sym} 900 1090 0 0 {name=cw9 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 900 1060 0 0 {name=l218 lab=gup}
C {lab_pin.sym} 900 1120 0 0 {name=l219 lab=vss}
C {capa.sym} 1000 1090 0 0 {name=cw10 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1000 1060 0 0 {name=l220 lab=nua}
C {lab_pin.sym} 1000 1120 0 0 {name=l221 lab=vss}
C {capa.sym} 1100 1090 0 0 {name=cw11 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1100 1060 0 0 {name=l222 lab=gupd}
C {lab_pin.sym} 1100 1120 0 0 {name=l223 lab=vss}
C {capa.sym} 1200 1090 0 0 {name=cw12 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 1060 0 0 {name=l224 lab=pda}
C {lab_pin.sym} 1200 1120 0 0 {name=l225 lab=vss}
C {capa.sym} 1300 1090 0 0 {name=cw13 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1300 1060 0 0 {name=l226 lab=bd}
C {lab_pin.sym} 1300 1120 0 0 {name=l227 lab=vss}
C {capa.sym} 1400 1090 0 0 {name=cw14 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1400 1060 0 0 {name=l228 lab=nba}
C {lab_pin.sym} 1400 1120 0 0 {name=l229 lab=vss}
C {capa.sym} 1500 1090 0 0 {name=cw15 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1500 1060 0 0 {name=l230 lab=gdn}
C {lab_pin.sym} 1500 1120 0 0 {name=l231 lab=vss}
C {capa.sym} 1600 1090 0 0 {name=cw16 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1600 1060 0 0 {name=l232 lab=bdb}
C {lab_pin.sym} 1600 1120 0 0 {name=l233 lab=vss}
C {capa.sym} 1700 1090 0 0 {name=cw17 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1700 1060 0 0 {name=l234 lab=pca}
C {lab_pin.sym} 1700 1120 0 0 {name=l235 lab=vss}
C {capa.sym} 1800 1090 0 0 {name=cw18 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 1060 0 0 {name=l236 lab=gdnd}
C {lab_pin.sym} 1800 1120 0 0 {name=l237 lab=vss}
C {capa.sym} 1900 1090 0 0 {name=cw19 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1900 1060 0 0 {name=l238 lab=vbpup}
C {lab_pin.sym} 1900 1120 0 0 {name=l239 lab=vss}
C {capa.sym} 2000 1090 0 0 {name=cw20 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2000 1060 0 0 {name=l240 lab=pu}
C {lab_pin.sym} 2000 1120 0 0 {name=l241 lab=vss}
C {capa.sym} 2100 1090 0 0 {name=cw21 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2100 1060 0 0 {name=l242 lab=vctrl}
C {lab_pin.sym} 2100 1120 0 0 {name=l243 lab=vss}
C {capa.sym} 2200 1090 0 0 {name=cw22 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2200 1060 0 0 {name=l244 lab=dump}
C {lab_pin.sym} 2200 1120 0 0 {name=l245 lab=vss}
C {capa.sym} 2300 1090 0 0 {name=cw23 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2300 1060 0 0 {name=l246 lab=nd}
C {lab_pin.sym} 2300 1120 0 0 {name=l247 lab=vss}
C {capa.sym} 2400 1090 0 0 {name=cw24 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2400 1060 0 0 {name=l248 lab=fm}
C {lab_pin.sym} 2400 1120 0 0 {name=l249 lab=vss}
C {capa.sym} 2500 1090 0 0 {name=cw25 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2500 1060 0 0 {name=l250 lab=ao}
C {lab_pin.sym} 2500 1120 0 0 {name=l251 lab=vss}
C {capa.sym} 2600 1090 0 0 {name=cw26 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2600 1060 0 0 {name=l252 lab=st}
C {lab_pin.sym} 2600 1120 0 0 {name=l253 lab=vss}
C {capa.sym} 2700 1090 0 0 {name=cw27 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2700 1060 0 0 {name=l254 lab=zc}
C {lab_pin.sym} 2700 1120 0 0 {name=l255 lab=vss}
C {capa.sym} 2900 1090 0 0 {name=cw29 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2900 1060 0 0 {name=l258 lab=dcode}
C {lab_pin.sym} 2900 1120 0 0 {name=l259 lab=vss}
C {capa.sym} 3000 1090 0 0 {name=cw30 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3000 1060 0 0 {name=l260 lab=itap}
C {lab_pin.sym} 3000 1120 0 0 {name=l261 lab=vss}

C {ipin.sym} -300 -500 0 0 {name=p1 lab=up}
C {ipin.sym} -300 -470 0 0 {name=p2 lab=upb}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=dn}
C {ipin.sym} -300 -410 0 0 {name=p4 lab=dnb}
C {ipin.sym} -300 -380 0 0 {name=p5 lab=code3}
C {ipin.sym} -300 -350 0 0 {name=p6 lab=code2}
C {ipin.sym} -300 -320 0 0 {name=p7 lab=code1}
C {ipin.sym} -300 -290 0 0 {name=p8 lab=code0}
C {ipin.sym} -300 -260 0 0 {name=p9 lab=en}
C {ipin.sym} -300 -230 0 0 {name=p10 lab=ibn}
C {ipin.sym} -300 -200 0 0 {name=p11 lab=ibp}
T {ibp: no device, kept for the instance's port order} -280 -195 0 0 0.2 0.2 {}
C {iopin.sym} 1950 75 0 0 {name=p12 lab=vctrl}
C {iopin.sym} -300 -140 0 0 {name=p13 lab=vdd}
C {iopin.sym} -300 -110 0 0 {name=p14 lab=vss}
C {iopin.sym} -300 -80 0 0 {name=p15 lab=itap}

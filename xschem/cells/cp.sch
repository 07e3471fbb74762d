v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unit current = 2 uA x nfin(mpu) / nfin(mpd), now 1.25 uA. Change mpd and mpdh together to set it.} -300 -640 0 0 0.3 0.3 {}
T {Each side turns its vctrl switch one PFD inverter before its dump switch, and an 8-fin inverter
here drives every switch gate, so both sides steer alike. Driving mpsd from up and mpsw from upb
turned the up dump off before its switch came on, and that gap charge gave near 5 ps of offset.} -300 -600 0 0 0.22 0.22 {}

T {PMOS DIODE} 250 -290 0 0 0.4 0.4 {}
C {pfet.sym} 320 -150 2 1 {name=mpdh model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 340 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 300 -150 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 340 -150 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 340 -120 0 0 {name=l4 lab=hd}
T {rvt, fins as mpd: the drop of mph} 400 -140 0 0 0.2 0.2 {}
N 340 -120 340 -80 {lab=hd}
C {pfet.sym} 320 -50 2 1 {name=mpd model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 300 -50 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 340 -50 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 340 -20 0 0 {name=l7 lab=vbp}
T {16 fins: unit 2 uA x 10/16} 400 -40 0 0 0.2 0.2 {}
N 340 -20 340 120 {lab=vbp}

T {CURRENT DAC} -40 200 0 0 0.4 0.4 {}
C {nfet.sym} 320 150 0 0 {name=men model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 300 150 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 340 150 0 0 {name=l9 lab=vss}
T {always on: DAC runs with the bias} 400 160 0 0 0.2 0.2 {}
N 340 180 340 250 {lab=dsum}
N 20 250 180 250 {lab=dsum}
N 180 250 340 250 {lab=dsum}
N 340 250 500 250 {lab=dsum}
N 500 250 660 250 {lab=dsum}
C {lab_pin.sym} 20 250 0 0 {name=l10 lab=dsum}

C {nfet.sym} 0 300 0 0 {name=msb model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} -20 300 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
N 20 270 20 250 {lab=dsum}
N 20 330 20 370 {lab=lb}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=lb}
C {nfet.sym} 0 400 0 0 {name=mdb model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=ibn}
C {lab_pin.sym} 20 400 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 430 0 0 {name=l16 lab=vss}
T {always on: drop of a code switch} -60 450 0 0 0.2 0.2 {}
T {base of 8 units, 2 uA a fin} -60 470 0 0 0.2 0.2 {}

C {nfet.sym} 160 300 0 0 {name=ms0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 140 300 0 0 {name=l17 lab=code0}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=vss}
N 180 270 180 250 {lab=dsum}
N 180 330 180 370 {lab=l0}
C {lab_pin.sym} 180 330 0 0 {name=l19 lab=l0}
C {nfet.sym} 160 400 0 0 {name=md0 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 140 400 0 0 {name=l20 lab=ibn}
C {lab_pin.sym} 180 400 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 180 430 0 0 {name=l22 lab=vss}
T {1 unit} 160 450 0 0 0.2 0.2 {}

C {nfet.sym} 320 300 0 0 {name=ms1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 300 0 0 {name=l23 lab=code1}
C {lab_pin.sym} 340 300 0 0 {name=l24 lab=vss}
N 340 270 340 250 {lab=dsum}
N 340 330 340 370 {lab=l1}
C {lab_pin.sym} 340 330 0 0 {name=l25 lab=l1}
C {nfet.sym} 320 400 0 0 {name=md1 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 300 400 0 0 {name=l26 lab=ibn}
C {lab_pin.sym} 340 400 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 340 430 0 0 {name=l28 lab=vss}
T {2 units} 320 450 0 0 0.2 0.2 {}

C {nfet.sym} 480 300 0 0 {name=ms2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 460 300 0 0 {name=l29 lab=code2}
C {lab_pin.sym} 500 300 0 0 {name=l30 lab=vss}
N 500 270 500 250 {lab=dsum}
N 500 330 500 370 {lab=l2}
C {lab_pin.sym} 500 330 0 0 {name=l31 lab=l2}
C {nfet.sym} 480 400 0 0 {name=md2 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 460 400 0 0 {name=l32 lab=ibn}
C {lab_pin.sym} 500 400 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 500 430 0 0 {name=l34 lab=vss}
T {4 units} 480 450 0 0 0.2 0.2 {}

C {nfet.sym} 640 300 0 0 {name=ms3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 620 300 0 0 {name=l35 lab=code3}
C {lab_pin.sym} 660 300 0 0 {name=l36 lab=vss}
N 660 270 660 250 {lab=dsum}
N 660 330 660 370 {lab=l3}
C {lab_pin.sym} 660 330 0 0 {name=l37 lab=l3}
C {nfet.sym} 640 400 0 0 {name=md3 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 620 400 0 0 {name=l38 lab=ibn}
C {lab_pin.sym} 660 400 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 660 430 0 0 {name=l40 lab=vss}
T {8 units, each code switch sized as its leg} 640 450 0 0 0.2 0.2 {}

T {ENABLE} 800 -540 0 0 0.4 0.4 {}
C {pfet.sym} 850 -450 2 1 {name=mpi model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 870 -480 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 830 -450 0 0 {name=l42 lab=en}
C {lab_pin.sym} 870 -450 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 870 -420 0 0 {name=l44 lab=enb}
N 870 -420 870 -380 {lab=enb}
C {nfet.sym} 850 -350 0 0 {name=mni model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 830 -350 0 0 {name=l45 lab=en}
C {lab_pin.sym} 870 -350 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 870 -320 0 0 {name=l47 lab=vss}
T {minimum inverter} 800 -300 0 0 0.2 0.2 {}
C {pfet.sym} 1050 -450 2 1 {name=mpoff model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1070 -480 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1030 -450 0 0 {name=l49 lab=en}
C {lab_pin.sym} 1070 -450 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1070 -420 0 0 {name=l51 lab=vbpup}
T {holds the source off} 1000 -400 0 0 0.2 0.2 {}
C {pfet.sym} 850 -200 2 1 {name=mptp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 870 -230 0 0 {name=l52 lab=vbp}
C {lab_pin.sym} 830 -200 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 870 -200 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 870 -170 0 0 {name=l55 lab=vbpup}
C {nfet.sym} 1050 -200 0 0 {name=mntp model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1070 -230 0 0 {name=l56 lab=vbpup}
C {lab_pin.sym} 1030 -200 0 0 {name=l57 lab=en}
C {lab_pin.sym} 1070 -200 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1070 -170 0 0 {name=l59 lab=vbp}
T {4 fins: low resistance against switch kicks} 800 -140 0 0 0.2 0.2 {}

T {UP DRIVERS} 800 -90 0 0 0.4 0.4 {}
C {pfet.sym} 850 0 2 1 {name=mpiu model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 870 -30 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 830 0 0 0 {name=l61 lab=up}
C {lab_pin.sym} 870 0 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 870 30 0 0 {name=l63 lab=gup}
N 870 30 870 70 {lab=gup}
C {nfet.sym} 850 100 0 0 {name=mniu model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 830 100 0 0 {name=l64 lab=up}
C {lab_pin.sym} 870 100 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 870 130 0 0 {name=l66 lab=vss}
C {pfet.sym} 1050 0 2 1 {name=mpiub model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1070 -30 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1030 0 0 0 {name=l68 lab=upb}
C {lab_pin.sym} 1070 0 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1070 30 0 0 {name=l70 lab=gupd}
N 1070 30 1070 70 {lab=gupd}
C {nfet.sym} 1050 100 0 0 {name=mniub model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1030 100 0 0 {name=l71 lab=upb}
C {lab_pin.sym} 1070 100 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1070 130 0 0 {name=l73 lab=vss}
T {8 fins: the switch edge within a few ps, same load on all four ports} 800 150 0 0 0.2 0.2 {}

T {DN DRIVERS} 800 200 0 0 0.4 0.4 {}
C {pfet.sym} 850 250 2 1 {name=mpbd model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 870 220 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 830 250 0 0 {name=l75 lab=dn}
C {lab_pin.sym} 870 250 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 870 280 0 0 {name=l77 lab=bd}
N 870 280 870 310 {lab=bd}
C {nfet.sym} 850 340 0 0 {name=mnbd model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 830 340 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 870 340 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 870 370 0 0 {name=l80 lab=vss}
C {pfet.sym} 1050 250 2 1 {name=mpgd model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1070 220 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1030 250 0 0 {name=l82 lab=bd}
C {lab_pin.sym} 1070 250 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1070 280 0 0 {name=l84 lab=gdn}
N 1070 280 1070 310 {lab=gdn}
C {nfet.sym} 1050 340 0 0 {name=mngd model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1030 340 0 0 {name=l85 lab=bd}
C {lab_pin.sym} 1070 340 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 1070 370 0 0 {name=l165 lab=vss}
C {pfet.sym} 850 440 2 1 {name=mpbdb model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 870 410 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 830 440 0 0 {name=l167 lab=dnb}
C {lab_pin.sym} 870 440 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 870 470 0 0 {name=l169 lab=bdb}
N 870 470 870 500 {lab=bdb}
C {nfet.sym} 850 530 0 0 {name=mnbdb model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 830 530 0 0 {name=l170 lab=dnb}
C {lab_pin.sym} 870 530 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 870 560 0 0 {name=l172 lab=vss}
C {pfet.sym} 1050 440 2 1 {name=mpgdb model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1070 410 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1030 440 0 0 {name=l174 lab=bdb}
C {lab_pin.sym} 1070 440 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1070 470 0 0 {name=l176 lab=gdnd}
N 1070 470 1070 500 {lab=gdnd}
C {nfet.sym} 1050 530 0 0 {name=mngdb model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1030 530 0 0 {name=l177 lab=bdb}
C {lab_pin.sym} 1070 530 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1070 560 0 0 {name=l179 lab=vss}
T {8 fins, as the up drivers} 1100 540 0 0 0.2 0.2 {}

T {UP SOURCE} 1120 -350 0 0 0.4 0.4 {}
C {pfet.sym} 1250 -250 2 1 {name=mph model=pmos_rvt l=20n nfin=10}
C {lab_pin.sym} 1270 -280 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1230 -250 0 0 {name=l87 lab=enb}
C {lab_pin.sym} 1270 -250 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1270 -220 0 0 {name=l89 lab=hu}
T {rvt header, fins as mpu: stacks the source when off} 1320 -240 0 0 0.2 0.2 {}
N 1270 -220 1270 -180 {lab=hu}
C {pfet.sym} 1250 -150 2 1 {name=mpu model=pmos_lvt l=40n nfin=10}
C {lab_pin.sym} 1230 -150 0 0 {name=l90 lab=vbpup}
C {lab_pin.sym} 1270 -150 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1270 -120 0 0 {name=l92 lab=pu}
T {10 fins: 1.25 uA a unit} 1320 -140 0 0 0.2 0.2 {}
N 1270 -120 1270 -80 {lab=pu}
N 1270 -80 1270 -30 {lab=pu}
N 1270 -80 1470 -80 {lab=pu}
N 1470 -80 1470 -30 {lab=pu}

T {SWITCHES} 1120 -60 0 0 0.4 0.4 {}
C {pfet.sym} 1250 0 2 1 {name=mpsd model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1230 0 0 0 {name=l93 lab=gupd}
C {lab_pin.sym} 1270 0 0 0 {name=l94 lab=vdd}
C {pfet.sym} 1450 0 2 1 {name=mpsw model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1430 0 0 0 {name=l95 lab=gup}
C {lab_pin.sym} 1470 0 0 0 {name=l96 lab=vdd}
T {slvt, 4 fins: light gates and drains} 1500 -10 0 0 0.2 0.2 {}
T {keep the offset flat over the window,} 1500 10 0 0 0.2 0.2 {}
T {the low threshold keeps the drop small} 1500 30 0 0 0.2 0.2 {}
N 1270 30 1270 75 {lab=dump}
N 1270 75 1270 120 {lab=dump}
C {lab_pin.sym} 1270 75 0 0 {name=l97 lab=dump}
N 1470 30 1470 75 {lab=vctrl}
N 1470 75 1470 120 {lab=vctrl}
N 1470 75 1650 75 {lab=vctrl}
C {nfet.sym} 1250 150 0 0 {name=mnsd model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1230 150 0 0 {name=l98 lab=gdnd}
C {lab_pin.sym} 1270 150 0 0 {name=l99 lab=vss}
C {nfet.sym} 1450 150 0 0 {name=mnsw model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1430 150 0 0 {name=l100 lab=gdn}
C {lab_pin.sym} 1470 150 0 0 {name=l101 lab=vss}
N 1270 180 1270 230 {lab=nd}
N 1470 180 1470 230 {lab=nd}
N 1270 230 1470 230 {lab=nd}
N 1270 230 1270 270 {lab=nd}
C {lab_pin.sym} 1470 230 0 0 {name=l102 lab=nd}

T {DN SINK} 1300 450 0 0 0.4 0.4 {}
C {nfet.sym} 1250 300 0 0 {name=mnd model=nmos_lvt l=40n nfin=10}
C {lab_pin.sym} 1230 300 0 0 {name=l103 lab=vbndn}
C {lab_pin.sym} 1270 300 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1270 330 0 0 {name=l105 lab=fd}
T {10 fins as mpu} 1320 310 0 0 0.2 0.2 {}
N 1270 330 1270 370 {lab=fd}
C {nfet.sym} 1250 400 0 0 {name=mnf model=nmos_rvt l=20n nfin=10}
C {lab_pin.sym} 1230 400 0 0 {name=l106 lab=en}
C {lab_pin.sym} 1270 400 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1270 430 0 0 {name=l108 lab=vss}
T {rvt footer as mph} 1320 410 0 0 0.2 0.2 {}

T {SINK GATE} 1530 200 0 0 0.4 0.4 {}
C {pfet.sym} 1550 300 2 1 {name=mptn model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1570 270 0 0 {name=l180 lab=vbn}
C {lab_pin.sym} 1530 300 0 0 {name=l181 lab=enb}
C {lab_pin.sym} 1570 300 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 1570 330 0 0 {name=l183 lab=vbndn}
C {nfet.sym} 1700 300 0 0 {name=mntn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1720 270 0 0 {name=l184 lab=vbndn}
C {lab_pin.sym} 1680 300 0 0 {name=l185 lab=en}
C {lab_pin.sym} 1720 300 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 1720 330 0 0 {name=l187 lab=vbn}
C {nfet.sym} 1700 430 0 0 {name=mnoff model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1720 400 0 0 {name=l188 lab=vbndn}
C {lab_pin.sym} 1680 430 0 0 {name=l189 lab=enb}
C {lab_pin.sym} 1720 430 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1720 460 0 0 {name=l191 lab=vss}
T {4 fins: low resistance against switch kicks} 1500 490 0 0 0.2 0.2 {}
T {mnoff holds the sink off} 1500 510 0 0 0.2 0.2 {}

T {REPLICA LOOP} 1900 -350 0 0 0.4 0.4 {}
C {pfet.sym} 1950 -250 2 1 {name=mprh model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 1970 -280 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1930 -250 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1970 -250 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1970 -220 0 0 {name=l112 lab=hr}
N 1970 -220 1970 -180 {lab=hr}
C {pfet.sym} 1950 -150 2 1 {name=mpr model=pmos_lvt l=40n nfin=5}
C {lab_pin.sym} 1930 -150 0 0 {name=l113 lab=vbp}
C {lab_pin.sym} 1970 -150 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1970 -120 0 0 {name=l115 lab=pr}
N 1970 -120 1970 -80 {lab=pr}
C {pfet.sym} 1950 -50 2 1 {name=mprs model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1930 -50 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1970 -50 0 0 {name=l117 lab=vdd}
N 1970 -20 1970 25 {lab=rmid}
N 1970 25 1970 70 {lab=rmid}
C {lab_pin.sym} 1970 25 0 0 {name=l118 lab=rmid}
C {nfet.sym} 1950 100 0 0 {name=mnrs model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1930 100 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1970 100 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1970 130 0 0 {name=l121 lab=nr}
N 1970 130 1970 170 {lab=nr}
C {nfet.sym} 1950 200 0 0 {name=mnr model=nmos_lvt l=40n nfin=5}
C {lab_pin.sym} 1930 200 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 1970 200 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1970 230 0 0 {name=l124 lab=fr}
N 1970 230 1970 270 {lab=fr}
C {nfet.sym} 1950 300 0 0 {name=mnrf model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 1930 300 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1970 300 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1970 330 0 0 {name=l127 lab=vss}
T {Half of the on branch, device by device:} 1760 370 0 0 0.2 0.2 {}
T {mprh, mpr, mprs, mnrs, mnr, mnrf at half} 1760 390 0 0 0.2 0.2 {}
T {of mph, mpu, mpsw, mnsw, mnd, mnf} 1760 410 0 0 0.2 0.2 {}

C {pfet.sym} 2250 -250 2 1 {name=meat model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2270 -280 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 2230 -250 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 2270 -250 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 2270 -220 0 0 {name=l131 lab=eat}
T {always on tail: settles while the pump is off} 2300 -240 0 0 0.2 0.2 {}
N 2270 -220 2270 -170 {lab=eat}
N 2170 -170 2270 -170 {lab=eat}
N 2270 -170 2370 -170 {lab=eat}
N 2170 -170 2170 -130 {lab=eat}
N 2370 -170 2370 -130 {lab=eat}
C {pfet.sym} 2150 -100 2 1 {name=mea1 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 2130 -100 0 0 {name=l132 lab=rmid}
C {lab_pin.sym} 2170 -100 0 0 {name=l133 lab=vdd}
C {pfet.sym} 2350 -100 2 1 {name=mea2 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 2330 -100 0 0 {name=l134 lab=vctrl}
C {lab_pin.sym} 2370 -100 0 0 {name=l135 lab=vdd}
T {rvt inputs: gain down to vctrl = 0.2 V} 2400 -90 0 0 0.2 0.2 {}
N 2170 -70 2170 20 {lab=eam}
N 2370 -70 2370 20 {lab=vbn}
C {nfet.sym} 2150 50 0 0 {name=mel1 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2130 50 0 0 {name=l136 lab=eam}
C {lab_pin.sym} 2170 50 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 2170 80 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 2170 20 0 0 {name=l139 lab=eam}
C {nfet.sym} 2350 50 0 0 {name=mel2 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2330 50 0 0 {name=l140 lab=eam}
C {lab_pin.sym} 2370 50 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 2370 80 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 2370 20 0 0 {name=l143 lab=vbn}
T {mirror load} 2150 100 0 0 0.2 0.2 {}
C {capa.sym} 2500 50 0 0 {name=ccomp value="\{2p*cspread\}" m=1}
C {lab_pin.sym} 2500 20 0 0 {name=l144 lab=vbn}
C {lab_pin.sym} 2500 80 0 0 {name=l145 lab=vss}
T {2 pF: the loop's dominant pole} 2530 60 0 0 0.2 0.2 {}

T {DUMP FOLLOWER} 2650 -220 0 0 0.4 0.4 {}
C {pfet.sym} 2700 -100 2 1 {name=mfl1 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2720 -130 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 2680 -100 0 0 {name=l147 lab=fm}
C {lab_pin.sym} 2720 -100 0 0 {name=l148 lab=vdd}
C {pfet.sym} 2900 -100 2 1 {name=mfl2 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2920 -130 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 2880 -100 0 0 {name=l150 lab=fm}
C {lab_pin.sym} 2920 -100 0 0 {name=l151 lab=vdd}
T {mirror load} 2950 -90 0 0 0.2 0.2 {}
N 2720 -70 2720 20 {lab=fm}
N 2920 -70 2920 20 {lab=dump}
C {nfet.sym} 2700 50 0 0 {name=mfa1 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 2680 50 0 0 {name=l152 lab=vctrl}
C {lab_pin.sym} 2720 50 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 2720 20 0 0 {name=l154 lab=fm}
C {nfet.sym} 2900 50 0 0 {name=mfa2 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 2880 50 0 0 {name=l155 lab=dump}
C {lab_pin.sym} 2920 50 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 2920 20 0 0 {name=l157 lab=dump}
T {slvt inputs: the tail keeps its headroom at vctrl = 0.2 V} 2950 60 0 0 0.2 0.2 {}
N 2720 80 2720 120 {lab=ft}
N 2720 120 2820 120 {lab=ft}
N 2820 120 2920 120 {lab=ft}
N 2920 80 2920 120 {lab=ft}
N 2820 120 2820 170 {lab=ft}
C {lab_pin.sym} 2820 120 0 0 {name=l158 lab=ft}
C {nfet.sym} 2800 200 0 0 {name=mfat model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2780 200 0 0 {name=l159 lab=ibn}
C {lab_pin.sym} 2820 200 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 2820 230 0 0 {name=l161 lab=vss}
T {4 fins: 8 uA tail} 2850 210 0 0 0.2 0.2 {}
C {capa.sym} 3050 50 0 0 {name=cdump value="\{0.5p*cspread\}" m=1}
C {lab_pin.sym} 3050 20 0 0 {name=l162 lab=dump}
C {lab_pin.sym} 3050 80 0 0 {name=l163 lab=vss}
T {0.5 pF: holds dump through a switch event} 3080 60 0 0 0.2 0.2 {}

T {WIRE LOADS} -40 560 0 0 0.4 0.4 {}
C {capa.sym} 0 650 0 0 {name=cw0 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 620 0 0 {name=l200 lab=lb}
C {lab_pin.sym} 0 680 0 0 {name=l201 lab=vss}
C {capa.sym} 100 650 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 100 620 0 0 {name=l202 lab=dsum}
C {lab_pin.sym} 100 680 0 0 {name=l203 lab=vss}
C {capa.sym} 200 650 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 200 620 0 0 {name=l204 lab=l0}
C {lab_pin.sym} 200 680 0 0 {name=l205 lab=vss}
C {capa.sym} 300 650 0 0 {name=cw3 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 300 620 0 0 {name=l206 lab=l1}
C {lab_pin.sym} 300 680 0 0 {name=l207 lab=vss}
C {capa.sym} 400 650 0 0 {name=cw4 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 400 620 0 0 {name=l208 lab=l2}
C {lab_pin.sym} 400 680 0 0 {name=l209 lab=vss}
C {capa.sym} 500 650 0 0 {name=cw5 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 500 620 0 0 {name=l210 lab=l3}
C {lab_pin.sym} 500 680 0 0 {name=l211 lab=vss}
C {capa.sym} 600 650 0 0 {name=cw6 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 620 0 0 {name=l212 lab=vbp}
C {lab_pin.sym} 600 680 0 0 {name=l213 lab=vss}
C {capa.sym} 700 650 0 0 {name=cw7 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 700 620 0 0 {name=l214 lab=hd}
C {lab_pin.sym} 700 680 0 0 {name=l215 lab=vss}
C {capa.sym} 800 650 0 0 {name=cw8 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 800 620 0 0 {name=l216 lab=hu}
C {lab_pin.sym} 800 680 0 0 {name=l217 lab=vss}
C {capa.sym} 900 650 0 0 {name=cw9 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 900 620 0 0 {name=l218 lab=pu}
C {lab_pin.sym} 900 680 0 0 {name=l219 lab=vss}
C {capa.sym} 1000 650 0 0 {name=cw10 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1000 620 0 0 {name=l220 lab=vctrl}
C {lab_pin.sym} 1000 680 0 0 {name=l221 lab=vss}
C {capa.sym} 1100 650 0 0 {name=cw11 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1100 620 0 0 {name=l222 lab=dump}
C {lab_pin.sym} 1100 680 0 0 {name=l223 lab=vss}
C {capa.sym} 1200 650 0 0 {name=cw12 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 620 0 0 {name=l224 lab=nd}
C {lab_pin.sym} 1200 680 0 0 {name=l225 lab=vss}
C {capa.sym} 1300 650 0 0 {name=cw13 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1300 620 0 0 {name=l226 lab=fd}
C {lab_pin.sym} 1300 680 0 0 {name=l227 lab=vss}
C {capa.sym} 1400 650 0 0 {name=cw14 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1400 620 0 0 {name=l228 lab=hr}
C {lab_pin.sym} 1400 680 0 0 {name=l229 lab=vss}
C {capa.sym} 1500 650 0 0 {name=cw15 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1500 620 0 0 {name=l230 lab=pr}
C {lab_pin.sym} 1500 680 0 0 {name=l231 lab=vss}
C {capa.sym} 1600 650 0 0 {name=cw16 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1600 620 0 0 {name=l232 lab=rmid}
C {lab_pin.sym} 1600 680 0 0 {name=l233 lab=vss}
C {capa.sym} 1700 650 0 0 {name=cw17 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1700 620 0 0 {name=l234 lab=nr}
C {lab_pin.sym} 1700 680 0 0 {name=l235 lab=vss}
C {capa.sym} 1800 650 0 0 {name=cw18 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 620 0 0 {name=l236 lab=fr}
C {lab_pin.sym} 1800 680 0 0 {name=l237 lab=vss}
C {capa.sym} 1900 650 0 0 {name=cw19 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1900 620 0 0 {name=l238 lab=eam}
C {lab_pin.sym} 1900 680 0 0 {name=l239 lab=vss}
C {capa.sym} 2000 650 0 0 {name=cw20 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2000 620 0 0 {name=l240 lab=eat}
C {lab_pin.sym} 2000 680 0 0 {name=l241 lab=vss}
C {capa.sym} 2100 650 0 0 {name=cw21 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2100 620 0 0 {name=l242 lab=vbn}
C {lab_pin.sym} 2100 680 0 0 {name=l243 lab=vss}
C {capa.sym} 2200 650 0 0 {name=cw22 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2200 620 0 0 {name=l244 lab=enb}
C {lab_pin.sym} 2200 680 0 0 {name=l245 lab=vss}
C {capa.sym} 2300 650 0 0 {name=cw23 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2300 620 0 0 {name=l246 lab=fm}
C {lab_pin.sym} 2300 680 0 0 {name=l247 lab=vss}
C {capa.sym} 2400 650 0 0 {name=cw24 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2400 620 0 0 {name=l248 lab=ft}
C {lab_pin.sym} 2400 680 0 0 {name=l249 lab=vss}
C {capa.sym} 2500 650 0 0 {name=cw25 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2500 620 0 0 {name=l250 lab=vbpup}
C {lab_pin.sym} 2500 680 0 0 {name=l251 lab=vss}
C {capa.sym} 2600 650 0 0 {name=cw26 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2600 620 0 0 {name=l252 lab=vbndn}
C {lab_pin.sym} 2600 680 0 0 {name=l253 lab=vss}
C {capa.sym} 2700 650 0 0 {name=cw27 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2700 620 0 0 {name=l254 lab=gup}
C {lab_pin.sym} 2700 680 0 0 {name=l255 lab=vss}
C {capa.sym} 2800 650 0 0 {name=cw28 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2800 620 0 0 {name=l256 lab=gupd}
C {lab_pin.sym} 2800 680 0 0 {name=l257 lab=vss}
C {capa.sym} 2900 650 0 0 {name=cw29 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2900 620 0 0 {name=l258 lab=bd}
C {lab_pin.sym} 2900 680 0 0 {name=l259 lab=vss}
C {capa.sym} 3000 650 0 0 {name=cw30 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3000 620 0 0 {name=l260 lab=gdn}
C {lab_pin.sym} 3000 680 0 0 {name=l261 lab=vss}
C {capa.sym} 3100 650 0 0 {name=cw31 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3100 620 0 0 {name=l262 lab=bdb}
C {lab_pin.sym} 3100 680 0 0 {name=l263 lab=vss}
C {capa.sym} 3200 650 0 0 {name=cw32 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3200 620 0 0 {name=l264 lab=gdnd}
C {lab_pin.sym} 3200 680 0 0 {name=l265 lab=vss}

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
C {iopin.sym} 1650 75 0 0 {name=p12 lab=vctrl}
C {iopin.sym} -300 -140 0 0 {name=p13 lab=vdd}
C {iopin.sym} -300 -110 0 0 {name=p14 lab=vss}

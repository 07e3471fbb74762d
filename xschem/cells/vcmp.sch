v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT FILTERS} -800 500 0 0 0.4 0.4 {}
C {res.sym} -800 600 0 0 {name=rvz value="\{100k*rspread\}" m=1}
C {lab_pin.sym} -800 570 0 0 {name=li1 lab=vz}
C {lab_pin.sym} -800 630 0 0 {name=li2 lab=vzl}
C {capa.sym} -600 600 0 0 {name=cvz value="\{400f*cspread\}" m=1}
C {lab_pin.sym} -600 570 0 0 {name=li3 lab=vzl}
C {lab_pin.sym} -600 630 0 0 {name=li4 lab=vss}
T {vz side: 100 k, 400 fF} -820 645 0 0 0.2 0.2 {}
C {res.sym} -800 800 0 0 {name=rt1 value="\{400k*rspread\}" m=1}
C {lab_pin.sym} -800 770 0 0 {name=li5 lab=t1}
C {lab_pin.sym} -800 830 0 0 {name=li6 lab=tl1}
C {capa.sym} -700 800 0 0 {name=ct1 value="\{100f*cspread\}" m=1}
C {lab_pin.sym} -700 770 0 0 {name=li7 lab=tl1}
C {lab_pin.sym} -700 830 0 0 {name=li8 lab=vss}
C {res.sym} -600 800 0 0 {name=rt2 value="\{400k*rspread\}" m=1}
C {lab_pin.sym} -600 770 0 0 {name=li9 lab=t2}
C {lab_pin.sym} -600 830 0 0 {name=li10 lab=tl2}
C {capa.sym} -500 800 0 0 {name=ct2 value="\{100f*cspread\}" m=1}
C {lab_pin.sym} -500 770 0 0 {name=li11 lab=tl2}
C {lab_pin.sym} -500 830 0 0 {name=li12 lab=vss}
C {res.sym} -400 800 0 0 {name=rt4 value="\{400k*rspread\}" m=1}
C {lab_pin.sym} -400 770 0 0 {name=li13 lab=t4}
C {lab_pin.sym} -400 830 0 0 {name=li14 lab=tl4}
C {capa.sym} -300 800 0 0 {name=ct4 value="\{100f*cspread\}" m=1}
C {lab_pin.sym} -300 770 0 0 {name=li15 lab=tl4}
C {lab_pin.sym} -300 830 0 0 {name=li16 lab=vss}
C {res.sym} -200 800 0 0 {name=rt5 value="\{400k*rspread\}" m=1}
C {lab_pin.sym} -200 770 0 0 {name=li17 lab=t5}
C {lab_pin.sym} -200 830 0 0 {name=li18 lab=tl5}
C {capa.sym} -100 800 0 0 {name=ct5 value="\{100f*cspread\}" m=1}
C {lab_pin.sym} -100 770 0 0 {name=li19 lab=tl5}
C {lab_pin.sym} -100 830 0 0 {name=li20 lab=vss}
T {tap side: 400 k, 100 fF for each latch, a quarter of the vz side's load} -820 845 0 0 0.2 0.2 {}
T {Each decision pulls both inputs of a latch down by about 1.2 fC and returns it in reset. The RC of 40 ns
holds that charge on the local capacitors, so vz sees a twentieth of it, and the vz and tap sides dip alike
and cancel in the comparison. The network is slow against a clock period, which vz never is.} -820 880 0 0 0.2 0.2 {}

T {CLOCK BUFFER} -800 -100 0 0 0.4 0.4 {}
C {pfet.sym} -800 0 0 0 {name=mpc1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -780 -30 0 0 {name=lc1 lab=clkb}
C {lab_pin.sym} -820 0 0 0 {name=lc2 lab=clk}
C {lab_pin.sym} -780 30 0 0 {name=lc3 lab=vdd}
C {lab_pin.sym} -780 0 0 0 {name=lc4 lab=vdd}
C {nfet.sym} -800 200 0 0 {name=mnc1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -780 170 0 0 {name=lc5 lab=clkb}
C {lab_pin.sym} -820 200 0 0 {name=lc6 lab=clk}
C {lab_pin.sym} -780 230 0 0 {name=lc7 lab=vss}
C {lab_pin.sym} -780 200 0 0 {name=lc8 lab=vss}
C {pfet.sym} -500 0 0 0 {name=mpc2 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} -480 -30 0 0 {name=lc9 lab=clki}
C {lab_pin.sym} -520 0 0 0 {name=lc10 lab=clkb}
C {lab_pin.sym} -480 30 0 0 {name=lc11 lab=vdd}
C {lab_pin.sym} -480 0 0 0 {name=lc12 lab=vdd}
C {nfet.sym} -500 200 0 0 {name=mnc2 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} -480 170 0 0 {name=lc13 lab=clki}
C {lab_pin.sym} -520 200 0 0 {name=lc14 lab=clkb}
C {lab_pin.sym} -480 230 0 0 {name=lc15 lab=vss}
C {lab_pin.sym} -480 200 0 0 {name=lc16 lab=vss}
T {12 fins: four tails and sixteen reset gates, edge near 30 ps} -820 245 0 0 0.2 0.2 {}

T {LATCH ON TAP 1} 0 -100 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=mpra1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=la1 lab=om1}
C {lab_pin.sym} -20 0 0 0 {name=la2 lab=clki}
C {lab_pin.sym} 20 30 0 0 {name=la3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=la4 lab=vdd}
C {pfet.sym} 200 0 0 0 {name=mplp1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 220 -30 0 0 {name=la5 lab=om1}
C {lab_pin.sym} 180 0 0 0 {name=la6 lab=op1}
C {lab_pin.sym} 220 30 0 0 {name=la7 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=la8 lab=vdd}
C {pfet.sym} 400 0 0 0 {name=mpln1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 -30 0 0 {name=la9 lab=op1}
C {lab_pin.sym} 380 0 0 0 {name=la10 lab=om1}
C {lab_pin.sym} 420 30 0 0 {name=la11 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=la12 lab=vdd}
C {pfet.sym} 600 0 0 0 {name=mprb1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -30 0 0 {name=la13 lab=op1}
C {lab_pin.sym} 580 0 0 0 {name=la14 lab=clki}
C {lab_pin.sym} 620 30 0 0 {name=la15 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=la16 lab=vdd}
C {pfet.sym} 800 0 0 0 {name=mprc1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=la17 lab=x1}
C {lab_pin.sym} 780 0 0 0 {name=la18 lab=clki}
C {lab_pin.sym} 820 30 0 0 {name=la19 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=la20 lab=vdd}
C {pfet.sym} 1000 0 0 0 {name=mprd1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 -30 0 0 {name=la21 lab=y1}
C {lab_pin.sym} 980 0 0 0 {name=la22 lab=clki}
C {lab_pin.sym} 1020 30 0 0 {name=la23 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=la24 lab=vdd}
C {nfet.sym} 200 200 0 0 {name=mnlp1 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 220 170 0 0 {name=la25 lab=om1}
C {lab_pin.sym} 180 200 0 0 {name=la26 lab=op1}
C {lab_pin.sym} 220 230 0 0 {name=la27 lab=x1}
C {lab_pin.sym} 220 200 0 0 {name=la28 lab=vss}
C {nfet.sym} 400 200 0 0 {name=mnln1 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 420 170 0 0 {name=la29 lab=op1}
C {lab_pin.sym} 380 200 0 0 {name=la30 lab=om1}
C {lab_pin.sym} 420 230 0 0 {name=la31 lab=y1}
C {lab_pin.sym} 420 200 0 0 {name=la32 lab=vss}
C {nfet.sym} 200 400 0 0 {name=minp1 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 220 370 0 0 {name=la33 lab=x1}
C {lab_pin.sym} 180 400 0 0 {name=la34 lab=vzl}
C {lab_pin.sym} 220 430 0 0 {name=la35 lab=s1}
C {lab_pin.sym} 220 400 0 0 {name=la36 lab=vss}
C {nfet.sym} 400 400 0 0 {name=minn1 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 420 370 0 0 {name=la37 lab=y1}
C {lab_pin.sym} 380 400 0 0 {name=la38 lab=tl1}
C {lab_pin.sym} 420 430 0 0 {name=la39 lab=s1}
C {lab_pin.sym} 420 400 0 0 {name=la40 lab=vss}
C {nfet.sym} 300 600 0 0 {name=mtail1 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 320 570 0 0 {name=la41 lab=s1}
C {lab_pin.sym} 280 600 0 0 {name=la42 lab=clki}
C {lab_pin.sym} 320 630 0 0 {name=la43 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=la44 lab=vss}
C {pfet.sym} 0 800 0 0 {name=mpi1s model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=la45 lab=sm1}
C {lab_pin.sym} -20 800 0 0 {name=la46 lab=om1}
C {lab_pin.sym} 20 830 0 0 {name=la47 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=la48 lab=vdd}
C {nfet.sym} 0 1000 0 0 {name=mni1s model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 0 {name=la49 lab=sm1}
C {lab_pin.sym} -20 1000 0 0 {name=la50 lab=om1}
C {lab_pin.sym} 20 1030 0 0 {name=la51 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=la52 lab=vss}
C {pfet.sym} 200 800 0 0 {name=mpi1r model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 770 0 0 {name=la53 lab=rm1}
C {lab_pin.sym} 180 800 0 0 {name=la54 lab=op1}
C {lab_pin.sym} 220 830 0 0 {name=la55 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=la56 lab=vdd}
C {nfet.sym} 200 1000 0 0 {name=mni1r model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 970 0 0 {name=la57 lab=rm1}
C {lab_pin.sym} 180 1000 0 0 {name=la58 lab=op1}
C {lab_pin.sym} 220 1030 0 0 {name=la59 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=la60 lab=vss}
C {pfet.sym} 400 800 0 0 {name=mpq1a model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 770 0 0 {name=la61 lab=pq1}
C {lab_pin.sym} 380 800 0 0 {name=la62 lab=rm1}
C {lab_pin.sym} 420 830 0 0 {name=la63 lab=vdd}
C {lab_pin.sym} 420 800 0 0 {name=la64 lab=vdd}
C {pfet.sym} 400 900 0 0 {name=mpq1b model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 870 0 0 {name=la65 lab=q1}
C {lab_pin.sym} 380 900 0 0 {name=la66 lab=qb1}
C {lab_pin.sym} 420 930 0 0 {name=la67 lab=pq1}
C {lab_pin.sym} 420 900 0 0 {name=la68 lab=vdd}
C {nfet.sym} 400 1000 0 0 {name=mnq1a model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 970 0 0 {name=la69 lab=q1}
C {lab_pin.sym} 380 1000 0 0 {name=la70 lab=rm1}
C {lab_pin.sym} 420 1030 0 0 {name=la71 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=la72 lab=vss}
C {nfet.sym} 500 1000 0 0 {name=mnq1b model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 970 0 0 {name=la73 lab=q1}
C {lab_pin.sym} 480 1000 0 0 {name=la74 lab=qb1}
C {lab_pin.sym} 520 1030 0 0 {name=la75 lab=vss}
C {lab_pin.sym} 520 1000 0 0 {name=la76 lab=vss}
C {pfet.sym} 700 800 0 0 {name=mpb1a model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 770 0 0 {name=la77 lab=pb1}
C {lab_pin.sym} 680 800 0 0 {name=la78 lab=sm1}
C {lab_pin.sym} 720 830 0 0 {name=la79 lab=vdd}
C {lab_pin.sym} 720 800 0 0 {name=la80 lab=vdd}
C {pfet.sym} 700 900 0 0 {name=mpb1b model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 870 0 0 {name=la81 lab=qb1}
C {lab_pin.sym} 680 900 0 0 {name=la82 lab=q1}
C {lab_pin.sym} 720 930 0 0 {name=la83 lab=pb1}
C {lab_pin.sym} 720 900 0 0 {name=la84 lab=vdd}
C {nfet.sym} 700 1000 0 0 {name=mnb1a model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 970 0 0 {name=la85 lab=qb1}
C {lab_pin.sym} 680 1000 0 0 {name=la86 lab=sm1}
C {lab_pin.sym} 720 1030 0 0 {name=la87 lab=vss}
C {lab_pin.sym} 720 1000 0 0 {name=la88 lab=vss}
C {nfet.sym} 800 1000 0 0 {name=mnb1b model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 970 0 0 {name=la89 lab=qb1}
C {lab_pin.sym} 780 1000 0 0 {name=la90 lab=q1}
C {lab_pin.sym} 820 1030 0 0 {name=la91 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=la92 lab=vss}

T {LATCH ON TAP 2} 1200 -100 0 0 0.4 0.4 {}
C {pfet.sym} 1200 0 0 0 {name=mpra2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 -30 0 0 {name=lb1 lab=om2}
C {lab_pin.sym} 1180 0 0 0 {name=lb2 lab=clki}
C {lab_pin.sym} 1220 30 0 0 {name=lb3 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=lb4 lab=vdd}
C {pfet.sym} 1400 0 0 0 {name=mplp2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1420 -30 0 0 {name=lb5 lab=om2}
C {lab_pin.sym} 1380 0 0 0 {name=lb6 lab=op2}
C {lab_pin.sym} 1420 30 0 0 {name=lb7 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=lb8 lab=vdd}
C {pfet.sym} 1600 0 0 0 {name=mpln2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1620 -30 0 0 {name=lb9 lab=op2}
C {lab_pin.sym} 1580 0 0 0 {name=lb10 lab=om2}
C {lab_pin.sym} 1620 30 0 0 {name=lb11 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=lb12 lab=vdd}
C {pfet.sym} 1800 0 0 0 {name=mprb2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 -30 0 0 {name=lb13 lab=op2}
C {lab_pin.sym} 1780 0 0 0 {name=lb14 lab=clki}
C {lab_pin.sym} 1820 30 0 0 {name=lb15 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=lb16 lab=vdd}
C {pfet.sym} 2000 0 0 0 {name=mprc2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 -30 0 0 {name=lb17 lab=x2}
C {lab_pin.sym} 1980 0 0 0 {name=lb18 lab=clki}
C {lab_pin.sym} 2020 30 0 0 {name=lb19 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=lb20 lab=vdd}
C {pfet.sym} 2200 0 0 0 {name=mprd2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2220 -30 0 0 {name=lb21 lab=y2}
C {lab_pin.sym} 2180 0 0 0 {name=lb22 lab=clki}
C {lab_pin.sym} 2220 30 0 0 {name=lb23 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=lb24 lab=vdd}
C {nfet.sym} 1400 200 0 0 {name=mnlp2 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1420 170 0 0 {name=lb25 lab=om2}
C {lab_pin.sym} 1380 200 0 0 {name=lb26 lab=op2}
C {lab_pin.sym} 1420 230 0 0 {name=lb27 lab=x2}
C {lab_pin.sym} 1420 200 0 0 {name=lb28 lab=vss}
C {nfet.sym} 1600 200 0 0 {name=mnln2 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1620 170 0 0 {name=lb29 lab=op2}
C {lab_pin.sym} 1580 200 0 0 {name=lb30 lab=om2}
C {lab_pin.sym} 1620 230 0 0 {name=lb31 lab=y2}
C {lab_pin.sym} 1620 200 0 0 {name=lb32 lab=vss}
C {nfet.sym} 1400 400 0 0 {name=minp2 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 1420 370 0 0 {name=lb33 lab=x2}
C {lab_pin.sym} 1380 400 0 0 {name=lb34 lab=vzl}
C {lab_pin.sym} 1420 430 0 0 {name=lb35 lab=s2}
C {lab_pin.sym} 1420 400 0 0 {name=lb36 lab=vss}
C {nfet.sym} 1600 400 0 0 {name=minn2 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 1620 370 0 0 {name=lb37 lab=y2}
C {lab_pin.sym} 1580 400 0 0 {name=lb38 lab=tl2}
C {lab_pin.sym} 1620 430 0 0 {name=lb39 lab=s2}
C {lab_pin.sym} 1620 400 0 0 {name=lb40 lab=vss}
C {nfet.sym} 1500 600 0 0 {name=mtail2 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1520 570 0 0 {name=lb41 lab=s2}
C {lab_pin.sym} 1480 600 0 0 {name=lb42 lab=clki}
C {lab_pin.sym} 1520 630 0 0 {name=lb43 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=lb44 lab=vss}
C {pfet.sym} 1200 800 0 0 {name=mpi2s model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 770 0 0 {name=lb45 lab=sm2}
C {lab_pin.sym} 1180 800 0 0 {name=lb46 lab=om2}
C {lab_pin.sym} 1220 830 0 0 {name=lb47 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=lb48 lab=vdd}
C {nfet.sym} 1200 1000 0 0 {name=mni2s model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 970 0 0 {name=lb49 lab=sm2}
C {lab_pin.sym} 1180 1000 0 0 {name=lb50 lab=om2}
C {lab_pin.sym} 1220 1030 0 0 {name=lb51 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=lb52 lab=vss}
C {pfet.sym} 1400 800 0 0 {name=mpi2r model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 770 0 0 {name=lb53 lab=rm2}
C {lab_pin.sym} 1380 800 0 0 {name=lb54 lab=op2}
C {lab_pin.sym} 1420 830 0 0 {name=lb55 lab=vdd}
C {lab_pin.sym} 1420 800 0 0 {name=lb56 lab=vdd}
C {nfet.sym} 1400 1000 0 0 {name=mni2r model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 970 0 0 {name=lb57 lab=rm2}
C {lab_pin.sym} 1380 1000 0 0 {name=lb58 lab=op2}
C {lab_pin.sym} 1420 1030 0 0 {name=lb59 lab=vss}
C {lab_pin.sym} 1420 1000 0 0 {name=lb60 lab=vss}
C {pfet.sym} 1600 800 0 0 {name=mpq2a model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 770 0 0 {name=lb61 lab=pq2}
C {lab_pin.sym} 1580 800 0 0 {name=lb62 lab=rm2}
C {lab_pin.sym} 1620 830 0 0 {name=lb63 lab=vdd}
C {lab_pin.sym} 1620 800 0 0 {name=lb64 lab=vdd}
C {pfet.sym} 1600 900 0 0 {name=mpq2b model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 870 0 0 {name=lb65 lab=q2}
C {lab_pin.sym} 1580 900 0 0 {name=lb66 lab=qb2}
C {lab_pin.sym} 1620 930 0 0 {name=lb67 lab=pq2}
C {lab_pin.sym} 1620 900 0 0 {name=lb68 lab=vdd}
C {nfet.sym} 1600 1000 0 0 {name=mnq2a model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 970 0 0 {name=lb69 lab=q2}
C {lab_pin.sym} 1580 1000 0 0 {name=lb70 lab=rm2}
C {lab_pin.sym} 1620 1030 0 0 {name=lb71 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=lb72 lab=vss}
C {nfet.sym} 1700 1000 0 0 {name=mnq2b model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1720 970 0 0 {name=lb73 lab=q2}
C {lab_pin.sym} 1680 1000 0 0 {name=lb74 lab=qb2}
C {lab_pin.sym} 1720 1030 0 0 {name=lb75 lab=vss}
C {lab_pin.sym} 1720 1000 0 0 {name=lb76 lab=vss}
C {pfet.sym} 1900 800 0 0 {name=mpb2a model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1920 770 0 0 {name=lb77 lab=pb2}
C {lab_pin.sym} 1880 800 0 0 {name=lb78 lab=sm2}
C {lab_pin.sym} 1920 830 0 0 {name=lb79 lab=vdd}
C {lab_pin.sym} 1920 800 0 0 {name=lb80 lab=vdd}
C {pfet.sym} 1900 900 0 0 {name=mpb2b model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1920 870 0 0 {name=lb81 lab=qb2}
C {lab_pin.sym} 1880 900 0 0 {name=lb82 lab=q2}
C {lab_pin.sym} 1920 930 0 0 {name=lb83 lab=pb2}
C {lab_pin.sym} 1920 900 0 0 {name=lb84 lab=vdd}
C {nfet.sym} 1900 1000 0 0 {name=mnb2a model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1920 970 0 0 {name=lb85 lab=qb2}
C {lab_pin.sym} 1880 1000 0 0 {name=lb86 lab=sm2}
C {lab_pin.sym} 1920 1030 0 0 {name=lb87 lab=vss}
C {lab_pin.sym} 1920 1000 0 0 {name=lb88 lab=vss}
C {nfet.sym} 2000 1000 0 0 {name=mnb2b model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 970 0 0 {name=lb89 lab=qb2}
C {lab_pin.sym} 1980 1000 0 0 {name=lb90 lab=q2}
C {lab_pin.sym} 2020 1030 0 0 {name=lb91 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=lb92 lab=vss}

T {LATCH ON TAP 4} 2400 -100 0 0 0.4 0.4 {}
C {pfet.sym} 2400 0 0 0 {name=mpra4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2420 -30 0 0 {name=ld1 lab=om4}
C {lab_pin.sym} 2380 0 0 0 {name=ld2 lab=clki}
C {lab_pin.sym} 2420 30 0 0 {name=ld3 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=ld4 lab=vdd}
C {pfet.sym} 2600 0 0 0 {name=mplp4 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2620 -30 0 0 {name=ld5 lab=om4}
C {lab_pin.sym} 2580 0 0 0 {name=ld6 lab=op4}
C {lab_pin.sym} 2620 30 0 0 {name=ld7 lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=ld8 lab=vdd}
C {pfet.sym} 2800 0 0 0 {name=mpln4 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2820 -30 0 0 {name=ld9 lab=op4}
C {lab_pin.sym} 2780 0 0 0 {name=ld10 lab=om4}
C {lab_pin.sym} 2820 30 0 0 {name=ld11 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=ld12 lab=vdd}
C {pfet.sym} 3000 0 0 0 {name=mprb4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3020 -30 0 0 {name=ld13 lab=op4}
C {lab_pin.sym} 2980 0 0 0 {name=ld14 lab=clki}
C {lab_pin.sym} 3020 30 0 0 {name=ld15 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=ld16 lab=vdd}
C {pfet.sym} 3200 0 0 0 {name=mprc4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3220 -30 0 0 {name=ld17 lab=x4}
C {lab_pin.sym} 3180 0 0 0 {name=ld18 lab=clki}
C {lab_pin.sym} 3220 30 0 0 {name=ld19 lab=vdd}
C {lab_pin.sym} 3220 0 0 0 {name=ld20 lab=vdd}
C {pfet.sym} 3400 0 0 0 {name=mprd4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3420 -30 0 0 {name=ld21 lab=y4}
C {lab_pin.sym} 3380 0 0 0 {name=ld22 lab=clki}
C {lab_pin.sym} 3420 30 0 0 {name=ld23 lab=vdd}
C {lab_pin.sym} 3420 0 0 0 {name=ld24 lab=vdd}
C {nfet.sym} 2600 200 0 0 {name=mnlp4 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2620 170 0 0 {name=ld25 lab=om4}
C {lab_pin.sym} 2580 200 0 0 {name=ld26 lab=op4}
C {lab_pin.sym} 2620 230 0 0 {name=ld27 lab=x4}
C {lab_pin.sym} 2620 200 0 0 {name=ld28 lab=vss}
C {nfet.sym} 2800 200 0 0 {name=mnln4 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2820 170 0 0 {name=ld29 lab=op4}
C {lab_pin.sym} 2780 200 0 0 {name=ld30 lab=om4}
C {lab_pin.sym} 2820 230 0 0 {name=ld31 lab=y4}
C {lab_pin.sym} 2820 200 0 0 {name=ld32 lab=vss}
C {nfet.sym} 2600 400 0 0 {name=minp4 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 2620 370 0 0 {name=ld33 lab=x4}
C {lab_pin.sym} 2580 400 0 0 {name=ld34 lab=vzl}
C {lab_pin.sym} 2620 430 0 0 {name=ld35 lab=s4}
C {lab_pin.sym} 2620 400 0 0 {name=ld36 lab=vss}
C {nfet.sym} 2800 400 0 0 {name=minn4 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 2820 370 0 0 {name=ld37 lab=y4}
C {lab_pin.sym} 2780 400 0 0 {name=ld38 lab=tl4}
C {lab_pin.sym} 2820 430 0 0 {name=ld39 lab=s4}
C {lab_pin.sym} 2820 400 0 0 {name=ld40 lab=vss}
C {nfet.sym} 2700 600 0 0 {name=mtail4 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2720 570 0 0 {name=ld41 lab=s4}
C {lab_pin.sym} 2680 600 0 0 {name=ld42 lab=clki}
C {lab_pin.sym} 2720 630 0 0 {name=ld43 lab=vss}
C {lab_pin.sym} 2720 600 0 0 {name=ld44 lab=vss}
C {pfet.sym} 2400 800 0 0 {name=mpi4s model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 770 0 0 {name=ld45 lab=sm4}
C {lab_pin.sym} 2380 800 0 0 {name=ld46 lab=om4}
C {lab_pin.sym} 2420 830 0 0 {name=ld47 lab=vdd}
C {lab_pin.sym} 2420 800 0 0 {name=ld48 lab=vdd}
C {nfet.sym} 2400 1000 0 0 {name=mni4s model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 970 0 0 {name=ld49 lab=sm4}
C {lab_pin.sym} 2380 1000 0 0 {name=ld50 lab=om4}
C {lab_pin.sym} 2420 1030 0 0 {name=ld51 lab=vss}
C {lab_pin.sym} 2420 1000 0 0 {name=ld52 lab=vss}
C {pfet.sym} 2600 800 0 0 {name=mpi4r model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 770 0 0 {name=ld53 lab=rm4}
C {lab_pin.sym} 2580 800 0 0 {name=ld54 lab=op4}
C {lab_pin.sym} 2620 830 0 0 {name=ld55 lab=vdd}
C {lab_pin.sym} 2620 800 0 0 {name=ld56 lab=vdd}
C {nfet.sym} 2600 1000 0 0 {name=mni4r model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 970 0 0 {name=ld57 lab=rm4}
C {lab_pin.sym} 2580 1000 0 0 {name=ld58 lab=op4}
C {lab_pin.sym} 2620 1030 0 0 {name=ld59 lab=vss}
C {lab_pin.sym} 2620 1000 0 0 {name=ld60 lab=vss}
C {pfet.sym} 2800 800 0 0 {name=mpq4a model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2820 770 0 0 {name=ld61 lab=pq4}
C {lab_pin.sym} 2780 800 0 0 {name=ld62 lab=rm4}
C {lab_pin.sym} 2820 830 0 0 {name=ld63 lab=vdd}
C {lab_pin.sym} 2820 800 0 0 {name=ld64 lab=vdd}
C {pfet.sym} 2800 900 0 0 {name=mpq4b model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2820 870 0 0 {name=ld65 lab=q4}
C {lab_pin.sym} 2780 900 0 0 {name=ld66 lab=qb4}
C {lab_pin.sym} 2820 930 0 0 {name=ld67 lab=pq4}
C {lab_pin.sym} 2820 900 0 0 {name=ld68 lab=vdd}
C {nfet.sym} 2800 1000 0 0 {name=mnq4a model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2820 970 0 0 {name=ld69 lab=q4}
C {lab_pin.sym} 2780 1000 0 0 {name=ld70 lab=rm4}
C {lab_pin.sym} 2820 1030 0 0 {name=ld71 lab=vss}
C {lab_pin.sym} 2820 1000 0 0 {name=ld72 lab=vss}
C {nfet.sym} 2900 1000 0 0 {name=mnq4b model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2920 970 0 0 {name=ld73 lab=q4}
C {lab_pin.sym} 2880 1000 0 0 {name=ld74 lab=qb4}
C {lab_pin.sym} 2920 1030 0 0 {name=ld75 lab=vss}
C {lab_pin.sym} 2920 1000 0 0 {name=ld76 lab=vss}
C {pfet.sym} 3100 800 0 0 {name=mpb4a model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3120 770 0 0 {name=ld77 lab=pb4}
C {lab_pin.sym} 3080 800 0 0 {name=ld78 lab=sm4}
C {lab_pin.sym} 3120 830 0 0 {name=ld79 lab=vdd}
C {lab_pin.sym} 3120 800 0 0 {name=ld80 lab=vdd}
C {pfet.sym} 3100 900 0 0 {name=mpb4b model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3120 870 0 0 {name=ld81 lab=qb4}
C {lab_pin.sym} 3080 900 0 0 {name=ld82 lab=q4}
C {lab_pin.sym} 3120 930 0 0 {name=ld83 lab=pb4}
C {lab_pin.sym} 3120 900 0 0 {name=ld84 lab=vdd}
C {nfet.sym} 3100 1000 0 0 {name=mnb4a model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3120 970 0 0 {name=ld85 lab=qb4}
C {lab_pin.sym} 3080 1000 0 0 {name=ld86 lab=sm4}
C {lab_pin.sym} 3120 1030 0 0 {name=ld87 lab=vss}
C {lab_pin.sym} 3120 1000 0 0 {name=ld88 lab=vss}
C {nfet.sym} 3200 1000 0 0 {name=mnb4b model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3220 970 0 0 {name=ld89 lab=qb4}
C {lab_pin.sym} 3180 1000 0 0 {name=ld90 lab=q4}
C {lab_pin.sym} 3220 1030 0 0 {name=ld91 lab=vss}
C {lab_pin.sym} 3220 1000 0 0 {name=ld92 lab=vss}

T {LATCH ON TAP 5} 3600 -100 0 0 0.4 0.4 {}
C {pfet.sym} 3600 0 0 0 {name=mpra5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3620 -30 0 0 {name=le1 lab=om5}
C {lab_pin.sym} 3580 0 0 0 {name=le2 lab=clki}
C {lab_pin.sym} 3620 30 0 0 {name=le3 lab=vdd}
C {lab_pin.sym} 3620 0 0 0 {name=le4 lab=vdd}
C {pfet.sym} 3800 0 0 0 {name=mplp5 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3820 -30 0 0 {name=le5 lab=om5}
C {lab_pin.sym} 3780 0 0 0 {name=le6 lab=op5}
C {lab_pin.sym} 3820 30 0 0 {name=le7 lab=vdd}
C {lab_pin.sym} 3820 0 0 0 {name=le8 lab=vdd}
C {pfet.sym} 4000 0 0 0 {name=mpln5 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 4020 -30 0 0 {name=le9 lab=op5}
C {lab_pin.sym} 3980 0 0 0 {name=le10 lab=om5}
C {lab_pin.sym} 4020 30 0 0 {name=le11 lab=vdd}
C {lab_pin.sym} 4020 0 0 0 {name=le12 lab=vdd}
C {pfet.sym} 4200 0 0 0 {name=mprb5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 4220 -30 0 0 {name=le13 lab=op5}
C {lab_pin.sym} 4180 0 0 0 {name=le14 lab=clki}
C {lab_pin.sym} 4220 30 0 0 {name=le15 lab=vdd}
C {lab_pin.sym} 4220 0 0 0 {name=le16 lab=vdd}
C {pfet.sym} 4400 0 0 0 {name=mprc5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4420 -30 0 0 {name=le17 lab=x5}
C {lab_pin.sym} 4380 0 0 0 {name=le18 lab=clki}
C {lab_pin.sym} 4420 30 0 0 {name=le19 lab=vdd}
C {lab_pin.sym} 4420 0 0 0 {name=le20 lab=vdd}
C {pfet.sym} 4600 0 0 0 {name=mprd5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4620 -30 0 0 {name=le21 lab=y5}
C {lab_pin.sym} 4580 0 0 0 {name=le22 lab=clki}
C {lab_pin.sym} 4620 30 0 0 {name=le23 lab=vdd}
C {lab_pin.sym} 4620 0 0 0 {name=le24 lab=vdd}
C {nfet.sym} 3800 200 0 0 {name=mnlp5 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 3820 170 0 0 {name=le25 lab=om5}
C {lab_pin.sym} 3780 200 0 0 {name=le26 lab=op5}
C {lab_pin.sym} 3820 230 0 0 {name=le27 lab=x5}
C {lab_pin.sym} 3820 200 0 0 {name=le28 lab=vss}
C {nfet.sym} 4000 200 0 0 {name=mnln5 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 4020 170 0 0 {name=le29 lab=op5}
C {lab_pin.sym} 3980 200 0 0 {name=le30 lab=om5}
C {lab_pin.sym} 4020 230 0 0 {name=le31 lab=y5}
C {lab_pin.sym} 4020 200 0 0 {name=le32 lab=vss}
C {nfet.sym} 3800 400 0 0 {name=minp5 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 3820 370 0 0 {name=le33 lab=x5}
C {lab_pin.sym} 3780 400 0 0 {name=le34 lab=vzl}
C {lab_pin.sym} 3820 430 0 0 {name=le35 lab=s5}
C {lab_pin.sym} 3820 400 0 0 {name=le36 lab=vss}
C {nfet.sym} 4000 400 0 0 {name=minn5 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 4020 370 0 0 {name=le37 lab=y5}
C {lab_pin.sym} 3980 400 0 0 {name=le38 lab=tl5}
C {lab_pin.sym} 4020 430 0 0 {name=le39 lab=s5}
C {lab_pin.sym} 4020 400 0 0 {name=le40 lab=vss}
C {nfet.sym} 3900 600 0 0 {name=mtail5 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 3920 570 0 0 {name=le41 lab=s5}
C {lab_pin.sym} 3880 600 0 0 {name=le42 lab=clki}
C {lab_pin.sym} 3920 630 0 0 {name=le43 lab=vss}
C {lab_pin.sym} 3920 600 0 0 {name=le44 lab=vss}
C {pfet.sym} 3600 800 0 0 {name=mpi5s model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3620 770 0 0 {name=le45 lab=sm5}
C {lab_pin.sym} 3580 800 0 0 {name=le46 lab=om5}
C {lab_pin.sym} 3620 830 0 0 {name=le47 lab=vdd}
C {lab_pin.sym} 3620 800 0 0 {name=le48 lab=vdd}
C {nfet.sym} 3600 1000 0 0 {name=mni5s model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3620 970 0 0 {name=le49 lab=sm5}
C {lab_pin.sym} 3580 1000 0 0 {name=le50 lab=om5}
C {lab_pin.sym} 3620 1030 0 0 {name=le51 lab=vss}
C {lab_pin.sym} 3620 1000 0 0 {name=le52 lab=vss}
C {pfet.sym} 3800 800 0 0 {name=mpi5r model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3820 770 0 0 {name=le53 lab=rm5}
C {lab_pin.sym} 3780 800 0 0 {name=le54 lab=op5}
C {lab_pin.sym} 3820 830 0 0 {name=le55 lab=vdd}
C {lab_pin.sym} 3820 800 0 0 {name=le56 lab=vdd}
C {nfet.sym} 3800 1000 0 0 {name=mni5r model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3820 970 0 0 {name=le57 lab=rm5}
C {lab_pin.sym} 3780 1000 0 0 {name=le58 lab=op5}
C {lab_pin.sym} 3820 1030 0 0 {name=le59 lab=vss}
C {lab_pin.sym} 3820 1000 0 0 {name=le60 lab=vss}
C {pfet.sym} 4000 800 0 0 {name=mpq5a model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4020 770 0 0 {name=le61 lab=pq5}
C {lab_pin.sym} 3980 800 0 0 {name=le62 lab=rm5}
C {lab_pin.sym} 4020 830 0 0 {name=le63 lab=vdd}
C {lab_pin.sym} 4020 800 0 0 {name=le64 lab=vdd}
C {pfet.sym} 4000 900 0 0 {name=mpq5b model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4020 870 0 0 {name=le65 lab=q5}
C {lab_pin.sym} 3980 900 0 0 {name=le66 lab=qb5}
C {lab_pin.sym} 4020 930 0 0 {name=le67 lab=pq5}
C {lab_pin.sym} 4020 900 0 0 {name=le68 lab=vdd}
C {nfet.sym} 4000 1000 0 0 {name=mnq5a model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4020 970 0 0 {name=le69 lab=q5}
C {lab_pin.sym} 3980 1000 0 0 {name=le70 lab=rm5}
C {lab_pin.sym} 4020 1030 0 0 {name=le71 lab=vss}
C {lab_pin.sym} 4020 1000 0 0 {name=le72 lab=vss}
C {nfet.sym} 4100 1000 0 0 {name=mnq5b model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4120 970 0 0 {name=le73 lab=q5}
C {lab_pin.sym} 4080 1000 0 0 {name=le74 lab=qb5}
C {lab_pin.sym} 4120 1030 0 0 {name=le75 lab=vss}
C {lab_pin.sym} 4120 1000 0 0 {name=le76 lab=vss}
C {pfet.sym} 4300 800 0 0 {name=mpb5a model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4320 770 0 0 {name=le77 lab=pb5}
C {lab_pin.sym} 4280 800 0 0 {name=le78 lab=sm5}
C {lab_pin.sym} 4320 830 0 0 {name=le79 lab=vdd}
C {lab_pin.sym} 4320 800 0 0 {name=le80 lab=vdd}
C {pfet.sym} 4300 900 0 0 {name=mpb5b model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4320 870 0 0 {name=le81 lab=qb5}
C {lab_pin.sym} 4280 900 0 0 {name=le82 lab=q5}
C {lab_pin.sym} 4320 930 0 0 {name=le83 lab=pb5}
C {lab_pin.sym} 4320 900 0 0 {name=le84 lab=vdd}
C {nfet.sym} 4300 1000 0 0 {name=mnb5a model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4320 970 0 0 {name=le85 lab=qb5}
C {lab_pin.sym} 4280 1000 0 0 {name=le86 lab=sm5}
C {lab_pin.sym} 4320 1030 0 0 {name=le87 lab=vss}
C {lab_pin.sym} 4320 1000 0 0 {name=le88 lab=vss}
C {nfet.sym} 4400 1000 0 0 {name=mnb5b model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4420 970 0 0 {name=le89 lab=qb5}
C {lab_pin.sym} 4380 1000 0 0 {name=le90 lab=q5}
C {lab_pin.sym} 4420 1030 0 0 {name=le91 lab=vss}
C {lab_pin.sym} 4420 1000 0 0 {name=le92 lab=vss}

T {Every latch alike. Input pair 64 fins, 2.7 mV of offset for the pair (15 mV over the root of 32).
Cross-coupled NMOS 12 fins and PMOS 8 fins, whose offsets the input pair's gain divides.
Tail 24 fins, a decision in 76 ps at ss, 0.665 V, 105 C.
Reset 4 fins on the outputs and 2 on the inner nodes, recharged within 0.15 ns.
Each output drives a 2-fin inverter, so the NOR set-reset latch loads both sides alike whatever it holds.
NAND gates straight on op and om gave a few mV of hysteresis.} 0 1100 0 0 0.2 0.2 {}
T {Both inner nodes fall to ground in every decision and are recharged in reset, so the charge kicked
into vz returns each cycle. Without the input filters it moved C1 by 0.38 mV.} 0 1250 0 0 0.2 0.2 {}

T {OUTPUTS} 4900 -100 0 0 0.4 0.4 {}
C {pfet.sym} 4900 0 0 0 {name=mpab model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4920 -30 0 0 {name=lo1 lab=above}
C {lab_pin.sym} 4880 0 0 0 {name=lo2 lab=qb4}
C {lab_pin.sym} 4920 30 0 0 {name=lo3 lab=vdd}
C {lab_pin.sym} 4920 0 0 0 {name=lo4 lab=vdd}
C {nfet.sym} 4900 200 0 0 {name=mnab model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4920 170 0 0 {name=lo5 lab=above}
C {lab_pin.sym} 4880 200 0 0 {name=lo6 lab=qb4}
C {lab_pin.sym} 4920 230 0 0 {name=lo7 lab=vss}
C {lab_pin.sym} 4920 200 0 0 {name=lo8 lab=vss}
T {above: vz over tap 4} 4880 245 0 0 0.2 0.2 {}
C {pfet.sym} 5200 0 0 0 {name=mpbe model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5220 -30 0 0 {name=lo9 lab=below}
C {lab_pin.sym} 5180 0 0 0 {name=lo10 lab=q2}
C {lab_pin.sym} 5220 30 0 0 {name=lo11 lab=vdd}
C {lab_pin.sym} 5220 0 0 0 {name=lo12 lab=vdd}
C {nfet.sym} 5200 200 0 0 {name=mnbe model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5220 170 0 0 {name=lo13 lab=below}
C {lab_pin.sym} 5180 200 0 0 {name=lo14 lab=q2}
C {lab_pin.sym} 5220 230 0 0 {name=lo15 lab=vss}
C {lab_pin.sym} 5220 200 0 0 {name=lo16 lab=vss}
T {below: vz under tap 2} 5180 245 0 0 0.2 0.2 {}
C {pfet.sym} 5500 0 0 0 {name=mpoa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5520 -30 0 0 {name=lo17 lab=outside}
C {lab_pin.sym} 5480 0 0 0 {name=lo18 lab=q1}
C {lab_pin.sym} 5520 30 0 0 {name=lo19 lab=vdd}
C {lab_pin.sym} 5520 0 0 0 {name=lo20 lab=vdd}
C {pfet.sym} 5700 0 0 0 {name=mpob model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5720 -30 0 0 {name=lo21 lab=outside}
C {lab_pin.sym} 5680 0 0 0 {name=lo22 lab=qb5}
C {lab_pin.sym} 5720 30 0 0 {name=lo23 lab=vdd}
C {lab_pin.sym} 5720 0 0 0 {name=lo24 lab=vdd}
C {nfet.sym} 5500 200 0 0 {name=mnoa model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5520 170 0 0 {name=lo25 lab=outside}
C {lab_pin.sym} 5480 200 0 0 {name=lo26 lab=q1}
C {lab_pin.sym} 5520 230 0 0 {name=lo27 lab=no}
C {lab_pin.sym} 5520 200 0 0 {name=lo28 lab=vss}
C {nfet.sym} 5700 200 0 0 {name=mnob model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5720 170 0 0 {name=lo29 lab=no}
C {lab_pin.sym} 5680 200 0 0 {name=lo30 lab=qb5}
C {lab_pin.sym} 5720 230 0 0 {name=lo31 lab=vss}
C {lab_pin.sym} 5720 200 0 0 {name=lo32 lab=vss}
T {outside: NAND of q1 and qb5, vz under tap 1 or over tap 5} 5480 245 0 0 0.2 0.2 {}

T {WIRE LOADS} -800 1400 0 0 0.4 0.4 {}
C {capa.sym} -800 1500 0 0 {name=cw0 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} -800 1470 0 0 {name=lw0 lab=clkb}
C {lab_pin.sym} -800 1530 0 0 {name=lw1 lab=vss}
C {capa.sym} -600 1500 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} -600 1470 0 0 {name=lw2 lab=clki}
C {lab_pin.sym} -600 1530 0 0 {name=lw3 lab=vss}
C {capa.sym} -400 1500 0 0 {name=cw2 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} -400 1470 0 0 {name=lw4 lab=vz}
C {lab_pin.sym} -400 1530 0 0 {name=lw5 lab=vss}
C {capa.sym} -200 1500 0 0 {name=cw3 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} -200 1470 0 0 {name=lw6 lab=above}
C {lab_pin.sym} -200 1530 0 0 {name=lw7 lab=vss}
C {capa.sym} 0 1500 0 0 {name=cw4 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 1470 0 0 {name=lw8 lab=below}
C {lab_pin.sym} 0 1530 0 0 {name=lw9 lab=vss}
C {capa.sym} 200 1500 0 0 {name=cw5 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 200 1470 0 0 {name=lw10 lab=outside}
C {lab_pin.sym} 200 1530 0 0 {name=lw11 lab=vss}
C {capa.sym} 400 1500 0 0 {name=cw6 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 400 1470 0 0 {name=lw12 lab=no}
C {lab_pin.sym} 400 1530 0 0 {name=lw13 lab=vss}
C {capa.sym} 0 1700 0 0 {name=cw10 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 0 1670 0 0 {name=lw14 lab=s1}
C {lab_pin.sym} 0 1730 0 0 {name=lw15 lab=vss}
C {capa.sym} 100 1700 0 0 {name=cw11 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 100 1670 0 0 {name=lw16 lab=x1}
C {lab_pin.sym} 100 1730 0 0 {name=lw17 lab=vss}
C {capa.sym} 200 1700 0 0 {name=cw12 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 200 1670 0 0 {name=lw18 lab=y1}
C {lab_pin.sym} 200 1730 0 0 {name=lw19 lab=vss}
C {capa.sym} 300 1700 0 0 {name=cw13 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 300 1670 0 0 {name=lw20 lab=op1}
C {lab_pin.sym} 300 1730 0 0 {name=lw21 lab=vss}
C {capa.sym} 400 1700 0 0 {name=cw14 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 400 1670 0 0 {name=lw22 lab=om1}
C {lab_pin.sym} 400 1730 0 0 {name=lw23 lab=vss}
C {capa.sym} 500 1700 0 0 {name=cw15 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 500 1670 0 0 {name=lw24 lab=q1}
C {lab_pin.sym} 500 1730 0 0 {name=lw25 lab=vss}
C {capa.sym} 600 1700 0 0 {name=cw16 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 1670 0 0 {name=lw26 lab=qb1}
C {lab_pin.sym} 600 1730 0 0 {name=lw27 lab=vss}
C {capa.sym} 700 1700 0 0 {name=cw17 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 700 1670 0 0 {name=lw28 lab=sm1}
C {lab_pin.sym} 700 1730 0 0 {name=lw29 lab=vss}
C {capa.sym} 800 1700 0 0 {name=cw18 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 800 1670 0 0 {name=lw30 lab=rm1}
C {lab_pin.sym} 800 1730 0 0 {name=lw31 lab=vss}
C {capa.sym} 1200 1700 0 0 {name=cw20 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 1670 0 0 {name=lw32 lab=s2}
C {lab_pin.sym} 1200 1730 0 0 {name=lw33 lab=vss}
C {capa.sym} 1300 1700 0 0 {name=cw21 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1300 1670 0 0 {name=lw34 lab=x2}
C {lab_pin.sym} 1300 1730 0 0 {name=lw35 lab=vss}
C {capa.sym} 1400 1700 0 0 {name=cw22 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1400 1670 0 0 {name=lw36 lab=y2}
C {lab_pin.sym} 1400 1730 0 0 {name=lw37 lab=vss}
C {capa.sym} 1500 1700 0 0 {name=cw23 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1500 1670 0 0 {name=lw38 lab=op2}
C {lab_pin.sym} 1500 1730 0 0 {name=lw39 lab=vss}
C {capa.sym} 1600 1700 0 0 {name=cw24 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1600 1670 0 0 {name=lw40 lab=om2}
C {lab_pin.sym} 1600 1730 0 0 {name=lw41 lab=vss}
C {capa.sym} 1700 1700 0 0 {name=cw25 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1700 1670 0 0 {name=lw42 lab=q2}
C {lab_pin.sym} 1700 1730 0 0 {name=lw43 lab=vss}
C {capa.sym} 1800 1700 0 0 {name=cw26 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 1670 0 0 {name=lw44 lab=qb2}
C {lab_pin.sym} 1800 1730 0 0 {name=lw45 lab=vss}
C {capa.sym} 1900 1700 0 0 {name=cw27 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1900 1670 0 0 {name=lw46 lab=sm2}
C {lab_pin.sym} 1900 1730 0 0 {name=lw47 lab=vss}
C {capa.sym} 2000 1700 0 0 {name=cw28 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2000 1670 0 0 {name=lw48 lab=rm2}
C {lab_pin.sym} 2000 1730 0 0 {name=lw49 lab=vss}
C {capa.sym} 2400 1700 0 0 {name=cw40 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2400 1670 0 0 {name=lw50 lab=s4}
C {lab_pin.sym} 2400 1730 0 0 {name=lw51 lab=vss}
C {capa.sym} 2500 1700 0 0 {name=cw41 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2500 1670 0 0 {name=lw52 lab=x4}
C {lab_pin.sym} 2500 1730 0 0 {name=lw53 lab=vss}
C {capa.sym} 2600 1700 0 0 {name=cw42 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2600 1670 0 0 {name=lw54 lab=y4}
C {lab_pin.sym} 2600 1730 0 0 {name=lw55 lab=vss}
C {capa.sym} 2700 1700 0 0 {name=cw43 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2700 1670 0 0 {name=lw56 lab=op4}
C {lab_pin.sym} 2700 1730 0 0 {name=lw57 lab=vss}
C {capa.sym} 2800 1700 0 0 {name=cw44 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2800 1670 0 0 {name=lw58 lab=om4}
C {lab_pin.sym} 2800 1730 0 0 {name=lw59 lab=vss}
C {capa.sym} 2900 1700 0 0 {name=cw45 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2900 1670 0 0 {name=lw60 lab=q4}
C {lab_pin.sym} 2900 1730 0 0 {name=lw61 lab=vss}
C {capa.sym} 3000 1700 0 0 {name=cw46 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3000 1670 0 0 {name=lw62 lab=qb4}
C {lab_pin.sym} 3000 1730 0 0 {name=lw63 lab=vss}
C {capa.sym} 3100 1700 0 0 {name=cw47 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3100 1670 0 0 {name=lw64 lab=sm4}
C {lab_pin.sym} 3100 1730 0 0 {name=lw65 lab=vss}
C {capa.sym} 3200 1700 0 0 {name=cw48 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3200 1670 0 0 {name=lw66 lab=rm4}
C {lab_pin.sym} 3200 1730 0 0 {name=lw67 lab=vss}
C {capa.sym} 3600 1700 0 0 {name=cw50 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3600 1670 0 0 {name=lw68 lab=s5}
C {lab_pin.sym} 3600 1730 0 0 {name=lw69 lab=vss}
C {capa.sym} 3700 1700 0 0 {name=cw51 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3700 1670 0 0 {name=lw70 lab=x5}
C {lab_pin.sym} 3700 1730 0 0 {name=lw71 lab=vss}
C {capa.sym} 3800 1700 0 0 {name=cw52 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3800 1670 0 0 {name=lw72 lab=y5}
C {lab_pin.sym} 3800 1730 0 0 {name=lw73 lab=vss}
C {capa.sym} 3900 1700 0 0 {name=cw53 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3900 1670 0 0 {name=lw74 lab=op5}
C {lab_pin.sym} 3900 1730 0 0 {name=lw75 lab=vss}
C {capa.sym} 4000 1700 0 0 {name=cw54 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 4000 1670 0 0 {name=lw76 lab=om5}
C {lab_pin.sym} 4000 1730 0 0 {name=lw77 lab=vss}
C {capa.sym} 4100 1700 0 0 {name=cw55 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 4100 1670 0 0 {name=lw78 lab=q5}
C {lab_pin.sym} 4100 1730 0 0 {name=lw79 lab=vss}
C {capa.sym} 4200 1700 0 0 {name=cw56 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 4200 1670 0 0 {name=lw80 lab=qb5}
C {lab_pin.sym} 4200 1730 0 0 {name=lw81 lab=vss}
C {capa.sym} 4300 1700 0 0 {name=cw57 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 4300 1670 0 0 {name=lw82 lab=sm5}
C {lab_pin.sym} 4300 1730 0 0 {name=lw83 lab=vss}
C {capa.sym} 4400 1700 0 0 {name=cw58 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 4400 1670 0 0 {name=lw84 lab=rm5}
C {lab_pin.sym} 4400 1730 0 0 {name=lw85 lab=vss}
C {capa.sym} 900 1700 0 0 {name=cw100 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 900 1670 0 0 {name=lw100 lab=pq1}
C {lab_pin.sym} 900 1730 0 0 {name=lw101 lab=vss}
C {capa.sym} 1000 1700 0 0 {name=cw102 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1000 1670 0 0 {name=lw102 lab=pb1}
C {lab_pin.sym} 1000 1730 0 0 {name=lw103 lab=vss}
C {capa.sym} 2100 1700 0 0 {name=cw110 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2100 1670 0 0 {name=lw110 lab=pq2}
C {lab_pin.sym} 2100 1730 0 0 {name=lw111 lab=vss}
C {capa.sym} 2200 1700 0 0 {name=cw112 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 2200 1670 0 0 {name=lw112 lab=pb2}
C {lab_pin.sym} 2200 1730 0 0 {name=lw113 lab=vss}
C {capa.sym} 3300 1700 0 0 {name=cw120 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3300 1670 0 0 {name=lw120 lab=pq4}
C {lab_pin.sym} 3300 1730 0 0 {name=lw121 lab=vss}
C {capa.sym} 3400 1700 0 0 {name=cw122 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 3400 1670 0 0 {name=lw122 lab=pb4}
C {lab_pin.sym} 3400 1730 0 0 {name=lw123 lab=vss}
C {capa.sym} 4500 1700 0 0 {name=cw130 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 4500 1670 0 0 {name=lw130 lab=pq5}
C {lab_pin.sym} 4500 1730 0 0 {name=lw131 lab=vss}
C {capa.sym} 4600 1700 0 0 {name=cw132 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 4600 1670 0 0 {name=lw132 lab=pb5}
C {lab_pin.sym} 4600 1730 0 0 {name=lw133 lab=vss}
C {capa.sym} 600 1500 0 0 {name=cw7 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 600 1470 0 0 {name=lw200 lab=vzl}
C {lab_pin.sym} 600 1530 0 0 {name=lw201 lab=vss}
C {capa.sym} 800 1500 0 0 {name=cw8 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 800 1470 0 0 {name=lw202 lab=tl1}
C {lab_pin.sym} 800 1530 0 0 {name=lw203 lab=vss}
C {capa.sym} 1000 1500 0 0 {name=cw9 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1000 1470 0 0 {name=lw204 lab=tl2}
C {lab_pin.sym} 1000 1530 0 0 {name=lw205 lab=vss}
C {capa.sym} 1200 1500 0 0 {name=cw19 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=lw206 lab=tl4}
C {lab_pin.sym} 1200 1530 0 0 {name=lw207 lab=vss}
C {capa.sym} 1400 1500 0 0 {name=cw29 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1400 1470 0 0 {name=lw208 lab=tl5}
C {lab_pin.sym} 1400 1530 0 0 {name=lw209 lab=vss}
C {ipin.sym} -1200 -240 0 0 {name=p1 lab=clk}
C {ipin.sym} -1200 -220 0 0 {name=p2 lab=vz}
C {ipin.sym} -1200 -200 0 0 {name=p3 lab=t1}
C {ipin.sym} -1200 -180 0 0 {name=p4 lab=t2}
C {ipin.sym} -1200 -160 0 0 {name=p5 lab=t4}
C {ipin.sym} -1200 -140 0 0 {name=p6 lab=t5}
C {opin.sym} -1200 -120 0 0 {name=p7 lab=above}
C {opin.sym} -1200 -100 0 0 {name=p8 lab=below}
C {opin.sym} -1200 -80 0 0 {name=p9 lab=outside}
C {iopin.sym} -1200 -60 0 0 {name=p10 lab=vdd}
C {iopin.sym} -1200 -40 0 0 {name=p11 lab=vss}

v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=mp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: minimum load on the multiplexer} -20 45 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=mn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {1 fin: minimum load on the multiplexer} 580 45 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=cw1 value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=vss}
T {wire load} 1180 45 0 0 0.2 0.2 {}
C {ipin.sym} -400 -140 0 0 {name=p1 lab=in}
C {opin.sym} -400 -120 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vss}

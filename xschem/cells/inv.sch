v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 -60 0 0 {name=mp model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 0 60 0 0 {name=mn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=out}
C {lab_pin.sym} 20 60 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 -60 0 0 {name=l7 lab=in}
C {lab_pin.sym} -20 60 0 0 {name=l8 lab=in}
C {capa.sym} 100 0 0 0 {name=cw value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 100 30 0 0 {name=l10 lab=vss}
C {ipin.sym} -100 -100 0 0 {name=p1 lab=in}
C {opin.sym} -100 -80 0 0 {name=p2 lab=out}
C {iopin.sym} -100 -60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -100 -40 0 0 {name=p4 lab=vss}

v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {res.sym} 0 0 0 0 {name=R1 value="\{10k*rspread\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vz}
T {zero near a sixth of crossover} -20 45 0 0 0.2 0.2 {}
C {capa.sym} 600 0 0 0 {name=C1 value="\{12p*cspread\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l3 lab=vz}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=vss}
T {C1/C2 = 40 for margin} 580 45 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=C2 value="\{0.3p*cspread\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 1200 30 0 0 {name=l6 lab=vss}
T {ripple pole near 54 MHz} 1180 45 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=cw value="\{0.15f*wirex*cspread\}" m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l7 lab=vz}
C {lab_pin.sym} 1800 30 0 0 {name=l8 lab=vss}
T {wire load} 1780 45 0 0 0.2 0.2 {}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -100 0 0 {name=p2 lab=vz}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vss}

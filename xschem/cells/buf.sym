v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -20 60 120 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 125 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
L 4 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=gate dir=in}
L 4 -80 20 -60 20 {}
T {gate} -55 14 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=out dir=out}
L 4 80 40 60 40 {}
T {out} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=tap dir=out}
L 4 80 60 60 60 {}
T {tap} 55 54 0 1 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vdd dir=inout}
L 4 -80 80 -60 80 {}
T {vdd} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vss dir=inout}
L 4 -80 100 -60 100 {}
T {vss} -55 94 0 0 0.15 0.15 {}

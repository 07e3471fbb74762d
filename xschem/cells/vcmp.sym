v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -20 60 220 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 225 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
L 4 -80 0 -60 0 {}
T {clk} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vz dir=in}
L 4 -80 20 -60 20 {}
T {vz} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=t1 dir=in}
L 4 -80 40 -60 40 {}
T {t1} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=t2 dir=in}
L 4 -80 60 -60 60 {}
T {t2} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=t4 dir=in}
L 4 -80 80 -60 80 {}
T {t4} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=t5 dir=in}
L 4 -80 100 -60 100 {}
T {t5} -55 94 0 0 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=above dir=out}
L 4 60 120 80 120 {}
T {above} 20 114 0 0 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=below dir=out}
L 4 60 140 80 140 {}
T {below} 20 134 0 0 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=outside dir=out}
L 4 60 160 80 160 {}
T {outside} 20 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=vdd dir=inout}
L 4 -80 180 -60 180 {}
T {vdd} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=vss dir=inout}
L 4 -80 200 -60 200 {}
T {vss} -55 194 0 0 0.15 0.15 {}

v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -20 60 360 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 365 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vctrl dir=in}
L 4 -80 0 -60 0 {}
T {vctrl} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=band3 dir=in}
L 4 -80 20 -60 20 {}
T {band3} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=band2 dir=in}
L 4 -80 40 -60 40 {}
T {band2} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=band1 dir=in}
L 4 -80 60 -60 60 {}
T {band1} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=band0 dir=in}
L 4 -80 80 -60 80 {}
T {band0} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=fs6 dir=in}
L 4 -80 100 -60 100 {}
T {fs6} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=fs5 dir=in}
L 4 -80 120 -60 120 {}
T {fs5} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=fs4 dir=in}
L 4 -80 140 -60 140 {}
T {fs4} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=fs3 dir=in}
L 4 -80 160 -60 160 {}
T {fs3} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=fs2 dir=in}
L 4 -80 180 -60 180 {}
T {fs2} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=fs1 dir=in}
L 4 -80 200 -60 200 {}
T {fs1} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=fs0 dir=in}
L 4 -80 220 -60 220 {}
T {fs0} -55 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=en dir=in}
L 4 -80 240 -60 240 {}
T {en} -55 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=fast dir=in}
L 4 -80 260 -60 260 {}
T {fast} -55 254 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=ibn dir=in}
L 4 -80 280 -60 280 {}
T {ibn} -55 274 0 0 0.15 0.15 {}
B 5 77.5 297.5 82.5 302.5 {name=out dir=out}
L 4 80 300 60 300 {}
T {out} 55 294 0 1 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=vdd dir=inout}
L 4 -80 320 -60 320 {}
T {vdd} -55 314 0 0 0.15 0.15 {}
B 5 -82.5 337.5 -77.5 342.5 {name=vss dir=inout}
L 4 -80 340 -60 340 {}
T {vss} -55 334 0 0 0.15 0.15 {}

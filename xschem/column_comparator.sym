v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdig dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=col dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcm dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=az dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=dec dir=out}
T {vdd} -75 -87 0 0 0.15 0.15 {}
T {vss} -75 -67 0 0 0.15 0.15 {}
T {vdig} -75 -47 0 0 0.15 0.15 {}
T {col} -75 -27 0 0 0.15 0.15 {}
T {vcm} -75 -7 0 0 0.15 0.15 {}
T {az} -75 13 0 0 0.15 0.15 {}
T {clk} -75 33 0 0 0.15 0.15 {}
T {dec} 55 -7 0 0 0.15 0.15 {}
T {@symname} -60 55 0 0 0.2 0.2 {}
T {@name} -80 -120 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 150 100 150 {}
L 4 -100 -10 -100 150 {}
L 4 100 -10 100 150 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
L 4 -120 10 -100 10 {}
T {vdd} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vss dir=inout}
L 4 -120 30 -100 30 {}
T {vss} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vinj dir=inout}
L 4 -120 50 -100 50 {}
T {vinj} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=vpc dir=inout}
L 4 -120 70 -100 70 {}
T {vpc} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=vnc dir=inout}
L 4 -120 90 -100 90 {}
T {vnc} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=vsref dir=inout}
L 4 -120 110 -100 110 {}
T {vsref} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=blind dir=inout}
L 4 -120 130 -100 130 {}
T {blind} -95 124 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=vbn dir=inout}
L 4 100 10 120 10 {}
T {vbn} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=col dir=inout}
L 4 100 30 120 30 {}
T {col} 95 24 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 60 -40 0 0 0.2 0.2 {}

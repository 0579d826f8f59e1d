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
L 4 -100 230 100 230 {}
L 4 -100 -10 -100 230 {}
L 4 100 -10 100 230 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
L 4 -120 10 -100 10 {}
T {vdd} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vss dir=inout}
L 4 -120 30 -100 30 {}
T {vss} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=bol1 dir=inout}
L 4 -120 50 -100 50 {}
T {bol1} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=bol2 dir=inout}
L 4 -120 70 -100 70 {}
T {bol2} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=bol3 dir=inout}
L 4 -120 90 -100 90 {}
T {bol3} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=bol4 dir=inout}
L 4 -120 110 -100 110 {}
T {bol4} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=sel1 dir=inout}
L 4 -120 130 -100 130 {}
T {sel1} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=sel2 dir=inout}
L 4 -120 150 -100 150 {}
T {sel2} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=sel3 dir=inout}
L 4 -120 170 -100 170 {}
T {sel3} -95 164 0 0 0.2 0.2 {}
B 5 -122.5 187.5 -117.5 192.5 {name=sel4 dir=inout}
L 4 -120 190 -100 190 {}
T {sel4} -95 184 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=vinj dir=inout}
L 4 100 10 120 10 {}
T {vinj} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vpc dir=inout}
L 4 100 30 120 30 {}
T {vpc} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=vnc dir=inout}
L 4 100 50 120 50 {}
T {vnc} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=vcl dir=inout}
L 4 100 70 120 70 {}
T {vcl} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=vbn dir=inout}
L 4 100 90 120 90 {}
T {vbn} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=vsupp dir=inout}
L 4 100 110 120 110 {}
T {vsupp} 95 104 0 1 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=supp dir=inout}
L 4 100 130 120 130 {}
T {supp} 95 124 0 1 0.2 0.2 {}
B 5 117.5 147.5 122.5 152.5 {name=vrst dir=inout}
L 4 100 150 120 150 {}
T {vrst} 95 144 0 1 0.2 0.2 {}
B 5 117.5 167.5 122.5 172.5 {name=rst dir=inout}
L 4 100 170 120 170 {}
T {rst} 95 164 0 1 0.2 0.2 {}
B 5 117.5 187.5 122.5 192.5 {name=rsel dir=inout}
L 4 100 190 120 190 {}
T {rsel} 95 184 0 1 0.2 0.2 {}
B 5 117.5 207.5 122.5 212.5 {name=col dir=inout}
L 4 100 210 120 210 {}
T {col} 95 204 0 1 0.2 0.2 {}
T {@symname} -40 240 0 0 0.3 0.3 {}
T {@name} -40 -35 0 0 0.25 0.25 {}

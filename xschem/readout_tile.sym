v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -140 -10 140 -10 {}
L 4 -140 490 140 490 {}
L 4 -140 -10 -140 490 {}
L 4 140 -10 140 490 {}
T {readout_tile} -40 -30 0 0 0.3 0.3 {}
T {written by xschem/readout_tile.py, edit that script instead} -140 500 0 0 0.15 0.15 {}
B 5 -162.5 7.5 -157.5 12.5 {name=vdd dir=inout}
L 4 -160 10 -140 10 {}
T {vdd} -135 4 0 0 0.2 0.2 {}
B 5 -162.5 27.5 -157.5 32.5 {name=vss dir=inout}
L 4 -160 30 -140 30 {}
T {vss} -135 24 0 0 0.2 0.2 {}
B 5 -162.5 47.5 -157.5 52.5 {name=bol1_row0_column0 dir=inout}
L 4 -160 50 -140 50 {}
T {bol1_row0_column0} -135 44 0 0 0.2 0.2 {}
B 5 -162.5 67.5 -157.5 72.5 {name=bol2_row0_column0 dir=inout}
L 4 -160 70 -140 70 {}
T {bol2_row0_column0} -135 64 0 0 0.2 0.2 {}
B 5 -162.5 87.5 -157.5 92.5 {name=bol3_row0_column0 dir=inout}
L 4 -160 90 -140 90 {}
T {bol3_row0_column0} -135 84 0 0 0.2 0.2 {}
B 5 -162.5 107.5 -157.5 112.5 {name=bol4_row0_column0 dir=inout}
L 4 -160 110 -140 110 {}
T {bol4_row0_column0} -135 104 0 0 0.2 0.2 {}
B 5 -162.5 127.5 -157.5 132.5 {name=bol1_row0_column1 dir=inout}
L 4 -160 130 -140 130 {}
T {bol1_row0_column1} -135 124 0 0 0.2 0.2 {}
B 5 -162.5 147.5 -157.5 152.5 {name=bol2_row0_column1 dir=inout}
L 4 -160 150 -140 150 {}
T {bol2_row0_column1} -135 144 0 0 0.2 0.2 {}
B 5 -162.5 167.5 -157.5 172.5 {name=bol3_row0_column1 dir=inout}
L 4 -160 170 -140 170 {}
T {bol3_row0_column1} -135 164 0 0 0.2 0.2 {}
B 5 -162.5 187.5 -157.5 192.5 {name=bol4_row0_column1 dir=inout}
L 4 -160 190 -140 190 {}
T {bol4_row0_column1} -135 184 0 0 0.2 0.2 {}
B 5 -162.5 207.5 -157.5 212.5 {name=bol1_row1_column0 dir=inout}
L 4 -160 210 -140 210 {}
T {bol1_row1_column0} -135 204 0 0 0.2 0.2 {}
B 5 -162.5 227.5 -157.5 232.5 {name=bol2_row1_column0 dir=inout}
L 4 -160 230 -140 230 {}
T {bol2_row1_column0} -135 224 0 0 0.2 0.2 {}
B 5 -162.5 247.5 -157.5 252.5 {name=bol3_row1_column0 dir=inout}
L 4 -160 250 -140 250 {}
T {bol3_row1_column0} -135 244 0 0 0.2 0.2 {}
B 5 -162.5 267.5 -157.5 272.5 {name=bol4_row1_column0 dir=inout}
L 4 -160 270 -140 270 {}
T {bol4_row1_column0} -135 264 0 0 0.2 0.2 {}
B 5 -162.5 287.5 -157.5 292.5 {name=bol1_row1_column1 dir=inout}
L 4 -160 290 -140 290 {}
T {bol1_row1_column1} -135 284 0 0 0.2 0.2 {}
B 5 -162.5 307.5 -157.5 312.5 {name=bol2_row1_column1 dir=inout}
L 4 -160 310 -140 310 {}
T {bol2_row1_column1} -135 304 0 0 0.2 0.2 {}
B 5 -162.5 327.5 -157.5 332.5 {name=bol3_row1_column1 dir=inout}
L 4 -160 330 -140 330 {}
T {bol3_row1_column1} -135 324 0 0 0.2 0.2 {}
B 5 -162.5 347.5 -157.5 352.5 {name=bol4_row1_column1 dir=inout}
L 4 -160 350 -140 350 {}
T {bol4_row1_column1} -135 344 0 0 0.2 0.2 {}
B 5 -162.5 367.5 -157.5 372.5 {name=sel1_row0 dir=inout}
L 4 -160 370 -140 370 {}
T {sel1_row0} -135 364 0 0 0.2 0.2 {}
B 5 -162.5 387.5 -157.5 392.5 {name=sel2_row0 dir=inout}
L 4 -160 390 -140 390 {}
T {sel2_row0} -135 384 0 0 0.2 0.2 {}
B 5 -162.5 407.5 -157.5 412.5 {name=sel3_row0 dir=inout}
L 4 -160 410 -140 410 {}
T {sel3_row0} -135 404 0 0 0.2 0.2 {}
B 5 -162.5 427.5 -157.5 432.5 {name=sel4_row0 dir=inout}
L 4 -160 430 -140 430 {}
T {sel4_row0} -135 424 0 0 0.2 0.2 {}
B 5 -162.5 447.5 -157.5 452.5 {name=vinj_row0 dir=inout}
L 4 -160 450 -140 450 {}
T {vinj_row0} -135 444 0 0 0.2 0.2 {}
B 5 -162.5 467.5 -157.5 472.5 {name=vpc_row0 dir=inout}
L 4 -160 470 -140 470 {}
T {vpc_row0} -135 464 0 0 0.2 0.2 {}
B 5 157.5 7.5 162.5 12.5 {name=vnc_row0 dir=inout}
L 4 160 10 140 10 {}
T {vnc_row0} 135 4 0 1 0.2 0.2 {}
B 5 157.5 27.5 162.5 32.5 {name=vcl_row0 dir=inout}
L 4 160 30 140 30 {}
T {vcl_row0} 135 24 0 1 0.2 0.2 {}
B 5 157.5 47.5 162.5 52.5 {name=supp_row0 dir=inout}
L 4 160 50 140 50 {}
T {supp_row0} 135 44 0 1 0.2 0.2 {}
B 5 157.5 67.5 162.5 72.5 {name=vrst_row0 dir=inout}
L 4 160 70 140 70 {}
T {vrst_row0} 135 64 0 1 0.2 0.2 {}
B 5 157.5 87.5 162.5 92.5 {name=rst_row0 dir=inout}
L 4 160 90 140 90 {}
T {rst_row0} 135 84 0 1 0.2 0.2 {}
B 5 157.5 107.5 162.5 112.5 {name=rsel_row0 dir=inout}
L 4 160 110 140 110 {}
T {rsel_row0} 135 104 0 1 0.2 0.2 {}
B 5 157.5 127.5 162.5 132.5 {name=sel1_row1 dir=inout}
L 4 160 130 140 130 {}
T {sel1_row1} 135 124 0 1 0.2 0.2 {}
B 5 157.5 147.5 162.5 152.5 {name=sel2_row1 dir=inout}
L 4 160 150 140 150 {}
T {sel2_row1} 135 144 0 1 0.2 0.2 {}
B 5 157.5 167.5 162.5 172.5 {name=sel3_row1 dir=inout}
L 4 160 170 140 170 {}
T {sel3_row1} 135 164 0 1 0.2 0.2 {}
B 5 157.5 187.5 162.5 192.5 {name=sel4_row1 dir=inout}
L 4 160 190 140 190 {}
T {sel4_row1} 135 184 0 1 0.2 0.2 {}
B 5 157.5 207.5 162.5 212.5 {name=vinj_row1 dir=inout}
L 4 160 210 140 210 {}
T {vinj_row1} 135 204 0 1 0.2 0.2 {}
B 5 157.5 227.5 162.5 232.5 {name=vpc_row1 dir=inout}
L 4 160 230 140 230 {}
T {vpc_row1} 135 224 0 1 0.2 0.2 {}
B 5 157.5 247.5 162.5 252.5 {name=vnc_row1 dir=inout}
L 4 160 250 140 250 {}
T {vnc_row1} 135 244 0 1 0.2 0.2 {}
B 5 157.5 267.5 162.5 272.5 {name=vcl_row1 dir=inout}
L 4 160 270 140 270 {}
T {vcl_row1} 135 264 0 1 0.2 0.2 {}
B 5 157.5 287.5 162.5 292.5 {name=supp_row1 dir=inout}
L 4 160 290 140 290 {}
T {supp_row1} 135 284 0 1 0.2 0.2 {}
B 5 157.5 307.5 162.5 312.5 {name=vrst_row1 dir=inout}
L 4 160 310 140 310 {}
T {vrst_row1} 135 304 0 1 0.2 0.2 {}
B 5 157.5 327.5 162.5 332.5 {name=rst_row1 dir=inout}
L 4 160 330 140 330 {}
T {rst_row1} 135 324 0 1 0.2 0.2 {}
B 5 157.5 347.5 162.5 352.5 {name=rsel_row1 dir=inout}
L 4 160 350 140 350 {}
T {rsel_row1} 135 344 0 1 0.2 0.2 {}
B 5 157.5 367.5 162.5 372.5 {name=vbn_column0 dir=inout}
L 4 160 370 140 370 {}
T {vbn_column0} 135 364 0 1 0.2 0.2 {}
B 5 157.5 387.5 162.5 392.5 {name=vsupp_column0 dir=inout}
L 4 160 390 140 390 {}
T {vsupp_column0} 135 384 0 1 0.2 0.2 {}
B 5 157.5 407.5 162.5 412.5 {name=col_column0 dir=inout}
L 4 160 410 140 410 {}
T {col_column0} 135 404 0 1 0.2 0.2 {}
B 5 157.5 427.5 162.5 432.5 {name=vbn_column1 dir=inout}
L 4 160 430 140 430 {}
T {vbn_column1} 135 424 0 1 0.2 0.2 {}
B 5 157.5 447.5 162.5 452.5 {name=vsupp_column1 dir=inout}
L 4 160 450 140 450 {}
T {vsupp_column1} 135 444 0 1 0.2 0.2 {}
B 5 157.5 467.5 162.5 472.5 {name=col_column1 dir=inout}
L 4 160 470 140 470 {}
T {col_column1} 135 464 0 1 0.2 0.2 {}

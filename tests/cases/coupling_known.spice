* extracted unit of known coupling onto nhold
.subckt readout_unit vdd vss vsupp supp col nint
X1 nsrc nhold net7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
X2 net7 nhold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
X3 vsupp supp nhold vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Cw1 nint nhold 5e-17
Cw2 nhold vsupp 5e-17
Cw3 col nhold
+ 2e-17
Cw4 nhold vss 8e-14
Cw5 net7 nhold 0.2f
Cw6 nhold supp 1e-17
Cw7 nint vss 1e-15
.ends

* extracted unit with nint too close to nhold
.subckt readout_unit vdd vss nint
Cw1 nhold nint 2.1e-16
Cw2 vss nhold 8e-14
.ends

* extracted unit with a net of no known swing beside nhold
.subckt readout_unit vdd vss
Cw1 nhold vss 8e-14
Cw2 net3 nhold 1e-17
.ends

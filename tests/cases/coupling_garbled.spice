* extracted unit with a capacitor value that is not a number
.subckt readout_unit vdd vss vsupp
Cw1 nhold vss 8e-14
Cw2 vsupp nhold about5e-17
.ends

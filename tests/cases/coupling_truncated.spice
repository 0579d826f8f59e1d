* extracted unit cut off before its end
.subckt readout_unit vdd vss vsupp
Cw1 nhold vss 8e-14
Cw2 vsupp nhold 5e-17

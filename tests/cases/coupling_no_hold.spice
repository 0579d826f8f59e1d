* extracted unit with no hold node
.subckt readout_unit vdd vss nint
Cw1 nint vss 1e-15
.ends

* flattened array whose middle unit has no integration node
.subckt readout_array_flat vdd vss
C1 unit_row1_column1.nhold vss 80f
C2 supp_row1 unit_row1_column1.nhold 0.01f
.ends

* flattened array with a neighbour's bolometer line too close to the middle unit's nhold
.subckt readout_array_flat vdd vss
C1 unit_row1_column1.nhold vss 80f
C2 bol1_row0_column1 unit_row1_column1.nhold 0.2f
C3 unit_row1_column1.nint vss 30f
.ends

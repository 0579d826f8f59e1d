* flattened array with an unnamed net beside the middle unit's nhold, outside the triode stack
.subckt readout_array_flat vdd vss
C1 unit_row1_column1.nhold vss 80f
C2 a_5_5# unit_row1_column1.nhold 0.01f
C3 unit_row1_column1.nint vss 30f
.ends

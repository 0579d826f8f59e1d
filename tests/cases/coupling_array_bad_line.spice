* flattened array with a row line of no known name beside the middle unit's nhold
.subckt readout_array_flat vdd vss
C1 unit_row1_column1.nhold vss 80f
C2 strobe_row1 unit_row1_column1.nhold 0.01f
C3 unit_row1_column1.nint vss 30f
.ends

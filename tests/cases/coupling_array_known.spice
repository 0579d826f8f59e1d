* flattened 3 x 3 array of known coupling onto the middle unit's nhold and nint
.subckt readout_array_flat vdd vss
X1 unit_row1_column1.nsrc unit_row1_column1.nhold a_10_20# vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
X2 a_10_20# unit_row1_column1.nhold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
X3 vsupp_column1 supp_row1 unit_row1_column1.nhold vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X4 unit_row1_column2.nsrc unit_row1_column2.nhold a_30_20# vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
X5 a_30_20# unit_row1_column2.nhold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
C1 supp_row1 unit_row1_column1.nhold 0.02f
C2 unit_row1_column1.nhold vsupp_column1 0.05f
C3 unit_row1_column2.nint unit_row1_column1.nhold 0.01f
C4 unit_row1_column1.nhold bol2_row0_column1 0.02f
C5 a_10_20# unit_row1_column1.nhold 0.2f
C6 unit_row1_column1.suppb unit_row1_column1.nhold 0.01f
C7 unit_row1_column1.nhold vss 80f
C8 unit_row1_column2.nhold col_column2 1f
C9 a_30_20# unit_row1_column2.nhold 5f
C10 rst_row1 unit_row1_column1.nint 0.1f
C11 unit_row1_column1.nint unit_row1_column0.nint 0.02f
C12 col_column1 unit_row1_column1.nint 0.01f
C13 unit_row1_column1.nint vss 30f
C14 unit_row1_column1.nint vpc_row1 0.8f
.ends

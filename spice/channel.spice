* penbolo channel

.subckt channel vdd vss vdig bol1 bol2 bol3 bol4 blind sel1 sel2 sel3 sel4
+ vinj vpc vnc vcl vsref vsupp supp vrst rst rsel vcm az clk dec col vbn

* one unit row, its column blocks
xunit vdd vss bol1 bol2 bol3 bol4 sel1 sel2 sel3 sel4 vinj vpc vnc vcl vbn vsupp supp vrst rst rsel col
+ readout_unit
xref vdd vss vinj vpc vnc vsref blind vbn col column_reference
xcmp vdd vss vdig col vcm az clk dec column_comparator

* estimated loads of the other 119 rows and the column wires
ccol_est col vss 2p
cvbn_est vbn vss 28p
cvsupp_est vsupp vss 1.5p

.ends channel

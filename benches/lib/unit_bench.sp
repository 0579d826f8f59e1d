* readout unit bench fixture

* unit and its column reference
xunit vdd 0 bol1 bol2 bol3 bol4 sel1 sel2 sel3 sel4 vinj vpc vnc vcl vbn vsupp supp vrst rst rsel col readout_unit
xref vdd 0 vinj vpc vnc vsref blind vbn col column_reference

* estimated loads of the other rows and the column wires
ccol_est col 0 2p
cvbn_est vbn 0 28p
cvsupp_est vsupp 0 1.5p

* bolometers and reference capacitors
.include $ROOT/benches/lib/bolometers.sp
.include $ROOT/benches/lib/reference_mims.sp

penbolo crosstalk on the drawn tile

* The tile judges crosstalk alone, without the parking run of the column bench.
.param parking_run=0

* the victim and its neighbour in column 0 of the tile, then the column bench around them
.include $ROOT/benches/lib/tile_pair.sp

* The column blocks are not drawn yet, so this configuration takes their schematics.
.include $ROOT/build/xschem/column_reference.spice
.include $ROOT/build/xschem/column_comparator.spice
.include $ROOT/benches/lib/column_frames.sp


.end

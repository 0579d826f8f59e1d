penbolo column bench

* The column bench also shows the victim with its neighbour parking and restarting.
.param parking_run=1

* two units of one column, then the bench around them
.include $ROOT/benches/lib/column_pair.sp
.include $ROOT/benches/lib/column_frames.sp

.end

penbolo column bench

* two units of one column, then the bench around them
.include $ROOT/benches/lib/column_pair.sp
.include $ROOT/benches/lib/column_frames.sp

.end

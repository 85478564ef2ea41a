* rf_unlocked: the rf bench at 1.90 GHz, far outside the lock range
.include $ROOT/benches/rf.sp
.param fin=1.90e9
.end

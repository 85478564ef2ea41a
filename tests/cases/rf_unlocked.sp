* rf_unlocked: a planted unlocked case for the lock figure (design review R4). The rf bench, whole, at
* fin = 1.90 GHz: about 550 MHz below the free-running frequency at typical (2.456 GHz in run 2). In
* scratch rf runs at tt during design (with an ideal stand-in for the bias block) the output locked at
* 2.35 GHz and slipped at 2.30 and 2.20 GHz, a half-range below f_free of under 160 MHz; `make lockrange`
* repeats that sweep on the whole circuit. 1.90 GHz is more than twice that away, so the output cannot
* lock: drift_deg must read at least 360.
.include $ROOT/benches/rf.sp
.param fin=1.90e9
.end

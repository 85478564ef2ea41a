* rf_unlocked: a planted unlocked case for the lock figure (design review R4). The rf bench, whole, at
* fin = 1.90 GHz: about 550 MHz below the free-running frequency at typical (2.45 GHz), more than twice
* the lock half-range there (the bench locks at 2.35 GHz and slips at 2.30 and 2.20 GHz, so the half-range
* below f_free is under 150 MHz). The output cannot lock: drift_deg must read at least 360.
.include $ROOT/benches/rf.sp
.param fin=1.90e9
.end

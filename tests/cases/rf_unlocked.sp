* rf_unlocked: a planted unlocked case for the lock figure (design review R4). The rf bench, whole, at
* fin = 1.90 GHz: about 556 MHz below the free-running frequency at typical (2.456 GHz in run 2).
* `make lockrange` on the whole circuit at tt (2026-12-21, commit ae7f7a5): locked at 2.35, 2.55 and
* 2.60 GHz, slipping at 2.30 and 2.65 GHz (and beyond), so the lock half-range is under 160 MHz below
* f_free and under 200 MHz above it. 1.90 GHz is more than twice either away: the output cannot lock,
* and drift_deg must read at least 360.
.include $ROOT/benches/rf.sp
.param fin=1.90e9
.end

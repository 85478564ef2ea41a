* pdown_iref: the pdown bench with the reference current left on, less its own 50 uA
.include $ROOT/benches/pdown.sp
.param iref_pd=50u
.end

* wake_drop: the wake bench with the carrier lost mid-burst, the request held
.include $ROOT/benches/wake.sp
.param t_drop=1u t_end=480n t_coff=480n tstop=640n
.end

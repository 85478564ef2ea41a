* wake_late: the wake bench with the carrier 200 ns after the request edge
.include $ROOT/benches/wake.sp
.param t_con=215.75n tstop=640n
.end

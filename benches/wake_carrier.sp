* wake_carrier: the wake bench with the carrier 200 ns late, a 26 ns gap after ready, then lost, the request held
.include $ROOT/benches/wake.sp
.param t_con=215.75n t_g0=450n t_g1=476n t_coff=745n t_drop=1u t_end=745n tstop=865n
.end

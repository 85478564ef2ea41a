* wake_nocarrier: the wake bench with no carrier at all; the load and ready over the run
.include $ROOT/benches/wake.sp
.param t_con=10u t_coff=20u t_drop=1u t_end=1u tstop=600n tmax=50p
.end

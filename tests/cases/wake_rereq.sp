* wake_rereq: the wake bench with a burst request made again during the step back
.include $ROOT/benches/wake.sp
.param t_req=15.75n t_drop=465.75n t_rereq=559.5n t_drop2=1049.5n tstop=1055n t_edge=559.5n t_end=1049.5n
.end

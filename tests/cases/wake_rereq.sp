* wake_rereq: the wake bench with a burst request made again during the step back (second review of
* the plan, case 1). A burst wakes from power-down at 15.75 ns and is dropped at 465.75 ns, after ready;
* the request rises again at 559.5 ns, three counts into the step back (ready and the tail already
* dropped, the injection dropping), and is held to 1159.5 ns. settle_ns, ready_ns and ready_margin_ns are taken
* from the re-request edge and must meet the wake rows' 500 ns as from power-down.
.include $ROOT/benches/wake.sp
.param t_req=15.75n t_drop=465.75n t_rereq=559.5n t_drop2=1159.5n tstop=1165n t_edge=559.5n t_end=1159.5n
.end

* wake_rereq: the wake bench with a burst request made again during the step back (second review of
* the plan, case 1). A burst wakes from power-down at 47 ns and is dropped at 497 ns, after ready; the
* request rises again at 591 ns, three counts into the step back (ready and the tail already dropped,
* the injection dropping), and is held to 1241 ns. settle_ns, ready_ns and ready_margin_ns are taken
* from the re-request edge and must meet the wake rows' 500 ns as from power-down.
.include $ROOT/benches/wake.sp
.param t_req=47n t_drop=497n t_rereq=591n t_drop2=1241n tstop=1250n t_edge=591n t_end=1241n
.end

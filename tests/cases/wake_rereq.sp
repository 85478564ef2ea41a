* wake_rereq: the wake bench with a burst request made again during the step back (second review of
* the plan, case 1). A burst wakes from power-down at 15.75 ns and is dropped at 465.75 ns, after ready.
* The sequencer starts its step back at the clock edge of 546.9 ns (ready drops). The request rises again
* at 559.5 ns, three counts after it fell; by the time the synchroniser has seen it (640.6 ns) the tail
* and the injection have dropped too, so the forward sequence is counted again from the bias step
* (bias_en stays high), the longest case. The request is held to 1139.5 ns. settle_ns, ready_ns and
* ready_margin_ns are taken from the re-request edge and must meet the wake rows' 500 ns as from
* power-down.
.include $ROOT/benches/wake.sp
.param t_req=15.75n t_drop=465.75n t_rereq=559.5n t_drop2=1139.5n tstop=1145n t_edge=559.5n t_end=1139.5n
.end

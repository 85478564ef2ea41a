* seq_cosim_smoke: burst_seq alone in d_cosim, driven by 1.5 V sources

* 32 MHz clock, first rising edge at 15.625 ns, 0.1 ns edges. The wake edge at 110 ns comes 0.7 ns
* after a clock edge, near the worst phase: almost a whole count passes before the first sample.
vclk  clk   0 pulse(0 1.5 15.575n 0.1n 0.1n 15.525n 31.25n)
vrst  rst_n 0 pwl(0 0 50n 0 50.1n 1.5)
ven   en    0 pwl(0 0 110n 0 110.1n 1.5)
vreq  req   0 pwl(0 0 110n 0 110.1n 1.5 650n 1.5 650.1n 0 745n 0 745.1n 1.5 1200n 1.5 1200.1n 0)
* carrier detector's output: high throughout
vcar  car   0 1.5

* Bridges: threshold at vdd/2, 10 ps delays and edges (the XSPICE default is 1 ns).
.model a2d adc_bridge (in_low=0.75 in_high=0.75 rise_delay=10p fall_delay=10p)
.model d2a dac_bridge (out_low=0 out_high=1.5 out_undef=0.75 t_rise=10p t_fall=10p)
aadc [clk rst_n en req car] [dclk drst den dreq dcar] a2d

* The sequencer. The first pin of each list is the most significant bit of the wrapper's vector:
* ins = {clk, rst_n, en, burst_req, carrier}, outs = {bias_en, inj_en, tail_en, ready}. The path
* of the image is relative to the project root.
.model seq d_cosim (simulation="ivlng" sim_args=["build/seq/burst_seq_cosim.vvp"] delay=10p)
aseq [dclk drst den dreq dcar] [dbias dinj dtail dready] seq

adac [dbias dinj dtail dready] [bias_en inj_en tail_en ready] d2a
rb bias_en 0 1meg
ri inj_en  0 1meg
rt tail_en 0 1meg
rr ready   0 1meg

.control
set num_threads=1
save bias_en inj_en tail_en ready
tran 0.1n 1.5u
let ns = 1e9
let cnt = 31.25e-9
let t_req1 = 110.05n
let t_drop1 = 650.05n
let t_req2 = 745.05n
let t_drop2 = 1200.05n

let bias_rise1 = -1
let inj_rise1 = -1
let tail_rise1 = -1
let ready_rise1 = -1
let ready_fall1 = -1
let tail_fall1 = -1
let inj_fall1 = -1
let inj_rise2 = -1
let tail_rise2 = -1
let ready_rise2 = -1
let ready_fall2 = -1
let tail_fall2 = -1
let inj_fall2 = -1
let bias_fall1 = -1
let bias_min_v = -1
let tail_wo_inj_v = -1
meas tran bias_rise1  when v(bias_en)=0.75 rise=1
meas tran inj_rise1   when v(inj_en)=0.75  rise=1
meas tran tail_rise1  when v(tail_en)=0.75 rise=1
meas tran ready_rise1 when v(ready)=0.75   rise=1
meas tran ready_fall1 when v(ready)=0.75   fall=1
meas tran tail_fall1  when v(tail_en)=0.75 fall=1
meas tran inj_fall1   when v(inj_en)=0.75  fall=1
meas tran inj_rise2   when v(inj_en)=0.75  rise=2
meas tran tail_rise2  when v(tail_en)=0.75 rise=2
meas tran ready_rise2 when v(ready)=0.75   rise=2
meas tran ready_fall2 when v(ready)=0.75   fall=2
meas tran tail_fall2  when v(tail_en)=0.75 fall=2
meas tran inj_fall2   when v(inj_en)=0.75  fall=2
meas tran bias_fall1  when v(bias_en)=0.75 fall=1
* bias held through the first step-back and re-request
meas tran bias_min_v min v(bias_en) from=250n to=1200n
* tail without injection: the largest of v(tail_en) - v(inj_en), 0 by design
let tail_wo_inj = v(tail_en) - v(inj_en)
meas tran tail_wo_inj_v max tail_wo_inj from=0 to=1.5u

let seq_wake_bias_counts = (bias_rise1 - t_req1) / cnt
let seq_wake_inj_counts = (inj_rise1 - t_req1) / cnt
let seq_wake_tail_counts = (tail_rise1 - t_req1) / cnt
let seq_wake_ready_counts = (ready_rise1 - t_req1) / cnt
let seq_wake_ready_ns = (ready_rise1 - t_req1) * ns
let seq_drop_ready_counts = (ready_fall1 - t_drop1) / cnt
let seq_drop_tail_counts = (tail_fall1 - t_drop1) / cnt
let seq_drop_inj_counts = (inj_fall1 - t_drop1) / cnt
let seq_rereq_inj_counts = (inj_rise2 - t_req2) / cnt
let seq_rereq_tail_counts = (tail_rise2 - t_req2) / cnt
let seq_rereq_ready_counts = (ready_rise2 - t_req2) / cnt
let seq_rereq_ready_ns = (ready_rise2 - t_req2) * ns
let seq_end_ready_counts = (ready_fall2 - t_drop2) / cnt
let seq_end_tail_counts = (tail_fall2 - t_drop2) / cnt
let seq_end_inj_counts = (inj_fall2 - t_drop2) / cnt
let seq_end_bias_counts = (bias_fall1 - t_drop2) / cnt
let seq_bias_min_v = bias_min_v
let seq_tail_wo_inj_v = tail_wo_inj_v
echo
print seq_wake_bias_counts seq_wake_inj_counts seq_wake_tail_counts seq_wake_ready_counts
print seq_wake_ready_ns
print seq_drop_ready_counts seq_drop_tail_counts seq_drop_inj_counts seq_bias_min_v
print seq_rereq_inj_counts seq_rereq_tail_counts seq_rereq_ready_counts seq_rereq_ready_ns
print seq_end_ready_counts seq_end_tail_counts seq_end_inj_counts seq_end_bias_counts
print seq_tail_wo_inj_v
.endc
.end

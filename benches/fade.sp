* fade: the detector's release against the lock's loss, the carrier fading at a band edge
.param fin=2.44e9
.param z0=50
.csparam fin={fin}
.csparam vsup={vdd}
* the turn-on on a ramp up from p_lo at r_up (as the carrier bench); once the detector is high, -3 dBm
* for t_lock; a step to 1 dB under that turn-on; t_settle later the fade at r_f; the run stops 2 dB
* under the release, or at t_max. Times from the turn-on in ns, held in tk.
.param p_lo=-9.5 r_up=0.04e9 t_lock=25 t_settle=10 r_f=0.015 t_max=700n h_max=10p
.csparam p_lo={p_lo}
.csparam r_up={r_up}
.csparam t_lock={t_lock}
.csparam t_settle={t_settle}
.csparam r_f={r_f}
.csparam t_max={t_max}
.csparam h_max={h_max}
.include $ROOT/cells/purl_lock.spice
.include $ROOT/benches/baluns.spice

VDD vdd 0 {vdd}

* ---- available power in dBm, behavioural: latches and timers on 1 pF, 1 V/ns, idle at the
* operating point ----
* seen: the detector has risen; tk: ns since then
BSN 0 seen i = (time > 0 && v(carrier) > {vdd/2} && v(seen) < 1) ? 1m : 0
CSN seen 0 1p
RSN seen 0 1e12
BTK 0 tk i = (time > 0 && v(seen) > 0.5) ? 1m : 0
CTK tk 0 1p
RTK tk 0 1e12
* pon: the turn-on, pw followed with 10 ps until seen, then held
BON 0 pon i = v(seen) < 0.5 ? 0.1*(v(pw) - v(pon)) : 0
CON pon 0 1p
RON pon 0 1e12
* prel: the release, pw followed while the detector is high, held after it falls
BRL 0 prel i = (time > 0 && v(carrier) > {vdd/2}) ? 0.1*(v(pw) - v(prel)) : 0
CRL prel 0 1p
RRL prel 0 1e12
* the ramp, then up to -3 dBm over 1 ns once the turn-on is held
BPA pa 0 v = (1 - min(1, max(0, v(tk))))*min(-3, {p_lo} + {r_up}*time) + min(1, max(0, v(tk)))*(-3)
* 1 dB under the turn-on, then the fade, never above -3 dBm; the step over 0.1 ns
BPB pb 0 v = min(-3, v(pon) - 1 - {r_f}*max(0, v(tk) - {t_lock} - {t_settle}))
BPW pw 0 v = (1 - min(1, max(0, 10*(v(tk) - {t_lock}))))*v(pa) + min(1, max(0, 10*(v(tk) - {t_lock})))*v(pb)
* the end: the fade 2 dB under the last release
BDN done 0 v = (v(tk) > {t_lock + t_settle} && v(pw) < v(prel) - 2) ? 1 : 0

* one source, two 50 ohm source resistors: each balun_in sees the same available power
BS src 0 v = 2*sqrt(2*z0*1e-3*exp(v(pw)*0.2302585093))*sin(6.283185307*fin*time)

* ---- (a) the product: purl_lock through balun_in and balun_out, bias settled, enables high ----
IREF vdd iref 50u
VBE bias_en 0 {vdd}
VIE inj_en 0 {vdd}
VTE tail_en 0 {vdd}
RS src rfi {z0}
XBI rfi inp inn vbinj balun_in
VTG vsst 0 0
XPL vdd 0 inp inn vbinj outp outn iref bias_en inj_en tail_en vsst carrier purl_lock
XBO outp outn vdd rfo balun_out
RL rfo 0 {z0}

* ---- (b) the copy whose tail runs on: pa_core's carrier input on vdd, its own balun_in ----
* bias settled; tail_en at 1 ns (a latched pair at the operating point stalls it), a kick at 2 ns
IREF2 vdd iref2 50u
VTE2 ten2 0 pwl(0 0 1n 0 1.1n {vdd})
RS2 src rfi2 {z0}
XBI2 rfi2 inp2 inn2 vbinj2 balun_in
VTG2 vsst2 0 0
XCORE2 outp2 outn2 inp2 inn2 vgt2 vt2 ten2 vdd vdd vdd 0 vsst2 pa_core
XBIAS2 iref2 vgt2 vbinj2 vt2 ibd2 vdd vdd vdd 0 pa_bias
XDET2 inp2 inn2 vbinj2 ibd2 carrier2 vdd vdd 0 carrier_det
* wire load, as in purl_lock
CWGT2 vgt2 0 20f
XBO2 outp2 outn2 vdd rfo2 balun_out
RL2 rfo2 0 {z0}
IKICK2 outn2 outp2 pulse(0 6u 2n 0.1n 0.1n 1n 1)

.control
set num_threads=1
save v(pw) v(carrier) v(src) v(outp2) v(outn2) v(tk) v(done)
stop when v(done) > 0.5
tran 5p $&t_max 0 $&h_max
set wr_singlescale
wrdata fade_wave.txt v(pw) v(carrier) v(src) v(outp2)-v(outn2) v(tk)
let t_end = time[length(time) - 1]
echo "fade_times = $&p_lo $&r_up $&t_lock $&t_settle $&r_f $&t_end $&t_max $&fin $&vsup"
.endc
.end

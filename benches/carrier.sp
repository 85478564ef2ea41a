* carrier: the carrier detector's thresholds, timing, current, and the free-running feedthrough it must ignore
.param fin=2.44e9
.param z0=50
* timeline: -3 dBm step on and off with the tail enabled, then a ramp in dB with the tail disabled, from
* p_lo at r_db dB/ns: up until t_top ns after the detector rises (p_hi at most), then down until 2 dB
* under its release; t_max at most
.param t_on=10n t_off=60n t_tenl=110n t_ft0=100n t_ft1=140n
.param t_r0=115n p_lo=-12 p_hi=-4 r_db=0.04 t_top=25 t_max=565n
* two passes on one circuit and one sample: ft=1, the feedthrough pass (no carrier, the core's carrier
* input on vdd, tail_en at 1 ns, a kick at 2 ns, the oscillation read from t_ft0 to t_ft1); then ft=0,
* the product as cells/purl_lock.spice wires it, on the timeline above
.param ft=1
.param t_ten1={ft*(t_ft1+2n) + (1-ft)*t_tenl}
.csparam fin={fin}
.csparam vsup={vdd}
.csparam t_on={t_on}
.csparam t_off={t_off}
.csparam t_tenl={t_tenl}
.csparam t_ft0={t_ft0}
.csparam t_ft1={t_ft1}
.csparam t_r0={t_r0}
.csparam t_max={t_max}
.csparam t_ftend={t_ft1+2n}
.include $ROOT/cells/purl_lock.spice
.include $ROOT/benches/baluns.spice

VDD vdd 0 {vdd}

* ---- purl_lock through balun_in and balun_out ----
IREF vdd iref 50u
* bias settled from the operating point; tail_en high until t_ten1 (from 1 ns in the feedthrough pass:
* a latched pair at the operating point stalls it)
VBE bias_en 0 {vdd}
VIE inj_en 0 {vdd}
VTE tail_en 0 pwl(0 {(1-ft)*vdd} 1n {(1-ft)*vdd} 1.1n {vdd} {t_ten1} {vdd} {t_ten1+0.1n} 0)
* available power in dBm: -3 from t_on to t_off, -200 (off) around it; the ramp from t_r0
VPS ps 0 pwl(0 -200 {t_on} -200 {t_on+0.01n} -3 {t_off} -3 {t_off+0.01n} -200)
* behavioural latches and timers on 1 pF, 1 V/ns, idle at the operating point
* seen: the detector has risen on the ramp; tk: ns since then
BSN 0 seen i = (time > {t_r0} && v(carrier) > {vdd/2} && v(seen) < 1) ? 1m : 0
CSN seen 0 1p
RSN seen 0 1e12
BTK 0 tk i = v(seen) > 0.5 ? 1m : 0
CTK tk 0 1p
RTK tk 0 1e12
* the ramp up; ptop follows it with 10 ps until t_top, then holds the turn
BPU pup 0 v = min({p_hi}, {p_lo} + {r_db}*1e9*(time - {t_r0}))
BTP 0 ptop i = v(tk) < {t_top} ? 0.1*(v(pup) - v(ptop)) : 0
CTP ptop 0 1p
RTP ptop 0 1e12
BPW pw 0 v = time < {t_r0} ? v(ps) : (v(tk) < {t_top} ? v(pup) : v(ptop) - {r_db}*(v(tk) - {t_top}))
* prel: pw followed while the detector is high on the ramp, held after it falls
BRL 0 prel i = (time > {t_r0} && v(carrier) > {vdd/2}) ? 0.1*(v(pw) - v(prel)) : 0
CRL prel 0 1p
RRL prel 0 1e12
* the end: 2 dB under the release
BDN done 0 v = (v(tk) > {t_top} && v(carrier) < {vdd/2} && v(pw) < v(prel) - 2) ? 1 : 0
* the carrier; none in the feedthrough pass, the 50 ohm source resistance kept
BS src 0 v = (1-ft)*2*sqrt(2*z0*1e-3*exp(v(pw)*0.2302585093))*sin(6.283185307*fin*time)
RS src rfi {z0}
XBI rfi inp inn vbinj balun_in
VTG vsst 0 0
* as cells/purl_lock.spice, the detector's supply and bias through ammeters and the core's carrier
* input switched: the detector's output, or vdd in the feedthrough pass
XCORE outp outn inp inn vgt vt tail_en inj_en ccore vdd 0 vsst pa_core
XBIAS iref vgt vbinj vt ibda bias_en inj_en vdd 0 pa_bias
VID ibda ibd 0
VDDD vdd vddd 0
XDET inp inn vbinj ibd carrier bias_en vddd 0 carrier_det
CWGT vgt 0 20f
SCD carrier ccore sel 0 swc
SCV vdd ccore seln 0 swc
VSEL sel 0 {1-ft}
VSELN seln 0 {ft}
.model swc sw vt=0.5 vh=0 ron=1 roff=1e12
XBO outp outn vdd rfo balun_out
RL rfo 0 {z0}
* the kick: 6 uA for 1 ns, the feedthrough pass only
IKICK outn outp pulse(0 {6u*ft} 2n 0.1n 0.1n 1n 1)

.control
set num_threads=1
save v(inp) v(inn) v(carrier) v(rfo) v(pw) v(done) i(vid) i(vddd)
* ---- the feedthrough pass ----
tran 5p $&t_ftend 0 10p
* the oscillation steady: the gates' peak differential amplitude
let vd = abs(v(inp) - v(inn))
meas tran ft_v max vd from=$&t_ft0 to=$&t_ft1
* the detector stays low on the core's own feedthrough
meas tran ft_det_max_v max v(carrier) from=0 to=$&t_ft1
* the detector's current, no carrier: its supply and its bias
let idet = i(vddd) + i(vid)
meas tran m_idet avg idet from=$&t_ft0 to=$&t_ft1
let det_idd_ua = m_idet*1e6
echo "ft_v = $&ft_v"
echo "ft_det_max_v = $&ft_det_max_v"
echo "det_idd_ua = $&det_idd_ua"
* ---- the product's pass ----
alterparam ft=0
reset
stop when v(done) > 0.5
tran 5p $&t_max 0 10p
set wr_singlescale
wrdata carrier_wave.txt v(inp) v(inn) v(carrier) v(rfo) v(pw)
let t_end = time[length(time) - 1]
echo "carrier_times = $&t_on $&t_off $&t_tenl $&t_r0 $&t_end $&t_max $&fin $&vsup"
.endc
.end

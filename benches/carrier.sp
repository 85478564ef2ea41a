* carrier: the carrier detector's thresholds, timing, current, and the free-running feedthrough it must ignore
.param fin=2.44e9
.param z0=50
* timeline: -3 dBm step on and off with the tail enabled, then ramps in dB with the tail disabled
.param t_on=10n t_off=60n t_tenl=110n t_ft0=100n t_ft1=140n
.param t_r0=115n t_r1=340n t_r2=565n p_lo=-13 p_hi=-4
.csparam fin={fin}
.csparam vsup={vdd}
.csparam t_on={t_on}
.csparam t_off={t_off}
.csparam t_tenl={t_tenl}
.csparam t_ft0={t_ft0}
.csparam t_ft1={t_ft1}
.csparam t_r0={t_r0}
.csparam t_r1={t_r1}
.csparam t_r2={t_r2}
.csparam p_lo={p_lo}
.csparam p_hi={p_hi}
.include $ROOT/cells/purl_lock.spice
.include $ROOT/benches/baluns.spice

VDD vdd 0 {vdd}

* ---- the product: purl_lock through balun_in and balun_out ----
IREF vdd iref 50u
* bias settled from the operating point; tail_en high until t_tenl
VBE bias_en 0 {vdd}
VIE inj_en 0 {vdd}
VTE tail_en 0 pwl(0 {vdd} {t_tenl} {vdd} {t_tenl+0.1n} 0)
* available power in dBm: -3 from t_on to t_off, then p_lo up to p_hi and back; -200 is off
VPW pw 0 pwl(0 -200 {t_on} -200 {t_on+0.01n} -3 {t_off} -3 {t_off+0.01n} -200
+ {t_r0} -200 {t_r0+0.01n} {p_lo} {t_r1} {p_hi} {t_r2} {p_lo})
BS src 0 v = 2*sqrt(2*z0*1e-3*exp(v(pw)*0.2302585093))*sin(6.283185307*fin*time)
RS src rfi {z0}
XBI rfi inp inn vbinj balun_in
VTG vsst 0 0
XPL vdd 0 inp inn vbinj outp outn iref bias_en inj_en tail_en vsst carrier purl_lock
XBO outp outn vdd rfo balun_out
RL rfo 0 {z0}

* ---- the feedthrough copy: pa_core + pa_bias + carrier_det, the core's carrier input on vdd ----
* no carrier, 50 ohm source resistance; bias settled from the operating point, tail_en at 1 ns (a
* latched pair at the operating point stalls it); a kick at 2 ns starts the oscillation, read from
* t_ft0 to t_ft1; its tail stops after t_ft1
IREF2 vdd iref2 50u
VTE2 ten2 0 pwl(0 0 1n 0 1.1n {vdd} {t_ft1+2n} {vdd} {t_ft1+2.1n} 0)
RS2 rfi2 0 {z0}
XBI2 rfi2 inp2 inn2 vbinj2 balun_in
VTG2 vsst2 0 0
XCORE2 outp2 outn2 inp2 inn2 vgt2 vt2 ten2 vdd vdd vdd 0 vsst2 pa_core
XBIAS2 iref2 vgt2 vbinj2 vt2 ibd2a vdd vdd vdd 0 pa_bias
* the detector's own supply and bias, each through an ammeter
VID2 ibd2a ibd2 0
VDD2 vdd vddd2 0
XDET2 inp2 inn2 vbinj2 ibd2 carrier2 vdd vddd2 0 carrier_det
* wire load, as in purl_lock
CWGT2 vgt2 0 20f
XBO2 outp2 outn2 vdd rfo2 balun_out
RL2 rfo2 0 {z0}
IKICK2 outn2 outp2 pulse(0 6u 2n 0.1n 0.1n 1n 1)

.control
set num_threads=1
save v(inp) v(inn) v(carrier) v(rfo) v(inp2) v(inn2) v(carrier2) i(vid2) i(vdd2)
tran 5p $&t_r2 0 10p
* feedthrough, the oscillation steady: the gates' peak differential amplitude
let vd2 = abs(v(inp2) - v(inn2))
meas tran ft_v max vd2 from=$&t_ft0 to=$&t_ft1
* the copy's detector stays low on its own feedthrough
meas tran ft_det_max_v max v(carrier2) from=0 to=$&t_ft1
* the detector's current, no carrier: its supply and its bias
let idet = i(vdd2) + i(vid2)
meas tran m_idet avg idet from=$&t_ft0 to=$&t_ft1
let det_idd_ua = m_idet*1e6
echo "ft_v = $&ft_v"
echo "ft_det_max_v = $&ft_det_max_v"
echo "det_idd_ua = $&det_idd_ua"
set wr_singlescale
wrdata carrier_wave.txt v(inp) v(inn) v(carrier) v(rfo)
echo "carrier_times = $&t_on $&t_off $&t_tenl $&t_r0 $&t_r1 $&t_r2 $&p_lo $&p_hi $&fin $&vsup"
.endc
.end

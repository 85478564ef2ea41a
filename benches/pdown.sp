* pdown: purl-lock disabled, the sequencer clocked, then the carrier on, then the reference on; supply currents from one transient
.param fin=2.44e9
.param pav_dbm=-3
.param vsa={2*sqrt(2*50*1e-3*10**(pav_dbm/10))}
* timeline (doc/design.md, pdown): logic read over six clock periods from t_lg, carrier off; carrier on
* at t_c; the analog current over the second of two windows of n_w carrier periods from t_c + t_set,
* the first its settling check; iref on at t_i, read likewise from t_i + t_set
.param t_lg=40n t_c=230n t_set=60n n_w=49 iref_on=50u
.param t_w={n_w/fin}
.param t_a={t_c+t_set}
.param t_i={t_a+2*t_w+0.5n}
.param t_b={t_i+t_set}
.param t_end={t_b+2*t_w+0.5n}
.csparam t_lg={t_lg}
.csparam t_w={t_w}
.csparam t_a={t_a}
.csparam t_b={t_b}
.csparam t_end={t_end}
.csparam iref_on={iref_on}
.include $ROOT/cells/purl_lock.spice
.include $ROOT/benches/baluns.spice

* the analog supply
VDD vdd 0 {vdd}
* reference gated off, then on with en still low (design review R40)
IREF vdd iref pwl(0 0 {t_i} 0 {t_i+0.1n} {iref_on})
VS src 0 sin(0 {vsa} {fin} {t_c})
RS src rfi 50
XBI rfi inp inn vbinj balun_in
* tail ground, its current the tail's
VTG vsst 0 0
XPL vdd 0 inp inn vbinj outp outn iref bias_en inj_en tail_en vsst carrier purl_lock
XBO outp outn vdd rfo balun_out
RL rfo 0 50

* the sequencer at transistor level, its own supply at vdd; clock running, en low
.include $ROOT/build/seq/burst_seq.spice
VDDS vdds 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 15.575n 0.1n 0.1n 15.525n 31.25n)
VRST rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
VEN en 0 0
VREQ req 0 0
XSEQ clk rst_n en req carrier bias_en inj_en tail_en ready vdds 0 burst_seq
RRDY ready 0 1meg

.control
set num_threads=1
save i(vdd) i(vdds) i(vclk) v(bias_en) v(inj_en) v(tail_en) v(ready) v(xpl.vt) v(xpl.vgt) v(xpl.xcore.st)
* tmax 250p: the carrier's steps are its own (~11 ps), the logic's alone are long
tran 10p $&t_end 0 250p
* logic: six whole clock periods, carrier off
let t_lg1 = t_lg + 6*31.25e-9
meas tran m_idds avg i(vdds) from=$&t_lg to=$&t_lg1
* clock pin: the charge its rising edges draw, as a driver on vdd would; signed, rise to fall
let ph = time - 15.575e-9 - 31.25e-9*floor((time - 15.575e-9)/31.25e-9)
let iclk_in = -i(vclk) * (ph lt 15.625e-9)
meas tran m_iclk avg iclk_in from=$&t_lg to=$&t_lg1
* analog, carrier on: two windows of whole carrier periods, the second read
let t_a1 = t_a + t_w
let t_a2 = t_a + 2*t_w
meas tran m_a1 avg i(vdd) from=$&t_a to=$&t_a1
meas tran m_a2 avg i(vdd) from=$&t_a1 to=$&t_a2
let t_b1 = t_b + t_w
let t_b2 = t_b + 2*t_w
meas tran m_b1 avg i(vdd) from=$&t_b to=$&t_b1
meas tran m_b2 avg i(vdd) from=$&t_b1 to=$&t_b2
* every output held low over the run
meas tran m_bias max v(bias_en) from=0 to=$&t_end
meas tran m_inj max v(inj_en) from=0 to=$&t_end
meas tran m_tail max v(tail_en) from=0 to=$&t_end
meas tran m_rdy max v(ready) from=0 to=$&t_end
let m_en = max(max(m_bias, m_inj), max(m_tail, m_rdy))
let ipd_logic_ua = -m_idds*1e6
let ipd_clk_ua = m_iclk*1e6
let ipd_analog_ua = -m_a2*1e6
* less the reference's own current
let ipd_iref_analog_ua = (-m_b2 - iref_on)*1e6
let ipd_ua = ipd_analog_ua + ipd_logic_ua + ipd_clk_ua
let ipd_iref_ua = ipd_iref_analog_ua + ipd_logic_ua + ipd_clk_ua
* settling: the second window less the first
let ipd_settle_ua = -(m_a2 - m_a1)*1e6
let ipd_iref_settle_ua = -(m_b2 - m_b1)*1e6
echo "ipd_ua = $&ipd_ua"
echo "ipd_iref_ua = $&ipd_iref_ua"
echo "ipd_analog_ua = $&ipd_analog_ua"
echo "ipd_iref_analog_ua = $&ipd_iref_analog_ua"
echo "ipd_logic_ua = $&ipd_logic_ua"
echo "ipd_clk_ua = $&ipd_clk_ua"
echo "ipd_settle_ua = $&ipd_settle_ua"
echo "ipd_iref_settle_ua = $&ipd_iref_settle_ua"
echo "enable_max_v = $&m_en"
* M5, thin oxide: drain vt, gate vgt, source st, over the whole run (design review R31)
let m5ds = abs(v(xpl.vt) - v(xpl.xcore.st))
let m5gd = abs(v(xpl.vgt) - v(xpl.vt))
let m5gs = abs(v(xpl.vgt) - v(xpl.xcore.st))
meas tran pk_m5ds max m5ds
meas tran pk_m5gd max m5gd
meas tran pk_m5gs max m5gs
let m5_vmax_v = max(pk_m5ds, max(pk_m5gd, pk_m5gs))
echo "m5_vmax_v = $&m5_vmax_v"
.endc
.end

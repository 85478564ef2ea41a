* pdown: purl-lock disabled, reference off, carrier and clock on; supply current from a transient
.param fin=2.44e9
.param pav_dbm=-3
.param vsa={2*sqrt(2*50*1e-3*10**(pav_dbm/10))}
.include $ROOT/cells/purl_lock.spice
.include $ROOT/benches/baluns.spice

VDD vdd 0 {vdd}
* reference current gated off; benches/pdown_iref.sp leaves it on
.param iref_pd=0
.csparam iref_pd={iref_pd}
IREF vdd iref {iref_pd}
VS src 0 sin(0 {vsa} {fin})
RS src rfi 50
XBI rfi inp inn vbinj balun_in
* tail ground, its current the tail's
VTG vsst 0 0
XPL vdd 0 inp inn vbinj outp outn iref bias_en inj_en tail_en vsst carrier purl_lock
XBO outp outn vdd rfo balun_out
RL rfo 0 50

* the sequencer at transistor level, on the same supply; clock running, en low
.include $ROOT/build/seq/burst_seq.spice
VCLK clk 0 pulse(0 {vdd} 15.575n 0.1n 0.1n 15.525n 31.25n)
VRST rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
VEN en 0 0
VREQ req 0 0
XSEQ clk rst_n en req carrier bias_en inj_en tail_en ready vdd 0 burst_seq
RRDY ready 0 1meg

.control
set num_threads=1
save i(vdd) i(vclk) v(bias_en) v(inj_en) v(tail_en) v(ready) v(xpl.vt) v(xpl.vgt) v(xpl.xcore.st)
tran 10p 300n 0 25p
* six whole clock periods
meas tran m_idd avg i(vdd) from=100n to=287.5n
* clock pin: the charge its rising edges draw, as a driver on vdd would
let iclk = -i(vclk)
let iclk_in = (iclk + abs(iclk)) / 2
meas tran m_iclk avg iclk_in from=100n to=287.5n
* every output held low
meas tran m_bias max v(bias_en) from=0 to=300n
meas tran m_inj max v(inj_en) from=0 to=300n
meas tran m_tail max v(tail_en) from=0 to=300n
meas tran m_rdy max v(ready) from=0 to=300n
let m_en = max(max(m_bias, m_inj), max(m_tail, m_rdy))
* less the reference's own current, where it is left on
let ipd_ua = (m_iclk - m_idd - iref_pd)*1e6
let ipd_clk_ua = m_iclk*1e6
echo "ipd_ua = $&ipd_ua"
echo "ipd_clk_ua = $&ipd_clk_ua"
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

* pdown: purl-lock disabled, reference off, carrier and clock on; supply current from a transient
.param fin=2.44e9
.param pav_dbm=-3
.param vsa={2*sqrt(2*50*1e-3*10**(pav_dbm/10))}
.include $ROOT/cells/purl_lock.spice
.include $ROOT/benches/baluns.spice

VDD vdd 0 {vdd}
* reference current gated off
IREF vdd iref 0
VS src 0 sin(0 {vsa} {fin})
RS src rfi 50
XBI rfi inp inn vbinj balun_in
XPL vdd 0 inp inn vbinj outp outn iref bias_en inj_en tail_en purl_lock
XBO outp outn vdd rfo balun_out
RL rfo 0 50

VCLK clk 0 pulse(0 {vdd} 15.575n 0.1n 0.1n 15.525n 31.25n)
VRST rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
VEN en 0 0
VREQ req 0 0
.model seq_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
ASADC [clk rst_n en req] [dclk drst den dreq] seq_adc
.model seq d_cosim (simulation="ivlng" sim_args=["$ROOT/build/seq/burst_seq_cosim.vvp"] delay=10p)
ASEQ [dclk drst den dreq] [dbias dinj dtail dready] seq
ASDAC [dbias dinj dtail dready] [bias_en inj_en tail_en ready] seq_dac
RRDY ready 0 1meg

.control
set num_threads=1
save i(vdd) v(bias_en) v(inj_en) v(tail_en)
tran 10p 300n 0 25p
meas tran m_idd avg i(vdd) from=100n to=300n
meas tran m_en max v(bias_en) from=0 to=300n
let ipd_ua = -m_idd*1e6
echo "ipd_ua = $&ipd_ua"
echo "enable_max_v = $&m_en"
.endc
.end

* wake: purl-lock waking from power-down, burst_seq acting through d_cosim; settle, ready, stress
.param fin=2.44e9
* the request's edges; tests/cases/wake_rereq.sp moves them (a re-request during the step back)
.param t_req=15.75n t_drop=505.75n t_rereq=2u t_drop2=3u tstop=672n t_edge=15.75n t_end=505.75n
* the carrier's edges, 2 ns ramps, and a gap; benches/wake_*.sp move them
.param t_con=1n t_coff=10u t_g0=20u t_g1=21u tmax=12p
.csparam t_edge={t_edge+0.05n}
.csparam t_end={t_end+0.05n}
.csparam tstop={tstop}
.csparam t_con={t_con}
.csparam t_coff={t_coff}
.csparam t_g0={t_g0}
.csparam t_g1={t_g1}
.csparam tmax={tmax}
.param pav_dbm=-3
.param vsa={2*sqrt(2*50*1e-3*10**(pav_dbm/10))}
.csparam fin={fin}
.csparam vsup={vdd}
.include $ROOT/cells/purl_lock.spice
.include $ROOT/benches/baluns.spice

VDD vdd 0 {vdd}
* reference gated on with en, as in power-down before it
IREF vdd iref pwl(0 0 {t_req} 0 {t_req+1n} 50u)
* carrier: constant envelope between its edges, none from t_g0 to t_g1
VCE cenv 0 pwl(0 0 {t_con} 0 {t_con+2n} 1 {t_coff} 1 {t_coff+2n} 0)
VCG cgap 0 pwl(0 1 {t_g0} 1 {t_g0+2n} 0 {t_g1} 0 {t_g1+2n} 1)
BS src 0 V={vsa}*v(cenv)*v(cgap)*sin(6.283185307*{fin}*time)
RS src rfi 50
XBI rfi inp inn vbinj balun_in
* tail ground, its current the tail's
VTG vsst 0 0
XPL vdd 0 inp inn vbinj outp outn iref bias_en inj_en tail_en vsst carrier purl_lock
XBO outp outn vdd rfo balun_out
RL rfo 0 50

* ---- the sequencer ----
* 32 MHz clock, 0.1 ns edges, rising edges (mid-swing) at 15.625 ns + k x 31.25 ns.
VCLK clk 0 pulse(0 {vdd} 15.575n 0.1n 0.1n 15.525n 31.25n)
VRST rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
VEN en 0 pwl(0 0 {t_req} 0 {t_req+0.1n} {vdd})
VREQ req 0 pwl(0 0 {t_req} 0 {t_req+0.1n} {vdd} {t_drop} {vdd} {t_drop+0.1n} 0
+ {t_rereq} 0 {t_rereq+0.1n} {vdd} {t_drop2} {vdd} {t_drop2+0.1n} 0)
* bridges: threshold at vdd/2, 10 ps delays and edges (XSPICE's default is 1 ns). The dac's levels are
* the 1.5 V logic's; the enables drive the core's hv CMOS drivers directly, as sg13g2 cells would.
.model seq_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
ASADC [clk rst_n en req carrier] [dclk drst den dreq dcar] seq_adc
.model seq d_cosim (simulation="ivlng" sim_args=["$ROOT/build/seq/burst_seq_cosim.vvp"] delay=10p)
ASEQ [dclk drst den dreq dcar] [dbias dinj dtail dready] seq
ASDAC [dbias dinj dtail dready] [bias_en inj_en tail_en ready] seq_dac
RRDY ready 0 1meg

.control
set num_threads=1
save v(src) v(outp) v(outn) v(inp) v(inn) v(ready) v(bias_en) v(inj_en) v(tail_en) v(rfo) v(carrier)
+ v(xpl.vgt) v(vbinj) v(xpl.xcore.tail_on) v(xpl.xcore.inj_on)
+ v(xpl.vt) v(xpl.xcore.s3) v(xpl.xcore.s4) v(xpl.xcore.st)
tran 10p $&tstop 0 $&tmax
* ---- stress over the whole run: wake, burst and step back (design review R6) ----
let vdo = v(outp) - v(outn)
let avdo = abs(vdo)
let vds1 = abs(v(outp) - v(xpl.vt))
let vds2 = abs(v(outn) - v(xpl.vt))
let vds3 = abs(v(outp) - v(xpl.xcore.s3))
let vds4 = abs(v(outn) - v(xpl.xcore.s4))
let vgd3 = abs(v(inp) - v(outp))
let vgd4 = abs(v(inn) - v(outn))
meas tran pk_vds1 max vds1
meas tran pk_vds2 max vds2
meas tran pk_vds3 max vds3
meas tran pk_vds4 max vds4
meas tran pk_vgd12 max avdo
meas tran pk_vgd3 max vgd3
meas tran pk_vgd4 max vgd4
let vds_peak_v = max(max(pk_vds1, pk_vds2), max(pk_vds3, pk_vds4))
let vgd_peak_v = max(pk_vgd12, max(pk_vgd3, pk_vgd4))
echo "vds_peak_v = $&vds_peak_v"
echo "vgd_peak_v = $&vgd_peak_v"
* M5, thin oxide: drain vt, gate vgt, source st (design review R31)
let m5ds = abs(v(xpl.vt) - v(xpl.xcore.st))
let m5gd = abs(v(xpl.vgt) - v(xpl.vt))
let m5gs = abs(v(xpl.vgt) - v(xpl.xcore.st))
meas tran pk_m5ds max m5ds
meas tran pk_m5gd max m5gd
meas tran pk_m5gs max m5gs
let m5_vmax_v = max(pk_m5ds, max(pk_m5gd, pk_m5gs))
echo "m5_vmax_v = $&m5_vmax_v"
* ---- waveforms for benches/wakepost.py ----
wrdata wake_wave.txt vdo v(src) v(ready) v(xpl.xcore.tail_on) v(xpl.xcore.inj_on) v(xpl.vgt) v(tail_en)
+ v(rfo) v(carrier)
echo "wake_times = $&t_edge $&t_end"
echo "wake_carrier = $&t_con $&t_coff $&tstop $&fin $&vsup"
echo "wake_gap = $&t_g0 $&t_g1"
.endc
.end

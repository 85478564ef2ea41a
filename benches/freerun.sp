* freerun: purl-lock's blocks with no carrier, the core's carrier input tied high; f_free, start-up, stress
.param iref_dc=50u
* tail enabled at t_ten, the bias settled from the operating point; the run ends 170 ns later
.param t_ten=10n
.csparam vsup={vdd}
.csparam t_k={t_ten+0.1n}
.csparam t_fa={t_ten+130n}
.csparam t_f0={t_ten+150n}
.csparam tstop={t_ten+170n}
.include $ROOT/benches/baluns.spice

VDD vdd 0 {vdd}
* reference, moved by make fsens
IREF vdd iref {iref_dc}
VBE bias_en 0 {vdd}
VIE inj_en 0 {vdd}
VTE tail_en 0 pwl(0 0 {t_ten} 0 {t_ten+0.1n} {vdd})
* input balun terminated: the 50 ohm source resistance, no carrier
RS rfi 0 50
XBI rfi inp inn vbinj balun_in
* tail ground, its current the tail's
VTG vsst 0 0
* as cells/purl_lock.spice, but the core's carrier input tied high and the detector's output left open
XCORE outp outn inp inn vgt vt tail_en inj_en vdd vdd 0 vsst pa_core
XBIAS iref vgt vbinj vt ibd bias_en inj_en vdd 0 pa_bias
XDET inp inn vbinj ibd det bias_en vdd 0 carrier_det
CWGT vgt 0 20f
XBO outp outn vdd rfo balun_out
RL rfo 0 50
* the kick: 6 uA for 1 ns into outp and out of outn at tail enable, ~1 mV on the ~175 ohm tank
IKICK outn outp pulse(0 6u {t_ten+0.1n} 0.1n 0.1n 1n 1)

.control
set num_threads=1
save v(outp) v(outn) v(rfo) v(inp) v(inn) v(vt) v(xcore.s3) v(xcore.s4)
tran 4p $&tstop 0 8p
let vdo = v(outp) - v(outn)
let avdo = abs(vdo)
* final swing: the peak of |v(outp) - v(outn)| over the last 20 ns
meas tran amp_fin max avdo from=$&t_f0 to=$&tstop
let amp90 = 0.9*amp_fin
let m_tsu = -1
meas tran m_tsu when avdo=amp90 cross=1 from=$&t_k
let startup_ns = (m_tsu - t_k)*1e9
* frequency from 60 whole periods starting 130 ns after the tail's enable
let m_ta = -1
let m_tb = -1
meas tran m_ta when vdo=0 rise=1 from=$&t_fa
meas tran m_tb when vdo=0 rise=61 from=$&t_fa
let swing_diff_v = amp_fin
* stress over the whole run, start-up included (design review R6)
let vds1 = abs(v(outp) - v(vt))
let vds2 = abs(v(outn) - v(vt))
let vds3 = abs(v(outp) - v(xcore.s3))
let vds4 = abs(v(outn) - v(xcore.s4))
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
if amp_fin < 0.5
  echo "freerun: no oscillation, final differential swing below 0.5 V: start-up read as the whole run"
  let startup_ns = (tstop - t_k)*1e9
  echo "startup_ns = $&startup_ns"
else
  if m_tsu < 0
    echo "freerun: the oscillator did not reach 90 % of its final swing"
  else
    echo "startup_ns = $&startup_ns"
  end
end
if m_ta < 0 or m_tb < 0
  echo "freerun: fewer than 61 rising crossings 130 ns after the tail's enable"
else
  let fosc_ghz = 60/(m_tb - m_ta)/1e9
  echo "fosc_ghz = $&fosc_ghz"
end
echo "swing_diff_v = $&swing_diff_v"
echo "vds_peak_v = $&vds_peak_v"
echo "vgd_peak_v = $&vgd_peak_v"
.endc
.end

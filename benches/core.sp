* core: pa_core alone on balun_out, no carrier, with an ideal vgt per corner (the bias block's
* operating point) and an ideal injection-gate bias through balun_in's centre tap.
* tail_en rises at 20 ns with a 1 mV differential kick; prints startup_ns (tail enable to 90 % of the
* final differential drain swing), fosc_ghz (60 whole periods at the end) and the final swing.
.include $ROOT/benches/baluns.spice

VDD vdd 0 {vdd}
VGT vgt 0 {vgt}
VBJ vbinj 0 {vbinj}
VIE inj_en 0 {vdd}
VTE tail_en 0 pwl(0 0 20n 0 20.1n {vdd})
RS rfi 0 50
XBI rfi inp inn vbinj balun_in
XCORE outp outn inp inn vgt tail_en inj_en vdd 0 pa_core
XBO outp outn vdd rfo balun_out
RL rfo 0 50
IKICK outn outp pulse(0 6u 20.1n 0.1n 0.1n 1n 1)

.control
set num_threads=1
save v(outp) v(outn)
tran 4p 200n 0 8p
let vdo = v(outp) - v(outn)
let avdo = abs(vdo)
meas tran amp_fin max avdo from=180n to=200n
let amp90 = 0.9*amp_fin
let m_tsu = -1
meas tran m_tsu when avdo=amp90 cross=1 from=20.1n
let startup_ns = (m_tsu - 20.1n)*1e9
let m_ta = -1
let m_tb = -1
meas tran m_ta when vdo=0 rise=1 from=170n
meas tran m_tb when vdo=0 rise=61 from=170n
let fosc_ghz = 60/(m_tb - m_ta)/1e9
let swing_diff_v = amp_fin
if m_tsu < 0
  echo "core: the oscillator did not reach 90 % of its final swing"
else
  echo "startup_ns = $&startup_ns"
end
if m_tb < 0
  echo "core: fewer than 61 rising crossings after 170 ns"
else
  echo "fosc_ghz = $&fosc_ghz"
end
echo "swing_diff_v = $&swing_diff_v"
.endc
.end

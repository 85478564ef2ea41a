* core: pa_core alone on balun_out, no carrier, ideal vgt and vbinj; start-up and free-running frequency
.include $ROOT/benches/baluns.spice

VDD vdd 0 {vdd}
VGT vgt 0 {vgt}
VBJ vbinj 0 {vbinj}
VIE inj_en 0 {vdd}
VTE tail_en 0 pwl(0 0 20n 0 20.1n {vdd})
* balun_in terminated, no carrier
RS rfi 0 50
XBI rfi inp inn vbinj balun_in
* carrier input tied high: free running
XCORE outp outn inp inn vgt vt tail_en inj_en vdd vdd 0 0 pa_core
XBO outp outn vdd rfo balun_out
RL rfo 0 50
* 1 mV differential kick
IKICK outn outp pulse(0 6u 20.1n 0.1n 0.1n 1n 1)

.control
set num_threads=1
save v(outp) v(outn)
tran 4p 200n 0 8p
let vdo = v(outp) - v(outn)
let avdo = abs(vdo)
meas tran amp_fin max avdo from=180n to=200n
* start-up: tail enable to 90 % of the final swing
let amp90 = 0.9*amp_fin
let m_tsu = -1
meas tran m_tsu when avdo=amp90 cross=1 from=20.1n
let startup_ns = (m_tsu - 20.1n)*1e9
* frequency: 60 whole periods from 170 ns
let m_ta = -1
let m_tb = -1
meas tran m_ta when vdo=0 rise=1 from=170n
meas tran m_tb when vdo=0 rise=61 from=170n
let swing_diff_v = amp_fin
if amp_fin < 0.5
  echo "core: no oscillation, final differential swing below 0.5 V: start-up read as the whole run"
  let startup_ns = (200n - 20.1n)*1e9
  echo "startup_ns = $&startup_ns"
else
  if m_tsu < 0
    echo "core: the oscillator did not reach 90 % of its final swing"
  else
    echo "startup_ns = $&startup_ns"
  end
end
if m_ta < 0 or m_tb < 0
  echo "core: fewer than 61 rising crossings after 170 ns"
else
  let fosc_ghz = 60/(m_tb - m_ta)/1e9
  echo "fosc_ghz = $&fosc_ghz"
end
echo "swing_diff_v = $&swing_diff_v"
.endc
.end

.subckt purl_lock vdd vss inp inn vbinj outp outn iref bias_en inj_en tail_en vsst
XCORE outp outn inp inn vgt vt tail_en inj_en vdd vss vsst pa_core
XBIAS iref vgt vbinj vt bias_en inj_en vdd vss pa_bias
* wire load: vgt strap to M5's gate row
CWGT vgt vss 20f
.ends purl_lock

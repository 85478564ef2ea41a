.subckt purl_lock vdd vss inp inn vbinj outp outn iref bias_en inj_en tail_en vsst carrier
XCORE outp outn inp inn vgt vt tail_en inj_en carrier vdd vss vsst pa_core
XBIAS iref vgt vbinj vt ibd bias_en inj_en vdd vss pa_bias
XDET inp inn vbinj ibd carrier bias_en vdd vss carrier_det
* wire load: vgt strap to M5's gate row
CWGT vgt vss 20f
.ends purl_lock

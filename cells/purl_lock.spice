.subckt purl_lock vdd vss inp inn vbinj outp outn iref bias_en inj_en tail_en
XCORE outp outn inp inn vgt vt tail_en inj_en vdd vss pa_core
XBIAS iref vgt vbinj vt bias_en inj_en vdd vss pa_bias
* wire load: drain straps to the output balun
CWOP outp vss 30f
CWON outn vss 30f
* wire load: gate feeds from the input balun
CWIP inp vss 10f
CWIN inn vss 10f
* wire load: vgt strap to M5's gate row
CWGT vgt vss 20f
.ends purl_lock

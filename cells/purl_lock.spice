* purl_lock: top level of the injection-locked 2.4 GHz power amplifier (architecture, Blocks and ports).
* Ports: vdd vss inp inn vbinj outp outn iref bias_en inj_en tail_en.
* Not listed in the sign-off configuration: the benches .include it; its blocks pa_core and pa_bias are
* the listed cells. vbinj leaves the cell to reach the injection gates through balun_in's centre tap.
*
* The capacitors marked "wire load" are estimates of the wiring at the core's ports (straps from the
* drawn core to the baluns' pads and to pa_bias). They are removed when the core is drawn and its
* extracted netlist carries its own wiring.

.subckt purl_lock vdd vss inp inn vbinj outp outn iref bias_en inj_en tail_en
XCORE outp outn inp inn vgt tail_en inj_en vdd vss pa_core
XBIAS iref vgt vbinj bias_en inj_en vdd vss pa_bias
* wire load: drain straps, ~40 um of stacked wide metal each to the output balun
CWOP outp vss 30f
CWON outn vss 30f
* wire load: gate feeds from the input balun, ~40 um each
CWIP inp vss 10f
CWIN inn vss 10f
* wire load: vgt strap from pa_bias to M5's gate row
CWGT vgt vss 20f
.ends purl_lock

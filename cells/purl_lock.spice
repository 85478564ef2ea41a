* purl_lock: top level of the injection-locked 2.4 GHz power amplifier (architecture, Blocks and ports).
* Ports: vdd vss inp inn vbinj outp outn iref bias_en inj_en tail_en.
* Not listed in the sign-off configuration: the benches .include it; its blocks pa_core and pa_bias are
* the listed cells. vbinj leaves the cell to reach the injection gates through balun_in's centre tap.
*
* The core is drawn (layout/pa_core.py): its extracted netlist carries its own wiring at outp, outn, inp
* and inn. The capacitor marked "wire load" estimates the vgt strap from pa_bias, still a schematic.

.subckt purl_lock vdd vss inp inn vbinj outp outn iref bias_en inj_en tail_en
XCORE outp outn inp inn vgt tail_en inj_en vdd vss pa_core
XBIAS iref vgt vbinj bias_en inj_en vdd vss pa_bias
* wire load: vgt strap from pa_bias to M5's gate row
CWGT vgt vss 20f
.ends purl_lock

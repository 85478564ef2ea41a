* biasstep: purl-lock with the tail off, bias_en then inj_en stepped; bias settling and supply current
.csparam vsup={vdd}
.include $ROOT/cells/purl_lock.spice
.include $ROOT/benches/baluns.spice

VDD vdd 0 {vdd}
IREF vdd iref 50u
* bias at 20 ns, injection at 620 ns, tail off
VBE bias_en 0 pwl(0 0 20n 0 20.1n {vdd})
VIE inj_en 0 pwl(0 0 620n 0 620.1n {vdd})
VTE tail_en 0 0
* input balun terminated, no carrier
RS rfi 0 50
XBI rfi inp inn vbinj balun_in
* tail ground, its current the tail's
VTG vsst 0 0
XPL vdd 0 inp inn vbinj outp outn iref bias_en inj_en tail_en vsst carrier purl_lock
XBO outp outn vdd rfo balun_out
RL rfo 0 50

.control
set num_threads=1
save v(xpl.vgt) v(vbinj) i(vdd)
tran 0.1n 720n 0 0.5n
set wr_singlescale
wrdata biasstep.txt v(xpl.vgt) v(vbinj) i(vdd)
echo "biasstep_times = 20.1e-9 620.1e-9 720e-9"
echo "biasstep_bench = $&vsup"
.endc
.end

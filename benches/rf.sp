* rf: purl-lock locked at fin, -3 dBm available from 50 ohm through balun_in, balun_out into 50 ohm
.param fin=2.44e9
.param pav_dbm=-3
.param z0=50
.param vsa={2*sqrt(2*z0*1e-3*10**(pav_dbm/10))}
.csparam fin={fin}
.csparam vsup={vdd}
.csparam pav={1e-3*10**(pav_dbm/10)}
.csparam z0={z0}
.include $ROOT/cells/purl_lock.spice
.include $ROOT/benches/baluns.spice

VDD vdd 0 {vdd}
* 50 uA reference into iref
IREF vdd iref 50u
* enables high from t = 0
VBE bias_en 0 {vdd}
VIE inj_en 0 {vdd}
VTE tail_en 0 {vdd}
* source, pav_dbm available
VS src 0 sin(0 {vsa} {fin})
RS src rfi {z0}
XBI rfi inp inn vbinj balun_in
* tail ground, its current the tail's
VTG vsst 0 0
XPL vdd 0 inp inn vbinj outp outn iref bias_en inj_en tail_en vsst carrier purl_lock
XBO outp outn vdd rfo balun_out
RL rfo 0 {z0}

.control
set num_threads=1
let per = 1/fin
let nwin = floor(200n/per)
let tw1 = 300n
let tw0 = tw1 - nwin*per
save v(src) v(outp) v(outn) v(inp) v(inn) v(xpl.vt) v(xpl.vgt) v(xpl.xcore.s3) v(xpl.xcore.s4)
+ v(rfi) v(rfo) v(vdd) i(vdd) v(iref) i(l.xbo.l1) i(l.xbo.l2) @c.xbo.cf[i] v(xpl.xcore.st) i(vtg)
tran 4p 300n 0 8p
set wr_singlescale
* whole run
wrdata rf_run.txt v(src) v(outp) v(outn) v(inp) v(inn) v(xpl.vt) v(xpl.xcore.s3) v(xpl.xcore.s4)
+ v(xpl.vgt) v(xpl.xcore.st)
* window: last point before tw0 to the end
let i1 = length(time) - 1
let i0 = i1 - floor(length(time)*mean(time ge tw0) + 0.5)
let tw = time[i0,i1]
setscale tw
wrdata rf_win.txt v(rfi)[i0,i1] v(rfo)[i0,i1] v(vdd)[i0,i1] i(vdd)[i0,i1] v(iref)[i0,i1]
+ i(l.xbo.l1)[i0,i1] i(l.xbo.l2)[i0,i1] @c.xbo.cf[i][i0,i1] i(vtg)[i0,i1]
echo "rf_window = $&nwin 300e-9"
echo "rf_bench = $&fin $&vsup $&pav $&z0"
.endc
.end

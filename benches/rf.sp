* rf: purl-lock locked at fin, -3 dBm available from 50 ohm through balun_in, balun_out into 50 ohm
* (architecture, How each row is measured: rf). Enables high from t = 0; 100 ns to settle, then a window
* of whole input periods (200 ns rounded down to whole periods) for every figure.
* Prints: pout_dbm pae_pct pdc_mw s11_db hd3_dbc, the design figures balun_loss_db vds_peak_v vgd_peak_v
* vgs_peak_v iref_headroom_v idd_ma; benches/rfpost.py then prints drift_deg from the crossings.
.param fin=2.44e9
.param pav_dbm=-3
.param vsa={2*sqrt(2*50*1e-3*10**(pav_dbm/10))}
.csparam fin={fin}
.csparam vsup={vdd}
.include $ROOT/cells/purl_lock.spice
.include $ROOT/benches/baluns.spice

VDD vdd 0 {vdd}
* 50 uA reference from the bench, pushed into the iref pin
IREF vdd iref 50u
* enables high from t = 0 (the wake bench runs the sequence)
VBE bias_en 0 {vdd}
VIE inj_en 0 {vdd}
VTE tail_en 0 {vdd}
* source: -3 dBm available from 50 ohm
VS src 0 sin(0 {vsa} {fin})
RS src rfi 50
XBI rfi inp inn vbinj balun_in
XPL vdd 0 inp inn vbinj outp outn iref bias_en inj_en tail_en purl_lock
XBO outp outn vdd rfo balun_out
RL rfo 0 50

.control
set num_threads=1
let per = 1/fin
let tw1 = 300n
let tw0 = tw1 - floor(200n/per)*per
save v(src) v(rfi) v(rfo) v(outp) v(outn) v(inp) v(inn) v(iref) v(vdd) i(vdd)
+ v(xpl.xcore.vt) v(xpl.xcore.s3) v(xpl.xcore.s4) v(xpl.xcore.st)
+ i(l.xbo.l1) i(l.xbo.l2)
tran 4p 300n 0 8p
* ---- output power, DC power, PAE ----
let prf = v(rfo)*v(rfo)/50
meas tran pl avg prf from=$&tw0 to=$&tw1
meas tran idd avg i(vdd) from=$&tw0 to=$&tw1
let pout_dbm = 10*log10(pl/1e-3)
let pdc_mw = -idd*vsup*1e3
let idd_ma = -idd*1e3
let pae_pct = (pl - 0.5e-3)/(-idd*vsup)*100
* ---- balun loss: power into balun_out at its drain ports, against the power in the load ----
let pbal = (v(outp)-v(vdd))*i(l.xbo.l1) - (v(outn)-v(vdd))*i(l.xbo.l2)
meas tran pbo avg pbal from=$&tw0 to=$&tw1
let balun_loss_db = 10*log10(pbo/pl)
* ---- S11: incident and reflected waves at the source port, fundamental ----
let irs = (v(src)-v(rfi))/50
let wa = v(rfi) + 50*irs
let wb = v(rfi) - 50*irs
let wt = 2*pi*fin*time
let ac = wa*cos(wt)
let as = wa*sin(wt)
let bc = wb*cos(wt)
let bs = wb*sin(wt)
meas tran mac integ ac from=$&tw0 to=$&tw1
meas tran mas integ as from=$&tw0 to=$&tw1
meas tran mbc integ bc from=$&tw0 to=$&tw1
meas tran mbs integ bs from=$&tw0 to=$&tw1
let s11_db = 10*log10((mbc^2 + mbs^2)/(mac^2 + mas^2))
* ---- third harmonic at the load ----
let h1c = v(rfo)*cos(wt)
let h1s = v(rfo)*sin(wt)
let h3c = v(rfo)*cos(3*wt)
let h3s = v(rfo)*sin(3*wt)
meas tran m1c integ h1c from=$&tw0 to=$&tw1
meas tran m1s integ h1s from=$&tw0 to=$&tw1
meas tran m3c integ h3c from=$&tw0 to=$&tw1
meas tran m3s integ h3s from=$&tw0 to=$&tw1
let hd3_dbc = 10*log10((m3c^2 + m3s^2)/(m1c^2 + m1s^2))
* ---- device stress over the whole run, transients included (design review R6) ----
let vds1 = abs(v(outp) - v(xpl.xcore.vt))
let vds2 = abs(v(outn) - v(xpl.xcore.vt))
let vds3 = abs(v(outp) - v(xpl.xcore.s3))
let vds4 = abs(v(outn) - v(xpl.xcore.s4))
let vgd12 = abs(v(outp) - v(outn))
let vgd3 = abs(v(inp) - v(outp))
let vgd4 = abs(v(inn) - v(outn))
let vgs1 = abs(v(outn) - v(xpl.xcore.vt))
let vgs2 = abs(v(outp) - v(xpl.xcore.vt))
meas tran pk_vds1 max vds1
meas tran pk_vds2 max vds2
meas tran pk_vds3 max vds3
meas tran pk_vds4 max vds4
meas tran pk_vgd12 max vgd12
meas tran pk_vgd3 max vgd3
meas tran pk_vgd4 max vgd4
meas tran pk_vgs1 max vgs1
meas tran pk_vgs2 max vgs2
let vds_peak_v = max(max(pk_vds1, pk_vds2), max(pk_vds3, pk_vds4))
let vgd_peak_v = max(pk_vgd12, max(pk_vgd3, pk_vgd4))
let vgs_peak_v = max(pk_vgs1, pk_vgs2)
* ---- reference headroom (design review R8): vdd less the iref pin ----
let ihr = v(vdd) - v(iref)
meas tran m_ihr min ihr from=$&tw0 to=$&tw1
echo "pout_dbm = $&pout_dbm"
echo "pae_pct = $&pae_pct"
echo "pdc_mw = $&pdc_mw"
echo "s11_db = $&s11_db"
echo "hd3_dbc = $&hd3_dbc"
echo "balun_loss_db = $&balun_loss_db"
echo "vds_peak_v = $&vds_peak_v"
echo "vgd_peak_v = $&vgd_peak_v"
echo "vgs_peak_v = $&vgs_peak_v"
echo "idd_ma = $&idd_ma"
echo "iref_headroom_v = $&m_ihr"
* crossings for drift_deg (benches/rfpost.py), over the window only
let vdo = v(outp) - v(outn)
wrdata rf_cross.txt vdo v(src)
let nwin = floor(200n/per)
echo "rf_window = $&nwin 300e-9"
.endc
.end

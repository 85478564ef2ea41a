* tailstep: purl-lock locked at fin, reference current stepped 10 % at t_step: the tail loop's step response
.param fin=2.44e9
.param pav_dbm=-3
.param z0=50
.param vsa={2*sqrt(2*z0*1e-3*10**(pav_dbm/10))}
.param t_step=200n
.csparam t_step={t_step}
.include $ROOT/cells/purl_lock.spice
.include $ROOT/benches/baluns.spice

VDD vdd 0 {vdd}
* 50 uA, then 55 uA
IREF vdd iref pwl(0 50u {t_step} 50u {t_step+1n} 55u)
VBE bias_en 0 {vdd}
VIE inj_en 0 {vdd}
VTE tail_en 0 {vdd}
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
* tail current: out of the core's vsst pin into VTG
save i(vtg) v(src)
tran 4p 450n 0 8p
set wr_singlescale
wrdata tailstep.txt v(src) i(vtg)
echo "tailstep_times = $&t_step 450e-9"
.endc
.end

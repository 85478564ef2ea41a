* pa_core: the drawn core of purl-lock, an injection-locked 2.4 GHz power oscillator on IHP SG13G2.
* Ports (architecture, Blocks and ports): outp outn inp inn vgt tail_en inj_en vdd vss.
*
* Operating point at tt, 1.5 V, 27 C, locked at 2.44 GHz with -3 dBm injected (rf bench):
*   supply ~27 mA (tail ~26 mA), drains swing ~1.17 V each side about vdd (fundamental, from wake's
*   final amplitude), tail node vt ~0.2 V (bias block's runs), switch node st ~0.06 V (S5's on-resistance).
* Junction areas: the kit's sg13_hv_nmos computes as/ad/ps/pd from w and ng when as = 0 (its default);
* they are left to it here, so drain junction capacitance is modelled.
* Lengths: 0.45 um is the kit's minimum for sg13_hv_nmos (pmos 0.40 um); every finger is a multiple of 10 nm.

.subckt pa_core outp outn inp inn vgt tail_en inj_en vdd vss

* ---- cross-coupled pair: the oscillator ----
* 200 um each (20 x 10 um): in the drain trough (~0.33 V at tt) the on device sits in triode, with Vgs up
* to ~2.4 V (rf's vgs_peak_v, 2.43 V in run 2) and ~0.13 V of Vds over vt, and carries the ~26 mA tail. The swing (~1.17 V a side at tt) is still below the
* current-limited value (~1.45 V on ~175 ohm): the trough reaches the triode region, and the swing, and
* with it the device capacitance and f_free, moves with supply and process (docs/failures.md, note 6).
* Larger W adds drain and gate capacitance (about 1.1 pF a side already with M3/M4: the tank is mostly
* device capacitance, loaded Q ~1.2 on the output balun).
XM1 outp outn vt vss sg13_hv_nmos w=200u l=0.45u ng=20
XM2 outn outp vt vss sg13_hv_nmos w=200u l=0.45u ng=20

* ---- injection pair: driven by the input balun, gates biased at vbinj through its centre tap ----
* 60 um each (6 x 10 um): with ~0.65 V peak gate swing from -3 dBm, it injects enough current for a lock
* half-range well beyond the band edges (I_inj/I_osc ~0.2) while its mean current stays a few mA.
XM3 outp inp s3 vss sg13_hv_nmos w=60u l=0.45u ng=6
XM4 outn inn s4 vss sg13_hv_nmos w=60u l=0.45u ng=6
* series source switches (on with inj_en): 200 um each, ~17 ohm on, small against the injection path;
* separate switches keep the two sources independent, as the pair's gates are driven in antiphase.
XS3 s3 inj_on vss vss sg13_hv_nmos w=200u l=0.45u ng=20
XS4 s4 inj_on vss vss sg13_hv_nmos w=200u l=0.45u ng=20

* ---- neutralisation (design review R7): inp to outn and inn to outp, about M3/M4's Cgd ----
* 3.6 um x 3.6 um cap_cmim, ~20 fF: cancels the drain-to-gate feedback of M3/M4 so that S11 does not move
* with the lock phase across the band.
XCN3 inp outn cap_cmim w=3.6u l=3.6u
XCN4 inn outp cap_cmim w=3.6u l=3.6u

* ---- gate termination: sets the input conductance that balun_in matches to 50 ohm ----
* rppd 1 um x 10 um, ~3 kohm differential: the match conductance stays several times the residual Miller
* conductance after neutralisation, and the gates still swing ~0.65 V peak each from -3 dBm.
XRT inp inn vss rppd w=1u l=10u

* ---- tail: mirror output M5 and its series source switch S5 ----
* M5: 1400 um (140 x 10 um), gate on vgt from pa_bias; ~190 uA a finger, ~26 mA in all, with Vds
* ~0.17 V, which the reference finger in pa_bias copies (low-voltage cascode), so the ratio holds though
* M5 is near triode. 140 fingers, not 100: at ss_hot (1.4 V, 85 C) 100 fingers with S5 carried only
* 20 mA with vgt at the rail; 140 leave vgt ~0.15 V of room there for 21 mA and more.
XM5 vt vgt st vss sg13_hv_nmos w=1400u l=0.45u ng=140
* S5: 1400 um (140 x 10 um), ~2.3 ohm on: ~60 mV at 26 mA. The enable acts at the source, so vgt is
* never shared with M5's gate capacitance at tail_en (design review R2).
XS5 st tail_on vss vss sg13_hv_nmos w=1400u l=0.45u ng=140

* ---- switch drivers, hv CMOS on vdd ----
* tail_on = tail_en AND inj_en: the tail can never run without injection, whatever the logic does (R5).
* NAND2: nmos in series 10 um each, pmos 10 um each; a light first stage.
XNA1 tn tail_en na vss sg13_hv_nmos w=10u l=0.45u ng=2
XNA2 na inj_en vss vss sg13_hv_nmos w=10u l=0.45u ng=2
XPA1 tn tail_en vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2
XPA2 tn inj_en vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2
* inverter onto S5's gate (~2 pF): pmos 80 um gives ~2.5 mA, an edge of ~1.5 ns, far inside one count.
XNT tail_on tn vss vss sg13_hv_nmos w=30u l=0.45u ng=6
XPT tail_on tn vdd vdd sg13_hv_pmos w=80u l=0.4u ng=16
* inj_on = buffer(inj_en): two inverters; S3 + S4 gates are ~0.6 pF.
XNI1 ib inj_en vss vss sg13_hv_nmos w=4u l=0.45u ng=1
XPI1 ib inj_en vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2
XNI2 inj_on ib vss vss sg13_hv_nmos w=10u l=0.45u ng=2
XPI2 inj_on ib vdd vdd sg13_hv_pmos w=30u l=0.4u ng=6
.ends pa_core

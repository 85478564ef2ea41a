* pa_bias: bias block of purl-lock. Sets the tail current of pa_core (vgt, gate of M5) and the gate bias of
* the injection pair (vbinj, through balun_in's centre tap) from a 50 uA reference current.
* Ports (architecture, Blocks and ports): iref vgt vbinj bias_en inj_en vdd vss. Schematic only.
*
*   iref --> MN0 (input diode) --MN1--> MP0 (pmos diode, gate line pg) --+-- MP1 190 uA --> g --RG--> vgt
*                                                                        +-- MP2  16 uA --> vc (cascode gate)
*                                                                        +-- MP3 100 uA --> vj --RJ--> vbinj
*   g: low-voltage cascode reference. MR is one 10 um finger of M5 with XSR, one finger of S5, in its
*   source, always on; MC holds MR's drain x at the tail's vt (0.25 V), so MR copies M5 at its own Vds
*   (~0.17 V, near triode) and the tail is 140 x 190 uA = 26 mA. vc = Vgs(MB) + 16.25 uA x RB, with MB at
*   MC's current density and at the same source voltage (0.25 V), so x = 16.25 uA x RB whatever Vth is.
*   vj: replica of the injection device, two 10 um fingers of M3 (1/3) with 1/3 of S3, at 1/3 of 300 uA.
*
* Operating point: a transient (2 us) of pa_bias driving a copy of the tail (M5 + S5, 1400 um each, vt
* held at 0.25 V by a source), run by hand at each corner on 2026-12-21 (scratch deck, not committed):
*   tt       vgt 1.124 V, vbinj 0.806 V, iref pin 0.819 V, vc 1.005 V, x 0.249 V, tail 26.4 mA, 404 uA
*   ss_hot   vgt 1.266 V, vbinj 0.862 V, iref pin 0.837 V, vc 1.076 V, x 0.277 V, tail 23.5 mA, 392 uA
*   ss_cold  vgt 1.168 V, vbinj 0.893 V, iref pin 0.901 V, vc 1.117 V, x 0.262 V, tail 25.3 mA, 395 uA
*   ff_cold  vgt 0.992 V, vbinj 0.750 V, iref pin 0.800 V, vc 0.934 V, x 0.225 V, tail 27.6 mA, 407 uA
*   ff_hot   vgt 1.096 V, vbinj 0.717 V, iref pin 0.736 V, vc 0.889 V, x 0.234 V, tail 27.8 mA, 410 uA
*   (the last figure is the bias block's supply current, iref included).
* Headroom at ss_cold (1.4 V, -40 C): iref pin 0.90 V (<= vdd - 0.35 V), vc 1.12 V (<= vdd - 0.2 V).
* In the locked core the tail node sits lower than 0.25 V, so the tail there is below these figures:
*   run 2 drew 20.7 mA from the supply at ss_hot for the whole circuit, injection and bias included.
* No charge boost: the reference branch already carries 3.8 x iref and vj 2 x iref. vgt and vbinj settled
*   to 2 % in 96 ns and 116 ns after bias_en at ss_cold (budget 188 ns) in the block's own runs with the
*   earlier 1000 um tail and 260 uA reference; not re-measured for 1400 um and 190 uA, where run 2's wake
*   bench still settles at ss_cold in 344 ns with ready at 406 ns. A switched copy of iref taken
*   off the pmos gate line kicked pg as it switched off at inj_en (vgt -0.9 % a few tens of ns after the
*   188 ns), so it was left out; inj_en is therefore unused inside the block.
* Power-down (bias_en low): pg pulled to vdd (every pmos off), dummy switches off, vgt, vbinj and vc
*   grounded; with iref = 0 no branch conducts.
* Devices: sg13_hv only (nmos L >= 0.45 um, pmos L >= 0.40 um), fingers multiples of 10 nm.

.subckt pa_bias iref vgt vbinj bias_en inj_en vdd vss

* ---- enable logic, hv CMOS on vdd: en follows bias_en at exactly vdd (the dummies' gate, as S5's) ----
* light inverters: en drives ~80 um of dummy gates (~0.2 pF), a few ns at ss_cold.
XI1N enb bias_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XI1P enb bias_en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XI2N en enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XI2P en enb vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
* inj_en: in the port list for the boost the plan allows; unused (see the header).

* ---- input: iref into an nmos diode, copied 1:1 onto the pmos gate line ----
* 40 um / 2 um: 1.25 uA/um, Vgs 0.82 V tt and 0.90 V at ss_cold (pin <= vdd - 0.35 V); 80 um2 each keeps
* the pair's mismatch near 1 %; L = 2 um keeps the copy within ~2 % although MN1's drain (pg, 0.55 to
* 0.97 V) differs from MN0's (0.72 to 0.90 V) over the corners.
XMN0 iref iref vss vss sg13_hv_nmos w=40u l=2u ng=4
XMN1 pg iref vss vss sg13_hv_nmos w=40u l=2u ng=4

* ---- pmos mirror: weak inversion so that MP1 still sources its current with vgt ~0.1 V below vdd ----
* MP0: 200 um / 1 um at 50 uA, 0.25 uA/um: Vdsat ~4 kT/q. L = 1 um for matching (200 um2) and low
* channel-length modulation; L = 0.5 um sped the start but MP1 then fell 9 % short at ss_cold (4 % here).
XMP0 pg pg vdd vdd sg13_hv_pmos w=200u l=1u ng=20
* MP1: 3.8 x MP0 = 190 uA into the reference (3.8, not 3.72: MP1 at Vsd 0.2 V gives ~2 % less than MP0 at
* 0.74 V, tt); the tail (140 fingers) is 140 x this current, ~26 mA.
XMP1 g pg vdd vdd sg13_hv_pmos w=760u l=1u ng=76
* MP2: 0.325 x MP0 = 16.25 uA, MB's current (MC / 16).
XMP2 vc pg vdd vdd sg13_hv_pmos w=65u l=1u ng=13
* MP3: 2 x MP0 = 100 uA into the injection replica (two fingers at 50 uA each: vbinj 0.81 V at tt).
XMP3 vj pg vdd vdd sg13_hv_pmos w=400u l=1u ng=40
* power-down: pg to vdd, every pmos off (no leakage path through the mirrors).
XPU pg en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1

* ---- tail reference: one finger of M5 and one of S5, low-voltage cascode ----
* MR: w=10u l=0.45u, M5's unit finger (M5 = 140 of them): same finger width, so no narrow-width offset
* (a 5 um slice runs 2.4 % denser at tt, 7.6 % at ss_cold).
XMR x g sr vss sg13_hv_nmos w=10u l=0.45u ng=1
* XSR: one finger of S5 (S5 = 140 x 10 um), gate at vdd when enabled: the same drop as S5 at 1/140 of
* its current, so MR's source sits where M5's does.
XSR sr en vss vss sg13_hv_nmos w=10u l=0.45u ng=1
* MC: 120 um at 190 uA (1.6 uA/um): low Vgs keeps vc near 1.12 V at ss_cold, under vdd - 0.2 V; its drain
* (g, ~1.3 V) leaves it >1 V of Vds. Holds x at vc - Vgs(MC) = 0.25 V.
XMC g vc x vss sg13_hv_nmos w=120u l=0.45u ng=12
* MB: one 10 um finger at 16.25 uA, MC's current density (1.6 uA/um), its source at 0.25 V like MC's: vc - Vgs(MC)
* equals the drop across RB at every corner (rppd's +-10 % and MB/MC mismatch remain; at ss_hot MP1 runs
* out of headroom, MC is starved and x rises to 0.29 V).
XMB vc vc y vss sg13_hv_nmos w=10u l=0.45u ng=1
* RB: rppd 1 um x 58.1 um, ~15.1 kohm: 16.25 uA x RB = 0.245 V, which puts x at 0.250 V at tt (MC at
* ~1 V of Vds runs ~5 mV below MB's Vgs).
XRB y vss vss rppd w=1u l=58.1u

* ---- injection-bias replica: a slice of M3 with its switch ----
* MJ: two 10 um fingers of M3 (1/3 of 60 um) at 100 uA: M3's current density at vbinj, so vbinj tracks
* Vth over process and temperature (0.72 to 0.89 V); 100 uA rather than 50 uA charges the 3 pF on
* vbinj in ~30 ns.
XMJ vj vj sj vss sg13_hv_nmos w=20u l=0.45u ng=2
* XSJ: 1/3 of S3 (200 um), 6 fingers of 11.11 um, gate at vdd when enabled.
XSJ sj en vss vss sg13_hv_nmos w=66.66u l=0.45u ng=6

* ---- RC filters: keep the core's RF (vt swings at 2 f0 through M5's Cgd) off the reference ----
* RG: rppd 1 um x 7.5 um, ~2.0 kohm; CG: cmim 25.8 um x 25.8 um, ~1.0 pF at g. Pole ~80 MHz: vgt's
* ~60 mV pp at 4.9 GHz leaves <1 mV on g. Larger CG slowed the recovery from the tail_en step.
XRG g vgt vss rppd w=1u l=7.5u
XCG g vss cap_cmim w=25.8u l=25.8u
* RJ: rppd 1 um x 3.7 um, ~1.0 kohm; CJ: cmim 44.7 um x 44.7 um, ~3.0 pF at vbinj (balun_in's centre
* tap). Holds the centre tap against the injection switches' step at inj_en: M3/M4's sources fall from
* ~0.4 V to 0 and pull the gates through Cgs (dip -1.5 % at ff_hot, back within 1 % in ~4 ns; with 2 pF
* it reached -2.2 %).
XRJ vj vbinj vss rppd w=1u l=3.7u
XCJ vbinj vss cap_cmim w=44.7u l=44.7u

* ---- power-down: vgt, vbinj and the cascode gate grounded while bias_en is low ----
* 2 um: a few kohm on, discharges the 3 to 4 pF on each node in ~10 ns; off, pA.
XDG vgt enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XDJ vbinj enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XDC vc enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends pa_bias

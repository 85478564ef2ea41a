.subckt pa_bias iref vgt vbinj vts ibd bias_en inj_en vdd vss

* enable inverters; en drives ~80 um of dummy gates
XI1N enb bias_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XI1P enb bias_en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XI2N en enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XI2P en enb vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1

* input diode and its copy
* 40 um / 2 um: iref pin 0.90 V at ss_cold; L 2 um holds the copy within ~2 %
XMN0 iref iref s0 vss sg13_hv_nmos w=40u l=2u ng=4
* always on: MN1's and MS's switches copied, ~8 mV at 50 uA
XSN0 s0 vdd vss vss sg13_hv_nmos w=20u l=0.45u ng=2
* 4 x: 200 uA into MP0, pg's ~22 pF slews in ~70 ns at wake
XMN1 pg iref s1 vss sg13_hv_nmos w=160u l=2u ng=16
* 4 x SN0: off with en low, so iref alone flows (no current into pg)
XSN1 s1 en vss vss sg13_hv_nmos w=80u l=0.45u ng=8
* s1 up with en low: MN1's Vds 0 with pg, the reference on or off
XUS1 s1 en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1

* pmos mirror, weak inversion
* 800 um / 1 um at 200 uA: Vsd down to ~0.15 V
XMP0 pg pg vdd vdd sg13_hv_pmos w=800u l=1u ng=80
* 4.19 x: 838 uA into the 8-finger tail reference, 30 x 838 uA = 25.1 mA
XMP1 g pg vdd vdd sg13_hv_pmos w=3350u l=1u ng=335
* 0.048 x: 9.6 uA, MC's current density in MB
XMP2 vc pg vdd vdd sg13_hv_pmos w=38.4u l=1u ng=8
* 1.125 x: 225 uA into the injection replica
XMP3 vj pg vdd vdd sg13_hv_pmos w=900u l=1u ng=90
* power-down: every pmos off
XPU pg en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
* carrier detector's bias, 0.025 x: 5 uA out of ibd
XMPD ibd pg vdd vdd sg13_hv_pmos w=20u l=1u ng=2

* tail reference, tracking M5's drain
* 8 fingers of M5, 4 of its cells: tail sigma ~0.8 %
XMR x g sr vss sg13_lv_nmos w=6u l=0.3u ng=2 m=4
* 8 fingers of S5, always on while enabled
XSR sr en vss vss sg13_hv_nmos w=30u l=0.45u ng=2 m=4
* sr and x grounded with enb: MR and MC at Vds 0, gates g and vc grounded
XDSR sr enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XDX x enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* cascode, 870 um at 838 uA: x = vc - Vgs(MC)
XMC g vc x vss sg13_hv_nmos w=870u l=0.45u ng=87
* level shift at MC's density: vc = y + Vgs(MB), so x = y
XMB vc vc y vss sg13_hv_nmos w=10u l=0.45u ng=1
* y follows vt's mean; RF/CF 0.7 kohm, 3 pF: 2 f0 ripple down 90 x
XRF y vts vss rppd w=1u l=2.6u
XCF y vss cap_cmim w=45u l=45u
* sinks MB's 9.6 uA: RF carries no DC
XMS y iref ss vss sg13_hv_nmos w=7.68u l=2u ng=1
* 0.192 x SN0: off with en low, no current from vdd through the core into y
XSS ss en vss vss sg13_hv_nmos w=3.84u l=0.45u ng=1
* ss up with en low: MS's Vgs iref - y, below 0
XUSS ss en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1

* injection bias replica
* one finger of M3 at 225 uA: M3, M4 idle at 2.25 mA, the lock held ~2.3 dB lower at the far band edge
XMJ vj vj sj vss sg13_hv_nmos w=10u l=0.45u ng=1
* a fifth of S3, at half its current density
XSJ sj en vss vss sg13_hv_nmos w=40u l=0.45u ng=4
* sj grounded with enb: MJ's gate and drain vj grounded through RJ
XDSJ sj enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* filters
* 2 kohm, 0.5 pF at g; M5's gate beyond RG
XRG g vgt vss rppd w=1u l=7.5u
XCG g vss cap_cmim w=18.2u l=18.2u
* 1 kohm, 3 pF at vbinj: holds the centre tap at inj_en
XRJ vj vbinj vss rppd w=1u l=3.7u
XCJ vbinj vss cap_cmim w=44.7u l=44.7u

* power-down: vgt, vbinj and vc grounded
XDG vgt enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XDJ vbinj enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XDC vc enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends pa_bias

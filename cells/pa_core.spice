.subckt pa_core outp outn inp inn vgt vt tail_en inj_en carrier vdd vss vsst

* cross-coupled pair
* 13 cells of 2 x 10 um, 260 um: the tail at ss_hot with vt 0.13 V; 200 um carried 22 mA there
XM1 outp outn vt vss sg13_hv_nmos w=20u l=0.45u ng=2 m=13
XM2 outn outp vt vss sg13_hv_nmos w=20u l=0.45u ng=2 m=13

* injection pair
* 5 cells of 2 x 10 um: ~4 mA mean at vbinj, lock held 80 MHz from f_free at every corner
XM3 outp inp s3 vss sg13_hv_nmos w=20u l=0.45u ng=2 m=5
XM4 outn inn s4 vss sg13_hv_nmos w=20u l=0.45u ng=2 m=5
* source switches, 10 cells of 2 x 10 um, ~17 ohm on
XS3 s3 inj_on vss vss sg13_hv_nmos w=20u l=0.45u ng=2 m=10
XS4 s4 inj_on vss vss sg13_hv_nmos w=20u l=0.45u ng=2 m=10

* neutralisation, ~33 fF: M3/M4's Cgd
XCN3 inp outn cap_cmim w=4.7u l=4.7u
XCN4 inn outp cap_cmim w=4.7u l=4.7u

* gate termination, ~3 kohm differential
XRT inp inn vss rppd w=1u l=10u

* tail
* thin oxide, 120 cells of 2 x 3 um: 25.1 mA regulated, in triode, vgt up to ~1.05 V; vt copied in pa_bias
XM5 vt vgt st vss sg13_lv_nmos w=6u l=0.3u ng=2 m=120
* 120 cells of 2 x 15 um, ~0.9 ohm on: 23 mV at 25.1 mA; more leaves vt room at ss_hot
* sources on the tail's own ground pin, vsst
XS5 st tail_on vsst vss sg13_hv_nmos w=30u l=0.45u ng=2 m=120

* tail_on = tail_en and inj_en and carrier
XNA1 tn tail_en na vss sg13_hv_nmos w=10u l=0.45u ng=2
XNA2 na inj_en nb vss sg13_hv_nmos w=10u l=0.45u ng=2
XNA3 nb carrier vss vss sg13_hv_nmos w=10u l=0.45u ng=2
XPA1 tn tail_en vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2
XPA2 tn inj_en vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2
XPA3 tn carrier vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2
* S5 gate driver, ~5 pF: edges of ~3 ns
XNT tail_on tn vss vss sg13_hv_nmos w=50u l=0.45u ng=10
XPT tail_on tn vdd vdd sg13_hv_pmos w=140u l=0.4u ng=28
* inj_on buffer, ~0.6 pF
XNI1 ib inj_en vss vss sg13_hv_nmos w=4u l=0.45u ng=1
XPI1 ib inj_en vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2
XNI2 inj_on ib vss vss sg13_hv_nmos w=10u l=0.45u ng=2
XPI2 inj_on ib vdd vdd sg13_hv_pmos w=30u l=0.4u ng=6
.ends pa_core

.subckt carrier_det inp inn vbinj ibd carrier bias_en vdd vss

* enable inverter
XENN enb bias_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XENP enb bias_en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1

* bias: 5 uA into ibd from pa_bias
* nmos unit 1.4 um / 2.8 um at 1 uA: the threshold current's copy within ~3 %, ~60 um2 on ibd
XMD0 ibd ibd vss vss sg13_hv_nmos w=1.4u l=2.8u ng=1 m=5
* pmos diode fed 5 uA; 8 um / 2 um, as MPO
XMDN pb ibd vss vss sg13_hv_nmos w=1.4u l=2.8u ng=1 m=5
XMDP pb pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1
* power-down: both gate lines to their rails
XDN0 ibd enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XDP0 pb bias_en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1

* rectifier: the larger of inp, inn less a Vgs, held on CH
* 1 um / 1 um: ~4 fF on each gate, Vth sigma ~7 mV
XMRP vdr inp vpk vss sg13_hv_nmos w=1u l=1u ng=1
XMRN vdr inn vpk vss sg13_hv_nmos w=1u l=1u ng=1
* drain header, off with bias_en low: no carrier rectified into vpk's switch; ~2.5 kohm, 5 mV at 2 uA
XHR vdr enb vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
* 0.1 pF: 2 uA discharges it 20 mV/ns at the carrier's loss; 4 mV ripple
XCH vpk vss cap_cmim w=8.2u l=8.2u
* 2 uA, 1 um / 2 um units as XIR
XIS vpk ibd vss vss sg13_hv_nmos w=1u l=2u ng=1 m=2
* power-down: vpk and vdr grounded, the followers at Vds 0 whatever the gates' carrier
XDPK vpk enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XDDR vdr enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* replica on vbinj: vr is vpk with no carrier; four of the rectifier's devices at its 1 uA each
XMQ1 vdd vbinj vr vss sg13_hv_nmos w=1u l=1u ng=1
XMQ2 vdd vbinj vr vss sg13_hv_nmos w=1u l=1u ng=1
XMQ3 vdd vbinj vr vss sg13_hv_nmos w=1u l=1u ng=1
XMQ4 vdd vbinj vr vss sg13_hv_nmos w=1u l=1u ng=1
* 9 uA: 4 uA for the replica, 5 uA that RT1 and RT2 return
XIR vr ibd vss vss sg13_hv_nmos w=1u l=2u ng=1 m=9
* power-down: vr grounded, vt1 and vref with it through RT1, RT2
XDVR vr enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* threshold: 5 uA through RT1 + RT2 above vr, I x R of rppd
XMPO vref pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1
* 23.4 kohm: release at 0.116 V rectified, ~0.57 V differential on the gates at tt
XRT1 vref vt1 vss rppd w=0.5u l=45.5u
* 6.8 kohm: detect at 0.150 V rectified, ~0.75 V differential; shorted while carrier is high
XRT2 vt1 vr vss rppd w=0.5u l=13.2u
* hysteresis switch, ~1.5 kohm on
XSH vt1 carrier vr vss sg13_hv_nmos w=4u l=0.45u ng=1
* ~13 fC from XSH's gate: 0.4 pF on vr and 0.1 pF on vref hold the kick to ~30 mV
XCR vr vss cap_cmim w=16.3u l=16.3u
XCV vref vss cap_cmim w=8.2u l=8.2u

* comparator: pmos pair, nmos mirror load
* 10 uA tail
XMCT cs pb vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=2
* 8 um / 0.5 um each, weak inversion, bulk on cs: cs low enough for MCT at 1.4 V; little cap on co
XMCA ca vref cs cs sg13_hv_pmos w=8u l=0.5u ng=2
XMCB co vpk cs cs sg13_hv_pmos w=8u l=0.5u ng=2
* power-down: cs grounded, the pair at Vgs 0 to its grounded gates, ca and co
XDCS cs enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* 2 um / 1 um loads
XMLA ca ca vss vss sg13_hv_nmos w=2u l=1u ng=1
XMLB co ca vss vss sg13_hv_nmos w=2u l=1u ng=1
* co low with bias_en low: no path from vdd through the pair
XDCO co enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* second stage: 5 uA into 1 um / 0.45 um, small gate on co, trips at ~0.8 V; x0 high when vpk > vref
XM2P x0 pb vdd vdd sg13_hv_pmos w=4u l=1u ng=1
XM2N x0 co vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XDX0 x0 enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* wake blanking: rd rises ~10 ns after the bias is up, while the comparator settles
* ~2.4 uA into 50 fF; no current once rdy reaches vdd
XPR rdy pb vdd vdd sg13_hv_pmos w=4u l=1u ng=1
XCRD rdy vss cap_cmim w=5.8u l=5.8u
XRR rdy enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XR1N rb rdy vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XR1P rb rdy vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XR2N rd rb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XR2P rd rb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1

* output: carrier = x0 and bias_en and rd, x0 buffered twice
XB1N x1 x0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XB1P x1 x0 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XB2N x2 x1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XB2P x2 x1 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XNDA x3 x2 nd vss sg13_hv_nmos w=2u l=0.45u ng=1
XNDB nd bias_en ne vss sg13_hv_nmos w=2u l=0.45u ng=1
XNDE ne rd vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XNDC x3 x2 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XNDD x3 bias_en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XNDF x3 rd vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
* ~60 fF of core NAND gates and one logic input: edges of ~1 ns
XOUN carrier x3 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XOUP carrier x3 vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1

.ends carrier_det

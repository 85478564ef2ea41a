* baluns.spice: the lumped bench fixtures of purl-lock, never drawn (architecture, Blocks and ports).
* Both are coupled-inductor transformers. Every coupling coefficient is 0.8 (the plan's bound: k at most
* 0.8), and every inductor and capacitor carries the series resistance that gives Q = 10 at 2.44 GHz
* (R = 2 pi f0 L / 10 for an inductor, R = 1 / (2 pi f0 C 10) for a capacitor): the stricter reading of
* "a lumped balun of Q 10". The values were chosen by nodal analysis of these very networks at 2.44 GHz,
* with the core's large-signal capacitance and input admittance taken from the rf bench at tt.

* balun_out: the output tank and balun. Ports: outp outn (drains), ct (centre tap, to vdd), rf (to the
* 50 ohm load). Primary: two halves of 2.0 nH, outp-ct and ct-outn, coupled to each other and to the
* secondary (2.65 nH, rf to ground); 0.45 pF across the secondary. With the core's ~1.05 pF a side of
* device capacitance it presents ~175 ohm differential at 2.44 GHz at a loaded Q of ~1.2, and passes
* the drain power to the load with ~1.0 dB of loss (rf prints balun_loss_db).
.subckt balun_out outp outn ct rf
.param f0=2.44e9 q=10 kk=0.8 lh=1.925n ls=2.575n cs=0.40p
L1 outp a1 {lh}
R1 a1 ct {6.283185307*f0*lh/q}
L2 ct a2 {lh}
R2 a2 outn {6.283185307*f0*lh/q}
L3 rf a3 {ls}
R3 a3 0 {6.283185307*f0*ls/q}
K12 L1 L2 {kk}
K13 L1 L3 {kk}
K23 L2 L3 {kk}
CS rf b1 {cs}
RCS b1 0 {1/(6.283185307*f0*cs*q)}
.ends balun_out

* balun_in: the input balun. Ports: rf (from the 50 ohm source), inp inn (the injection gates), ct (centre
* tap, to vbinj: the gates' bias). Primary 4.7 nH (rf to ground); secondary two halves of 38.5 nH,
* inp-ct and ct-inn. It matches 50 ohm to the gates' ~3 kohm termination and ~0.1 pF a side (S11 below
* -25 dB across the band in the nodal design) and gives ~0.65 V peak on each gate from -3 dBm.
.subckt balun_in rf inp inn ct
.param f0=2.44e9 q=10 kk=0.8 lp=4.7n lh=38.5n
L1 rf a1 {lp}
R1 a1 0 {6.283185307*f0*lp/q}
L2 inp a2 {lh}
R2 a2 ct {6.283185307*f0*lh/q}
L3 ct a3 {lh}
R3 a3 inn {6.283185307*f0*lh/q}
K12 L1 L2 {kk}
K13 L1 L3 {kk}
K23 L2 L3 {kk}
.ends balun_in

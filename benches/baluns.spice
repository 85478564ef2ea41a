* fixture L and C scale, 1 nominal (make fixture)
.param fx=1

.subckt balun_out outp outn ct rf
* k 0.8; every L and C at Q 10 (2.44 GHz)
.param f0=2.44e9 q=10 kk=0.8 lh=0.799n ls=1.422n cs=1.15p cf=0.608p
L1 outp a1 {lh*fx}
R1 a1 ct {6.283185307*f0*lh*fx/q}
L2 ct a2 {lh*fx}
R2 a2 outn {6.283185307*f0*lh*fx/q}
L3 rf a3 {ls*fx}
R3 a3 0 {6.283185307*f0*ls*fx/q}
K12 L1 L2 {kk}
K13 L1 L3 {kk}
K23 L2 L3 {kk}
* fixed tank capacitance: secondary and across the drains
CS rf b1 {cs*fx}
RCS b1 0 {1/(6.283185307*f0*cs*fx*q)}
CF outp b2 {cf*fx}
RCF b2 outn {1/(6.283185307*f0*cf*fx*q)}
.ends balun_out

.subckt balun_in rf inp inn ct
* k 0.8; every L at Q 10 (2.44 GHz); 50 ohm to the gates, S11 best at the band edges
.param f0=2.44e9 q=10 kk=0.8 lp=4.7n lh=23n
L1 rf a1 {lp*fx}
R1 a1 0 {6.283185307*f0*lp*fx/q}
L2 inp a2 {lh*fx}
R2 a2 ct {6.283185307*f0*lh*fx/q}
L3 ct a3 {lh*fx}
R3 a3 inn {6.283185307*f0*lh*fx/q}
K12 L1 L2 {kk}
K13 L1 L3 {kk}
K23 L2 L3 {kk}
.ends balun_in

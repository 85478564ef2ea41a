# Design failures

One note for each design failure met, with its cause and its fix. The newest is last.

## The whole circuit at typical

1. **Free-running frequency 2.18 GHz on the first output balun.** The first balun was sized for an
   estimate of 0.6 to 0.75 pF a side of device capacitance. The pairs' large-signal capacitance is about
   1.05 pF a side, because the cross-coupled pair's gate capacitance in triode and its drain junctions
   dominate. Fix: the device capacitance was taken from the scratch freerun run (the capacitance that
   makes the balun's admittance resonate at the simulated frequency). balun_out was re-sized by nodal
   analysis for that load, with no extra capacitor across the drains: the tank is tuned by the devices,
   at a loaded Q of about 1.2.
2. **S11 of -5 to -7 dB at typical with the first input balun.** balun_in was sized for an assumed gate
   load of 0.15 pF a side and no termination. The simulated input impedance was 26 + j28 ohm. Fix: a
   ~3 kohm rppd termination across the gates in the core. The gates' admittance (0.1 pF and 0.17 mS a side,
   neutralisation included) was fitted to the simulated reflection, and balun_in was re-sized for it.
   S11 is now about -22 to -24 dB at typical across the band.
3. **Free-running frequency 2.38 GHz after the wire loads were added.** The top level's estimated wire
   loads (30 fF on each drain) and the bias block's loading moved the tank. Fix: balun_out's primary
   went from 2.0 to 1.925 nH a half, with its secondary and capacitor re-sized for the same ~175 ohm load.
   The free-running frequency is now about 2.45 GHz at typical.
4. **The wake run aborted when the bias was switched by an ideal step.** A scratch stand-in for pa_bias,
   used while the block was designed, stepped vgt from 0 to 1.3 V in one time step. The transient stopped
   at the bias_en edge. Cause: a discontinuous source at a node loaded by 1000 um of gate. Fix: none
   needed in the product, whose bias charges through its own RC. The note stays as a warning for scratch
   benches.
5. **Tail current 18.5 mA at ss_hot with a 1000 um tail.** With M5 and S5 at 1000 um each, at 1.4 V and
   85 C the pair could not carry 21 mA even with vgt at the rail (20.2 mA with vt held at 0.25 V). Fix:
   M5 and S5 went to 1400 um (140 fingers), with the reference current cut from 260 to 190 uA a
   finger. In run 2 the locked circuit still draws only 20.7 mA from the supply at ss_hot, against 27.0
   at tt: the tail is still short there. A likely part of the cause is that the core's tail node sits
   lower than the 0.25 V that the reference copies (0.20 V in the bias block's own runs). Open
   (signoff/pending: pout); the fix is a tail that is a current source at every corner (design review
   R12; doc/design.md, Tail and headroom).
6. **Free-running frequency from 2.30 to 2.67 GHz over the corners (run 2).** The tank is almost all
   device capacitance, and that capacitance grows with the swing as the pair runs deeper into triode. The
   frequency follows the swing at about -0.5 GHz per volt of differential swing, and the swing follows
   the tail current: 1.66 V at ss_hot and 2.39 V at ff_cold. Not fixed yet. The fix (design review
   R9, R13, R21): device capacitance at most half of the tank, the rest a fixed capacitor in balun_out,
   and a pair that is current-limited at every corner (doc/design.md, Output network and tank).
7. **A charge boost that disturbed the mirror (pa_bias).** A switched copy of iref, taken off the pmos
   gate line and switched off at inj_en, kicked that line. vgt moved -0.9 % and vbinj more than -2 %,
   a few tens of ns after the bias step. Fix: the boost was left out. Without it, vgt and vbinj settled
   to 2 % in 96 and 116 ns at ss_cold, against the 188 ns budget. That was measured in the block's own
   runs with the earlier 1000 um tail.
8. **A 5 um reference slice ran 7.6 % denser than M5's 10 um fingers at ss_cold.** Narrow-width effects
   differ between finger widths. Fix: the reference is one whole 10 um finger of M5, with one finger of
   S5 as its dummy.
9. **vgt overshot 6 % at start-up with a 1 um-long cascode.** Its gate node charged slowly. Fix:
   L = 0.45 um.

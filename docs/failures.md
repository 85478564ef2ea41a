# Design failures

One note for each design failure met, with its cause and its fix. The newest is last.

## First issue: the whole circuit at typical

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

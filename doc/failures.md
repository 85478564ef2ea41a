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
   lower than the 0.25 V that the reference copies (0.20 V in the bias block's own runs). Fixed by the
   tracking mirror of note 13.
6. **Free-running frequency from 2.30 to 2.67 GHz over the corners (run 2).** The tank is almost all
   device capacitance, and that capacitance grows with the swing as the pair runs deeper into triode. The
   frequency follows the swing at about -0.5 GHz per volt of differential swing, and the swing follows
   the tail current: 1.66 V at ss_hot and 2.39 V at ff_cold. Fixed by notes 13 and 15: a tail held
   within a few per cent at every corner, and fixed capacitance in balun_out.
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

## Corners and mismatch

Figures in these notes are scratch runs of the rf and freerun benches through `signoff sim` at the
corner named, on the schematic, while the circuit was re-sized; the settled design's figures are in
doc/design.md and the README.

10. **An hv tail cannot stay saturated at 1.4 V.** PSP's saturation voltage of a 1400 um hv M5 at
    25 mA is 0.25 to 0.33 V over the corners, 0.20 to 0.26 V at 2800 um, and a thin-oxide 1000 um /
    0.5 um device is no better (0.21 to 0.29 V). In the locked core the tail node sat at 0.10 to 0.22 V
    at ss_hot and tt. Fix: none by sizing; the tail was made a regulated current (note 13).
11. **The cross-coupled pair is the limit at ss_hot.** With the tail regulated, a 200 um pair carried
    only 22 mA at ss_hot with the tail node at 0.085 V and vgt at the rail, and the free-running
    oscillator did not start there at all (17.6 mA, gm under the tank's need). Cause: thick-oxide
    devices at 85 C, 1.4 V need ~1.3 V of Vgs for 8 mA a side at the crossing. Fix: 260 um; 320 um
    carried more but its capacitance (4.3 fF per um a side) pulled f_free to 2.15 GHz.
12. **A thin-oxide tail with the reference finger of another width.** M5 of 120 x 10 um against a 10 um
    reference finger gave a ratio of 120, not 240: 16.3 mA at tt. Fix: M5 and the reference share one
    finger, now 3 um / 0.3 um, 240 fingers.
13. **The mirror's reference must copy the tail node, not a fixed 0.25 V.** With M5 in triode the tail
    current follows its Vds, so a reference held at a fixed Vds cannot copy it. Fix: MB's source
    follows the tail node through RF/CF, so the cascode holds MR's drain at the tail node's mean; MS
    sinks MB's current so that RF carries none. The tail then held 27.4 to 28.0 mA over four corners.
14. **The tracking reference was off by a few mV in deep triode.** At ss_cold the tail read 31.4 mA
    (+8 %): MB ran at 0.875 uA/um against MC's 0.96, and MS and MP2 differed by ~2 uA through RF's 2
    kohm. In deep triode (Vds 0.06 to 0.2 V) a few mV are several per cent. Fix: MB at MC's density
    (9.6 uA), RF 0.7 kohm; the tail then read -2.6 % to +1.9 % of tt over the corners.
15. **f_free spread 105 MHz over the corners with the devices 85 % of the tank.** The hv gate oxide
    moves +-4 % between the slow and fast corners; at 85 % of the tank that alone moves f_free ~+-1.7 %.
    Fix: loaded Q raised from ~1.4 to ~1.9 with more fixed capacitance in balun_out (1.0 pF on the
    secondary and 0.3 pF across the drains): spread 68 MHz (2.408 to 2.476 GHz), at a cost of ~0.2 dB
    of balun efficiency.
16. **The tail loop settled in ~50 ns at ss_cold.** With M5 at 1200 um / 0.5 um its 4 pF gate slowed
    the reference's loop, and the locked phase still moved 24 deg in the rf bench's window at ss_cold
    (even at 2.44 GHz). Fix: M5 at 720 um / 0.3 um (same W/L, ~40 % of the gate) and CG 1.0 to 0.5
    pF: the phase moved 1.8 deg.
17. **A locked output read as one slipped cycle (drift_deg 360 at ff_hot, 2.44 GHz).** rfpost counted
    output crossings in the input's window; locked near 90 deg, the output's crossings sat on the
    window's edges and the two counts differed by one. Fix: the output's window follows the first
    pair's lag; two known-answer tests (crossings on the window's edges, either side) fail on the old
    code and pass on the new.
18. **A wider, lower-biased injection pair (class C) lost lock.** M3/M4 at 140 um with the replica at
    half its density drew 2.4 mA instead of 4.0, f_free fell 25 MHz with their capacitance, S11 rose to
    -6.8 dB, and ff_hot slipped at 2.4835 GHz. Reverted to 100 um; the replica was raised to 225 uA for
    ~4 mA of injection.
19. **PAE at ff_hot stays under 20 %.** At 1.6 V and 85 C the current-limited core delivers ~10 dBm
    from ~51 mW: 18.5 %. Three attempts, each recorded:
    - a. drain load 103 ohm and a 29 mA tail: 19.1 % (Pdc at tt 49.1 mW, at its limit);
    - b. a reference that rises with temperature (a resistor from the iref node, stealing ~15 uA of
      Vgs/R): tail +4.8 % from ff_cold to ff_hot, 19.3 %, and Pdc at tt 49.1 mW;
    - c. drain load 117 ohm with the tail cut 6 % and the injection replica cut to 175 uA: 19.3 %,
      but f_free's spread grew to 76 MHz and Pout at ss_hot fell to 9.87 dBm;
    - d. on the extracted core (19.80 % as built), the tail raised 2.2 % (MP1 470 um): 19.96 %, with
      Pdc at tt 49.26 mW; not kept, for a 0.16-point gain against 0.74 mW of the 50 mW limit.
    Cause: PAE of a current-limited pair falls as 1/vdd, and at 85 C the swing per mA of tail is ~6 %
    lower than at 27 C; the DC-power limit at tt caps the current, and the spread of f_free caps the
    drain load. Unmet, listed in signoff/pending with its best figure.
20. **The benches' probes found no M5 in the extracted core.** The merged netlist named its devices
    XF0, XF1 ...; the rf deck's probe @n.xpl.xcore.xm5... voided every rf run of a whole run. Fix:
    merge_fingers names each merged device after the schematic's instance with the same model, gate,
    bulk and other two nets, and fails if one has no match; a known-answer test covers it.
21. **One extracted device a finger made CI too slow, and moves f_free.** Magic's netlist of the core
    holds ~650 devices; benches ran 10 to 13 times slower. Fix: the merged netlist (doc/design.md,
    Layout). The two forms differ in the kit's model by ~200 MHz of f_free at tt (2.657 against 2.430
    GHz on the earlier layout; the extracted netlists carry pre_layout=0, which drops the kit's own
    estimate of overlap and fringe capacitance, in both). The cause of the difference is not
    established; it stays open in signoff/pending.
22. **Far from lock, rfpost found no output crossing beside the first input crossing.** With the
    output at ~2.44 GHz and the input at 2.70 GHz (make lockrange), note 17's search of half an input
    period around the first input crossing could miss the slower output, and the run could not be
    judged. Fix: the lag is taken from the output crossing nearest the first input crossing within two
    input periods; a known-answer test (output at 0.9 fin reads ~3600 deg) covers it.
23. **The bias time constant read 3 to 10 % short on a known answer.** The first bias-step deck gave
    the bias 300 ns before inj_en, and the fit took the settled value there; a node with tau 45 to
    60 ns was still 0.3 to 0.7 % short of it, so the 2 % band measured from that value closed early
    (model_fit_known_answer, model_fit_other_answer). Fix: 600 ns of bias before inj_en, and the fit
    refuses a node still moving 100 ns before inj_en.
24. **The model fit refused ss_cold.** pdown read -0.012 uA at -40 C, and the fit's order check asked
    for a positive power-down current. Cause: pdown's transient average resolves about +-0.03 uA
    below 85 C (ff_cold +0.021 uA); the leakage there is far smaller. Fix: the fit takes a reading
    above -0.1 uA as it stands (known-answer test with -0.012 uA; a refusal test at -0.5 uA).
25. **The tail-ratio slip leaves model_agrees met.** With MP1 at 36 fingers for 46 the tail falls to
    21.6 mA and Pout to 8.96 dBm at tt, but the model, fitted from block runs of the same faulty
    netlist, follows it within 0.041 dB. Fix: the project row model_pout on the model's own Pout
    (>= 10 dBm at every corner) catches the slip at 8.92 dBm; model_agrees judges only the model's
    agreement.
26. **The sequencer's power-down current at transistor level is 4.15 uA at tt and 5.40 uA at ff_hot
    (85 C; limit 5 uA, budget 1 and 3 uA).** First estimated at ~0.7 uA of leakage and clock-pin
    current. Cause: with the 32 MHz clock running, the four synchroniser flops and the clock gate's
    latch switch ~65 fF of internal clock nodes each count and ~21 fF at their clock pins, about 4.1 uA
    at 1.5 V; leakage is 0.09 uA at tt and 0.58 uA at ff. Fix: the synchronisers moved behind the
    clock gate, whose enable now holds en itself (rtl/burst_seq.sv; doc/design.md, Clock gating): with
    en low and the sequencer idle only the clock gate sees the clock. pdown at 85 C then read 0.824 uA
    at tt and 1.453 uA at ff_hot (clock pin 0.27 and 0.31 uA).
27. **The flow's first run inserted 25 hold buffers into an 11-flop block.** The SDC's 0.25 ns clock
    uncertainty applied to hold as well as setup, and with HOLD_SLACK_MARGIN 0.1 ns every short path
    at the fast corner was repaired. Fix: 0.25 ns for setup and 0.05 ns for hold; 5 buffers remain, on
    the synchronisers' paths into the state flops behind the clock gate, and hold slack is 0.103 ns.
28. **The reset test read 640 unknown outputs on a sequencer that resets cleanly.** Icarus's
    $isunknown on one bit of an unpacked array's element returned true for 0. Fix: the test compares
    each bit with 0 and 1 (!==); two hand-made mutants (the RTL's ready left out of the reset, one
    netlist flop's RESET_B tied high) read 80 and the clean design 0.
29. **The lock half-range stays under twice the band-edge offset at ss_hot, ss_cold and ff_hot.**
    On the extracted core (doc/records.md, Extracted core) the shorter half-range is 85.3 to 89.3 MHz
    at ss_hot (89.4 needed), 103.2 MHz at ss_cold (153.5) and 93.4 MHz at ff_hot (153.9); both band
    edges lock at every corner. The locked interval is 180 to 260 MHz wide at 20 MHz resolution, the
    same as on the schematic at three corners and 20 to 40 MHz narrower at tt and ff_cold; at ss_hot
    f_free moved 10 MHz down with the re-centring, so the upper side shrank. Cause: the injection
    ratio and the tank's loaded Q set a lock range of ~100 MHz a side, while f_free spreads 70 MHz
    over the corners, so the corners far from the centre need ~150 MHz a side. Fix: none yet; it
    stays pending (lock_half_range).
30. **ff MOS at 1.4 V and 85 C still misses fosc and Pout on the extracted core.** f_free 2.3881 GHz
    (11.9 MHz under the band) and Pout 9.949 dBm at 2.44 GHz (make crossings). Cause: that point
    puts ff's low f_free together with 1.4 V, which moves f_free down further and lowers the swing
    (doc/design.md, Frequency plan); none of the five corners combines them. Fix: none yet; it stays
    pending (crossing_ff_1p4v_85c).
31. **CI took 75 minutes and timed out a wake run (run 8).** With the sequencer at transistor level
    each pdown run takes about 10 minutes, as the 2.44 GHz carrier sets the transient's step; the model
    bench ran it beside its other block runs, and the tail-ratio fault reruns the model bench at five
    corners. On the loaded machine wake_rereq (about 5 minutes alone) passed its 10-minute time-out.
    Fix: the model bench runs its block runs one at a time, one thread as signoff schedules it, and
    takes the power-down current from a pdown run with the carrier off (2.5 minutes; 1.513 against
    1.453 uA at ff_hot, 85 C); wake, wake_rereq, pdown and model have time-outs of 20, 20, 30 and 40
    minutes. The locked pdown row keeps its carrier.
32. **Run 9 signed off a netlist that the layout does not make.** The schematic and the merged
    extraction wrote M1 and M2 as one instance of 26 fingers; the kit's PSP models charge the gate
    resistance (rgo, rshg) and the bulk and well resistances once per instance, NF x RGO for NF
    fingers, so each device of the pair carried 36.4 ohm of gate resistance that the 13 drawn cells of
    2 fingers do not have (their contacts and poly give about 2.5 to 4 ohm). f_free at tt read 2.4434
    GHz merged, 2.6195 GHz on Magic's own one-device-a-finger netlist, 2.6146 GHz with one instance a
    drawn cell (w=20u ng=2 m=13), 2.6545 GHz merged with the gate resistance removed, and 2.4455 GHz
    with 36.4 ohm put back in series with the gates; the junction capacitance was the same in every
    form (34.7 fF simulated, 34.6 fF by hand). On the per-cell netlist the rf bench at tt slipped at
    all three frequencies (drift 12960, 9360 and 4680 deg). The ~200 MHz that run 9 listed as
    extracted_per_finger with its cause unknown was this. Fix: every device written as drawn, one
    cell's w, ng and areas with m cells, in cells/pa_core.spice and in the merge, which fails where the
    extracted fingers do not add up; the tank re-centred on it (note 33); `make perfinger` compares
    the merged netlist with Magic's own at tt.
33. **Re-centred by balun_out's capacitor alone, f_free spread 75 MHz and S11 failed.** With only CF
    raised from 0.30 to 0.46 pF on the per-cell core, f_free ran 2.4049 (ff_hot_1v4) to 2.4802 GHz
    (ss_cold_1v6), 6 of 20 mismatch samples at those two corners fell outside the band (2.4037 to
    2.4912 GHz), and S11 at ff_hot_1v4, 2.4835 GHz read -6.06 dB. Causes: the devices were ~70 % of the
    tank capacitance, so their process, supply and temperature terms moved f_free almost in full; the
    tail's reference was one finger (tail sigma 2.2 %, -2.4 MHz of f_free per per cent of tail); and
    balun_in's 38.5 nH secondary halves mismatched the gates (S11 -7.7 to -8.7 dB at every corner's
    upper edge on the schematic). Fixes, each measured on the schematic at the five corners: balun_out's
    inductors 15 % down with CS and CF up (0.59 pF), spread 69.7 to 59.7 MHz at 0.3 dB of Pout; a tail
    reference of 8 fingers (mismatch at the two ends -3.3 to +5.5 MHz); balun_in's halves 23 nH (S11
    -12.5 dB or better, Pout and PAE up 0.3 to 0.4 dB and 1 to 2 points, as the gates swing more).
34. **The 8-finger reference and the stronger injection raised the supply current to 32.2 mA at tt.**
    The reference copies M5's finger at M5's own current density, so 8 fingers draw 0.9 mA, and the
    larger gate swing raised the injection pair's current. Fix: the tail from 27.6 to 25.1 mA (MP1
    4.19 x MP0, 30 x the reference): 31.3 mA and 47.0 mW at tt, Pout at 2.44 GHz 10.56 dBm or more at
    every corner (schematic). The pmos mirror's input runs at 200 uA so that its ~22 pF gate node slews
    within the bias step.
35. **The drawn core's DC paths over the metal's current limits.** The tail's vt and vss trunks were
    one 2 um Metal3 line a side (6.9 mA/um at 27.6 mA, limit 2), and each M1/M2 drain reached its
    Metal2 band through a bare 0.16 um Metal1 stripe carrying most of its 1.15 mA. Cause: the wiring was
    drawn for connectivity, with no current budget. Fix: layout/pa_core.py sizes every DC piece from
    its current and writes the table (doc/design.md, Current density): full-length Metal2 straps on
    the drains, Metal2 to Metal5 buses, TopMetal1 trunks for outp, outn, vt and vsst.
36. **The first redrawn core doubled the drains' wiring capacitance (outp 210 fF, 76 fF between the
    drains, against 106 and 21).** Full-width Metal2 straps on every source sat 0.28 um from the drain
    straps, and the outp and outn buses ran side by side above the M1/M2 row. Fix: the sources keep
    Metal1 in the fingers, with Metal2 pads only under their bus; the drain straps widen only where
    their current needs it; outp's bus is above the row and outn's below, each pair's gates on the
    other drain's bus. 129 and 128 fF, 27.7 fF between the drains.
37. **A model comparison that tested little.** With K taken from the f_free run's swing (commit
    3b5b1e1), the Pout error at tt read 0.013 dB: that run sits beside the compared point at 2.44 GHz,
    so the figure said little of the model. Fix: K from the 2.40 GHz run at its own lock phase, 40 MHz
    away; the phase at 2.4835 GHz, on the side the fit does not use, tests w_L (design review R10).
38. **f_free's supply and temperature terms are not cancelled.** On the schematic at commit a8574b7,
    freerun at tt moved +54 MHz/V with vdd (2.4149 to 2.4257 GHz over 1.4 to 1.6 V) and -0.106 MHz/C
    (2.4282 to 2.4149 GHz over -40 to 85 C): about +-12 MHz at the ends, beside about +-23 MHz of
    process with its passive corner. Cause: the devices' share of the tank carries every term. Fix:
    the tank's fixed capacitance (note 33) makes them smaller; the corners then spread 62.3 MHz, 70.4
    MHz with mismatch. Worked by hand, not simulated: a tail that tracks vdd through a resistor moves
    against the cancellation through its Vgs term, and a varactor on a PTAT control adds devices to the
    drawn core; both stay open, and make grid records every crossing.

## The carrier detector

39. **With no carrier, a late one or a lost one the core free-ran into the load.** The tail ran on
    tail_en and inj_en alone: with no carrier (tt) the core free-ran at about +9.9 dBm and ready rose at
    406 ns; with the carrier dropped mid-burst the output moved to f_free and stayed, ready high
    (design review R29). The project had relied on an interface condition. Fix: carrier_det, a third
    input of the tail's NAND, and the sequencer's wait, hold and step back on it.
40. **The bias block was half on with iref on and en low.** MN1 sank 200 uA from pg against the pull-up
    XPU, the pmos mirror conducted, and the supply drew 0.63 mA at tt (design review R40). Fix: switches
    SN1 and SS in MN1's and MS's sources on en, with an always-on SN0 under MN0 to keep the mirror
    matched; the wake bench gates iref on with en at the request edge, from the power-down state.
41. **The detector's output chattered three times on its threshold.** The hysteresis switch's ~13 fC
    gate kick pushed the reference back over the hold capacitor's voltage on the tt ramp. Fix: 0.4 pF
    on vr and 0.1 pF on vref.
42. **A pull-up on the comparator's output drew 36 uA with bias_en low.** The path ran from vdd back
    through the pmos pair into the mirror's diode. Fix: that node pulled low instead, and a wake
    blanking signal in the output gate.
43. **A 2.8 um mirror copy gave 6.4 uA for 7.** A narrow-width effect, 13 mV of offset. Fix: every
    copy built from whole units with m.
44. **One mismatch sample at ss_cold_1v6 never released above -12 dBm.** The threshold's sigma was
    about 0.6 dB with 2 to 4 um2 mirrors and 1 um / 0.45 um followers. Fix: the threshold current's
    copy in 20 um2 nmos and 16 um2 pmos units, 1 um / 1 um followers and four replica devices: sigma
    0.24 to 0.32 dB.
45. **The larger bias units delayed the detector to 192 ns after bias_en.** About 170 um2 of gate sat
    on ibd; at ss_hot, 2.40 GHz ready came 62 ns late (468.6 ns) and settle read 402 ns. Fix: only the
    threshold current's copy kept large, and a shorter blanking: 139 ns, settle 340 ns, ready 406 ns.
46. **The carrier bench's operating point stalled at ss_cold_1v6 with mismatch.** Its feedthrough
    copy's cross-coupled pair sat latched with the tail on at t = 0. Fix: that copy's tail_en rises at
    1 ns.
47. **The balun's loss counted the primary inductors only.** balun_loss_db read 1.30 dB at tt where
    CF's Q-10 resistor takes another 8.6 % of the drain power (design review R32). Fix: the power into
    the whole balun_out at outp and outn (CF's current is the capacitor's own vector); 1.69 dB at tt on
    the schematic core, over the 1.5 dB budget. Pout and PAE always included it.
48. **A locked run read 360 deg of drift.** The tail-ratio fault's rf run at f_free, ss_hot: the input's
    crossings fell 4e-6 of a period inside the window's ends, and the output's phase, moving 0.04 deg,
    carried the crossing paired with the last one past the shifted window's end, one count short. The
    model's fit refused the run, so the planted fault read as an error, not a miss. Fix: the output's
    crossings counted over the input's first to last crossing, half a period either side.
49. **A short carrier gap stopped the tail but not ready.** A 26 ns gap after ready (tt, request held)
    held the detector low ~10 ns: the tail stopped at once through its NAND3, the drains collapsed and
    came back within 1 dB ~25 ns later, while the sequencer, seeing the carrier through two flops on the
    clock, kept ready high at two of three phases and at the third dropped it 60 ns after the tail
    (design review R41). Fix: the carrier's synchroniser cleared asynchronously by the detector's fall
    and set again only through its flops; the ready pin a flop cleared with it, low within a
    clear-to-Q of the fall; the step back on the internal rdy as before, ready again only N_INJ +
    N_TAIL counts after the return is seen. The seq bench's 72 gap cases a run check it.
50. **Gear integration read f_free 7.8 MHz low.** At reltol 1e-4, gear's numerical damping slowed the
    oscillator: 2.4422 GHz at tt against 2.4500 with the trapezoidal rule at 1e-5, and every figure of
    the lock's frequency plan carried it. Fix: the trapezoidal rule at reltol 3e-4 (2.4484 GHz, half the
    steps; doc/records.md, Time step), and balun_out's CF from 0.60 to 0.608 pF to re-centre f_free.
51. **The detector released with the lock already beating.** The carrier fading at 0.015 dB/ns at
    2.4835 GHz, ff_hot_1v4 (f_free 2.41 GHz): release -7.70 dBm, the tail-on copy's first beat -7.57
    dBm, -0.13 dB of margin (ss_cold_1v6 at 2.40 GHz: 1.14 dB). The threshold and the lock's reach
    had never been set against each other. A smaller hysteresis (RT2 6.8 to 4.3 kohm, the turn-on
    kept) raised the release only 0.17 dB there (margin 0.04 dB; tail-off hysteresis 2.30 to 1.85
    dB): locked at that edge the core's own feedthrough adds about 0.4 dB to the gates' swing, and at
    2.40 GHz, ss_cold_1v6, it takes 0.6 dB off, which a hysteresis under that would turn into a
    refire once the tail stops. Fix: the lock's reach, not the threshold: the injection replica MJ
    at one finger of M3 for two, so M3 and M4 idle at 2.25 mA for 1.125 mA; the first beat moved to
    -9.88 dBm and the release to -8.63 dBm, 1.25 dB (fade bench, doc/design.md).
52. **Over mismatch the release still met the beat.** 10 samples at 2.4835 GHz, ff_hot_1v4, after
    note 51's fix: margin 0.32 to 1.78 dB, 7 under 1 dB. The threshold's mismatch moves the release
    (sigma 0.30 dB) and f_free's moves the beat (sigma 0.33 dB), independently; 1.25 dB nominal holds
    about one sigma. More reach from the injection pair is not there: Pdc at tt is 49.19 mW against
    50. Open (signoff/pending): a threshold of half the sigma, or a release that follows the lock.
53. **The disabled circuit's operating point came from ngspice's transient fallback.** With en low,
    pa_bias's s1, ss, sj, sr and x and the detector's vpk, vr (with vt1, vref) and cs each sat between
    two off devices, set by leakage alone. At tt and ss_cold_1v6 the wake benches' operating point
    failed gmin and source stepping and came from the transient op, which is not the DC state: vt at
    1.004 V for 1.095 V at tt, so M5's Vgd in the wake run read 1.037 V for 1.128 V. Fix: small
    switches on the enable lines, each to the rail at which no device beside it conducts with the
    reference off or left on (pa_bias; Carrier detector, power-down nodes). A first cut grounded vpk
    with the followers' drains on vdd: a -3 dBm carrier in power-down then ran through them into the
    switch, ipd_analog_ua 0.008 to 0.080 uA at tt, 85 C; left to leakage, vpk brought the fallback back
    at ss_cold_1v6. Fix: a header on the rectifier's drains, off in power-down, and vdr grounded.
54. **Half the threshold's sigma did not fit the gates' load or the wake.** The third attempt on note
    52. A gate offset on one device at a time (doc/records.md) put the release's sigma at about 0.37
    dB in the detector, spread over every stage (the comparator's loads 0.20, the followers 0.16, the
    threshold current's mirrors 0.17, the pair 0.13, the sinks 0.14, the replica 0.11), and about 0.17
    dB more in pa_bias's weak-inversion copy XMPD. Halving it takes about four times the area on each:
    followers of 2 um / 2 um load the injection gates (0.19 dB less swing for the same carrier, the
    lock's first beat 0.30 dB earlier, the turn-on's margin 1.82 dB at the band edge), the mirrors sit
    on ibd and pb, whose charge sets the detector's wake (note 45), and a larger pair slowed the
    release by 5 ns. What fitted: XIS and XIR in XMD0's units, 4 um / 2 um loads, XMPD as two stacks of
    two, the threshold 6 % higher (0.33 dB of sigma, estimated): margin 1.51 to 1.74 dB nominal, but
    0.44 to 2 dB over 10 samples, one under 1 dB, whose beat alone sits 0.84 dB above nominal; the
    turn-on's margin 2.13 dB at the band edge and 1.87 dB over mismatch (det_on_margin_mismatch
    missed). Not kept: the circuit stays as note 51 left it. The release sits one fade hysteresis
    (3.2 dB, which the refire needs) under the turn-on, which must keep 2 dB over its own 0.34 dB of
    sigma; that leaves about today's 1.5 dB nominal, against the ~1.9 dB that the beat's spread asks.
    What remains is a release that follows the lock.
55. **The detector's turn-on over mismatch fell under its 2 dB at ff_hot_1v4.** Run 16, after the
    power-down switches (note 53) added devices and so drew every mismatch sample anew: sample 6 turned
    on at -4.66 dBm, 1.66 dB under -3 dBm (nominal 2.61 dB; the other nine 2.07 to 3.20 dB). Run 15's
    draws had read 2.52 dB at least: the row held on its draws, not by a margin. The turn-on's sigma
    there is about 0.34 dB (note 54), so 2.6 dB nominal is 1.8 sigma from the limit, and the threshold
    cannot come down without the release, which fade_margin_mismatch_high already finds too low. Open
    (signoff/pending), with that row.
56. **A reset left ready unknown in RTL simulation with the carrier already low.** ready, car_s1 and
    car_s2 clear on a falling edge of car_n = rst_n AND carrier. With the carrier a variable
    initialised to 0 (no edge at or after time zero) and rst_n high at time zero, then pulsed, rst_n's
    fall made no edge on car_n, and the continuous assignment's first value had landed before the
    flops waited on it: ready stayed x through the reset and after it with en low, while the netlist,
    whose flop clears on its reset's level, read 0. The reset test drove the carrier as a net from a
    constant, whose x-to-0 at time zero the flops happened to see. Attempt: one flop on the falling
    edges of both rst_n and carrier; read_slang stops ("multiple asynchronous loads unsupported").
    Fix: car_n from always_comb, which runs once at time zero after every always_ff has started, so
    its first value is an edge the flops see; the hardware is the same AND into the same three
    clears. The reset test's 80 cases with the carrier a variable at 0 read 80 unknown outputs before
    the fix and 0 after. ABC mapped the new netlist otherwise (66 cells for 69); Yosys's equivalence
    passes proved the two equal on every named net.
57. **Part of the M3/M4 row lay over 20 um from a substrate tie (LU.b).** The row sat between the
    tie under the M1/M2 row and the one under the S3/S4 row, 42.4 um apart with the rppd, the gate
    lines and the outp and outn buses above it: the row's middle band, 2.4 um tall, was 20 to 22.4 um
    from both.
    The kit's deck passed it, since each device's N+ polygon reached a grown tie at one end. Fix: a
    ptap1 column, 1 by 10 um, each side of the row, 1 um outside its ThickGateOx, tied by Metal2 to
    the vss trunks; the row's middle is now 15 um from a tie, the farthest part of the core 15.4 um.
    layout/latchup.py checks each part in `make layout`. Extracted: the same devices; no wiring
    capacitor moved by over 0.15 fF.

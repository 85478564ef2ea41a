=============
Design review
=============

The review table of purl-lock. For each finding of the design reviews it gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it with what that run
printed. The design itself is described in doc/design.md; design failures met while building it are
in doc/failures.md.

Severity
========

- **high**: a binding row fails, or a check would pass a circuit that fails it.
- **medium**: a margin, the model or a check's coverage falls short; no binding row fails by it.
- **low**: an estimate or the documents.

Runs cited
==========

- **run 2**: ``signoff run signoff/purl_lock.toml``, 2026-12-21, commit 02259b4. SIGNOFF OPEN: 18 of
  29 spec items passed, in 1166 s. The core and the bias block were schematics. Everything that
  failed is in signoff/pending.
- **lockrange**: ``make lockrange`` at tt, 2026-12-21, commit ae7f7a5.
- **seq-smoke**: ``make seq-smoke`` (tests/cases/seq_cosim_smoke.sp), burst_seq alone in d_cosim.
- **run 5**: ``signoff run signoff/purl_lock.toml``, 2026-12-22, commit abd5df0, on the extracted core
  (pa_core drawn and extracted, one instance a device with its wiring; pa_bias a schematic). Its
  verdict and figures are in the README's table of results. ``signoff run signoff/pa_core.toml`` at
  the same commit: SIGNOFF PASS.
- **run 7**: ``bash .ci/run`` on a clean clone of commit 396ffc1 with an empty HOME: exit 0 in 28 min
  20 s; SIGNOFF PASS for pa_core, SIGNOFF OPEN for purl_lock (24 of 31 spec items; what fails is on
  signoff/pending).
- **run 8**: ``bash .ci/run`` on a clean clone of commit 9e29aeb with an empty HOME: exit 2 after
  4491 s. pa_core SIGNOFF PASS; purl_lock SIGNOFF FAIL: 29 of 33 spec items passed, pae at ff_hot on
  signoff/pending, and the three rows of wake_rereq not measured, its run past its 10-minute time-out
  on a machine loaded by the model benches (doc/failures.md, note 31); all three planted faults
  caught.
- **run 9**: ``bash .ci/run`` on a clean clone of commit f1c1c23 with an empty HOME: exit 0 after
  3539 s; pa_core SIGNOFF PASS; purl_lock SIGNOFF OPEN, 32 of 33 spec items passed (pae at ff_hot on
  signoff/pending), all three planted faults caught; 111 measurement tests passed. Its figures are the
  README's and the datasheet's.
- **records**: ``make lockrange CORNER=C`` at the five corners, ``make crossings`` and ``make fsens``,
  commit d38e1b7, schematic; and again on the extracted core at commit b5f4061 (doc/records.md).
- **pdown sims**: ``signoff sim signoff/purl_lock.toml pdown --corner C --at temp=85`` at tt and
  ff_hot, the sequencer at transistor level, at commit ecf070c (synchronisers on the free clock) and
  commit 10160dd (synchronisers behind the clock gate).
- **model bench**: ``make model-params J=3`` (``signoff sim ... model`` at the five corners), commit
  154181a.
- **seq bench**: ``make seq-bench`` (the ``seq`` bench), the self-checking bench around the model on
  the parameters of the model bench above.

First review: the budgets (R1 to R11)
=====================================

Held on the budgets before any circuit existed, by three readers: ordinary operation, limits and
mode changes, budgets.

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 20 20 20 10

   * - finding
     - failing case
     - severity
     - fix, or why none
     - test or run
     - what it printed
     - status
   * - R1
     - Output tank at a loaded Q of ~4 on Q-10 parts passes only 20 to 60 % of the drain power: 2 to
       7 dB of balun loss, Pout near +5 to +9 dBm and PAE near 8 to 14 % at ss_hot.
     - high
     - Loaded Q 1.0 to 1.5; balun loss budget 1.5 dB; every L and C of the fixture at Q 10, k = 0.8
       (benches/baluns.spice).
     - rf prints balun_loss_db beside pout_dbm and pae_pct at every corner.
     - run 2: balun_loss_db 1.30 (ss_cold) to 1.38 dB (ff_cold), 1.32 dB at tt. Loaded Q ~1.2 by
       nodal design. run 5 (extracted core): 1.30 to 1.33 dB at 2.44 GHz, loaded Q ~1.9.
     - closed at every corner
   * - R2
     - Wake-up charge: a tail switched at M5's gate shares vgt with 3 to 10 pF of gate; vbinj
       restarts from 0 V at inj_en. Ready comes before the output settles.
     - high
     - Enables act at the sources: S5 in series with M5, S3/S4 with M3/M4. vgt and vbinj charge
       once, in N_BIAS, and are grounded only in power-down.
     - wake at 2.40, 2.44 and 2.4835 GHz at every corner: settle_ns, ready_ns, ready_margin_ns,
       vgt_droop_pct.
     - run 2: settle 342 to 348 ns at tt, ss_cold, ff_cold and ff_hot; ready 406.1 ns; margin 58 to
       64 ns. ss_hot never locks (R3). vgt_droop_pct 33 to 39 %: M5 draws its channel charge from vgt
       through the 2 kohm filter when S5 closes; it recovers in ~30 ns, inside the tail step.
       run 5: settle 330.9 to 355.4 ns at every corner and fin; ready 406.1 ns; margin 50.7 ns or
       more; vgt droop 25 to 39 %, recovered inside the tail step.
     - closed at every corner; the droop is larger than budgeted, with no row missed by it
   * - R3
     - Lock budget: f_free anywhere in 2.41 to 2.47 GHz with a +-70 MHz half-range leaves a band
       edge unlocked. The wake bench ran at one frequency, where lock is immediate.
     - high
     - Lock half-range at least twice the larger band-edge offset (>= 150 MHz worst), from the low
       loaded Q of R1; wake and lock rows at both edges and the centre.
     - rf lock row at both edges on every corner; freerun fosc at every corner and over 10 mismatch
       samples; wake at three frequencies.
     - run 2: locked at both edges at tt, ss_cold, ff_cold and ff_hot (drift under 0.3 deg). ss_hot
       slips (14400 deg at 2.40 GHz) with f_free 2.666 GHz. fosc 2.305 (ff_cold) to 2.666 GHz
       (ss_hot), 2.456 GHz at tt; mismatch at tt 2.452 to 2.467 GHz. run 5: drift at most 7.7 deg
       at both edges at every corner; fosc 2.4066 to 2.4768 GHz; mismatch 2.4408 to 2.4547 GHz;
       wake met at three fin at every corner. records: half-range under twice the offset at three
       corners (R15).
     - closed for the rows; the half-range budget is open (pending: lock_half_range)
   * - R4
     - The lock figure as the difference of two wrapped phases reads 0 for any whole number of
       slipped cycles: about one unlocked case in five passes 36 deg.
     - high
     - benches/rfpost.py pairs the n-th rising crossings of output and input from the window
       start; unequal counts read 360 per missing crossing, else the largest excursion of the
       unwrapped phase.
     - Planted case tests/cases/rf_unlocked.sp: rf at 1.90 GHz, row unlocked_case (drift_deg >=
       360). ``make lockrange`` at tt for the half-range.
     - run 2: unlocked_case 38160 deg (106 slipped cycles in 380 input periods); locked runs 0.0001 to
       0.26 deg. lockrange: locked at 2.35, 2.55 and 2.60 GHz; slips at 2.30 GHz (2520 deg) and 2.65
       GHz (7200 deg). 1.90 GHz is more than twice the half-range below f_free.
     - closed
   * - R5
     - The sequencer only counts: with the carrier absent, late or dropped, the tail runs without
       injection and the pair drives ~+10 dBm unlocked; flops with no reset can start with tail_en
       high.
     - high
     - Interface condition stated (doc/design.md). In the core, tail on = tail_en AND inj_en (NAND2
       and inverter). Every output flop of burst_seq resets low. The step back drops one enable a
       count: ready, tail, injection, bias.
     - wake prints tail_without_inj_ns over the whole run, step back included. seq-smoke: drop,
       re-request and end of burst. The self-checking sequencer bench (every mode change).
     - run 2: tail_without_inj_ns = 0 at every corner and frequency. seq-smoke: seq_tail_wo_inj_v =
       0; step back at 2.70, 3.70, 4.70 counts after the drop (ready, tail, injection).
       seq bench: failures 0 in six runs (RTL at the five corners' model parameters, netlist at
       tt), 12176 checks each, order and count rule at every edge. By hand: ready one count early,
       the planted fault, reads 256 failures with the model at tt; with a stand-in for the model,
       on the RTL before the clock-gate change, tail_en decoded one step low read 14273 and a
       step-back preset one count short 38.
     - closed
   * - R6
     - Device stress: drains reach ~3.2 V at 1.6 V; M3/M4 see 3.1 to 3.4 V of Vgd, over the kit's
       3.0 V SOA bound. Only the drain had been checked, in steady state.
     - high
     - Budget 3.0 V on Vds, Vgd and Vgs of every device at ff_cold and ff_hot, transients included.
     - rf, freerun and wake print vds_peak_v and vgd_peak_v over the whole run; project rows
       stress_vds and stress_vgd (max 3.0 V) at every corner.
     - run 2: rf 2.85 V Vds and 2.69 V Vgd at ff_cold; wake 2.82 and 2.54 V; freerun 2.78 and
       2.39 V; vgs_peak 2.63 V (ff_cold, rf). run 5: rf 2.54 V Vds and 2.23 V Vgd at ff_cold; wake
       Vgd 2.16 V at most. The thin-oxide M5 never sees more than vdd (1.6 V bound).
     - met at every corner
   * - R7
     - S11 moves with the lock phase: M3/M4's Cgd feeds the drain swing back, and S11 at one band
       edge lands near -3 to -6 dB.
     - high
     - Neutralisation: 20 fF cap_cmim from inp to outn and from inn to outp. A ~3 kohm rppd
       termination across the gates. Budget -9 dB.
     - rf s11 row at 2.40, 2.44 and 2.4835 GHz at every corner.
     - run 2: s11 -17.7 dB (ff_cold, 2.4835 GHz) to -23.8 dB. run 5, with the larger injection pair
       and ~33 fF neutralisation: -7.94 dB (ff_hot, 2.4835 GHz) to -10.4 dB.
     - met at every corner; the -9 dB budget is missed at the upper band edge at four corners
   * - R8
     - Cascode headroom at ss_cold: a reference copying the tail's Vds needs its cascode gate above
       the 1.4 V rail; the reference falls into triode and the tail doubles.
     - high
     - The reference is one finger of M5 over a finger of S5; a low-voltage cascode holds its drain
       at ~0.25 V, its gate ~1.12 V at ss_cold.
     - rf prints iref_headroom_v; project row iref_headroom (>= 0.35 V) at every corner.
     - run 2: iref_headroom_v 0.499 V at ss_cold, 0.56 to 0.86 V elsewhere. Supply current 20.7 mA
       (ss_hot) to 32.5 mA (ff_cold), 27.0 mA at tt. run 5: 0.50 V at ss_cold; the reference now
       copies the tail node (R12).
     - closed
   * - R9
     - f_free spread: device capacitance ~75 % of the tank moves f_free +-28 MHz over process alone,
       against a +-41.75 MHz band with no trim.
     - high
     - Device capacitance at most half of the tank; a current-limited pair; f_free re-centred on the
       extracted core.
     - freerun fosc at every corner and over 10 mismatch samples.
     - run 2: device capacitance ~100 % of the tank; f_free follows the swing at about -0.5 GHz per
       volt of differential swing; fosc 2.305 to 2.666 GHz. run 5: fosc 2.4066 to 2.4768 GHz with
       the devices ~70 % of the tank (R13).
     - closed for the row; the 50 % budget is not met
   * - R10
     - The model's lock strength fitted from a tail-off run overstates w_L by 1.4 to 2 x, and the
       Pout comparison at 2.44 GHz cannot see it.
     - medium
     - Fit w_L from a locked run at 2.40 GHz (w_L = 2 pi df / sin phi); compare the model's locked
       phase at 2.4835 GHz with the transistors.
     - Model bench: pout_err_db (row model_agrees) and the phase error at 2.4835 GHz (project row
       model_phase).
     - model bench: w_L / 2 pi 99.0 MHz at tt from the 2.40 GHz run's lock phase; pout_err_db 0.112
       dB (model 10.808, transistors 10.696 dBm); phase_err_deg 0.48 deg at 2.4835 GHz (model 84.74,
       transistors 85.22 deg).
     - closed
   * - R11
     - The sequencer runs in d_cosim and draws no supply current, so pdown leaves out its leakage
       and clock-pin current (~0.7 uA estimated).
     - low
     - Add the logic's own current to pdown, named apart (now by simulation: R18).
     - pdown at 85 C with the sequencer at transistor level (R18).
     - run 2: pdown, analog part only, 0.002 to 0.025 uA at 85 C. pdown sims with the logic (R18):
       0.824 uA at tt, 1.453 uA at ff_hot.
     - closed by R18

Second review: three cases
==========================

Cases filed after the first review, read against the design, not simulated by their authors.

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 20 20 20 10

   * - case
     - failing case
     - severity
     - fix, or why none
     - test or run
     - what it printed
     - status
   * - 1
     - A burst request made during the step back waited for idle, and ready then came later than
       500 ns after the request edge.
     - high
     - burst_seq: a request seen during the step back goes forward again from the present step.
       Each enable already dropped comes back after its own counted delay; enables still high are
       kept (doc/design.md, Burst sequencer).
     - tests/cases/wake_rereq.sp, rows rereq_wake, rereq_ready, rereq_ready_not_early at tt: the
       request returns three counts after it fell, once tail and injection have dropped, so the
       whole forward sequence repeats. seq-smoke: a re-request before bias_en drops. The sequencer
       bench (a re-request at every count of the step back).
     - run 2: settle 329.4 ns, ready 393.6 ns, margin 64.3 ns from the re-request edge.
       seq-smoke: ready 12.66 counts (395.6 ns) after the re-request, bias_en held at 1.5 V.
       seq bench: a re-request at every count from 0 to 9 after the request fell, each edge in
       four clock phases, at the five corners' model parameters and on the netlist: failures 0,
       ready within 13 counts of every request edge.
     - closed
   * - 2
     - The power-down row leaves out the sequencer's current.
     - medium
     - Its own current is added by simulation (R18). Simulated, the four synchroniser flops on the
       free clock drew 4.1 to 5.4 uA; they moved behind the clock gate, whose enable holds en, so
       that with en low only the clock gate sees the clock (doc/failures.md, note 26).
     - pdown with the sequencer's cells at transistor level (R18).
     - run 2: pdown, analog part only, 0.025 uA worst (ff, 85 C). pdown sims: synchronisers on the
       free clock 4.146 uA at tt, 5.398 uA at ff_hot (over the limit); behind the clock gate 0.824
       uA at tt (clock pin 0.271 uA), 1.453 uA at ff_hot.
     - closed
   * - 3
     - The model's lock range ignores input power: a weak carrier at a band edge would read locked.
     - medium
     - The model's w_L scales as 10^((in_dbm + 3)/20) and is zero with inj_en low; a check that a
       weak carrier at a band edge does not lock.
     - The model's own test (tests/cases/model_check.sv, in measure-test); the seq bench's weak
       carriers; the model bench's fits.
     - model_check: w_L at -20 dBm is 10^(-17/20) of -3 dBm's, 50 MHz off does not lock, inj_en low
       gives w_L = 0. seq bench: a -20 dBm carrier at the band edge far from f_free and a -100 dBm
       one at 2.44 GHz never read locked, at the five corners' parameters. At ss_cold and ff_hot a
       -20 dBm carrier at the band edge within 7 MHz of f_free does lock, as Adler's equation says.
     - closed

Review of the first whole circuit (R12 to R18)
==============================================

Held on the circuit that first met every transistor row at typical (schematic, five corners), with a
probe of the locked rf bench at 2.44 GHz that saved M5's terminal voltages and its saturation voltage
(PSP's vdss) at each corner.

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 20 20 20 10

   * - finding
     - failing case
     - severity
     - fix, or why none
     - test or run
     - what it printed
     - status
   * - R12
     - The tail is not a current source: locked at 2.44 GHz, M5's mean Vds is below its vdss at four
       corners, so the core's tail node, not the mirror, sets the tail current. The swing, the
       device capacitance and f_free follow. run 2: Pout 8.15 dBm at ss_hot.
     - high
     - M5 saturated in the locked core at every corner, mean Vds at least vdss + 50 mV, or a tail
       regulated by a loop on vgt whose stability is shown; tail current within +-4 % of tt over the
       five corners (doc/design.md, Tail and headroom).
     - rf prints tail_ma and m5_sat_margin_v at every corner, with project rows on both.
     - run 5: tail_ma 26.89 (ss_cold) to 28.17 mA (ff_hot), 27.64 at tt: -2.7 % to +1.9 %. M5 is a
       thin-oxide device in triode at ss_hot (m5_sat_margin_v -0.35 V) held by a reference that
       copies the tail node, a loop; tailstep overshoot 0.002 to 2.9 %. Pout at ss_hot 10.33 dBm.
     - closed on the extracted core (rows tail_current, tail_loop_overshoot)
   * - R13
     - A loaded Q of 1.2 on a 175 ohm drain load leaves 0.9 to 1.1 pF a side, which the pairs fill
       alone: f_free follows the device capacitance, and so the swing. run 2: fosc 2.305 to
       2.666 GHz; lock lost at ss_hot at both edges.
     - high
     - Drain load ~90 ohm differential, tank ~2 pF a side, device capacitance at most half of it;
       the rest a fixed capacitor in balun_out (doc/design.md, Output network and tank).
     - freerun fosc at five corners and over 10 mismatch samples; f_free against the tail current
       (two freerun runs at tt, tail +-10 %), recorded in doc/.
     - run 5: fosc 2.4066 (ff_hot) to 2.4768 GHz (ss_cold), 2.4434 at tt; mismatch 2.4408 to
       2.4547 GHz. Drain load ~103 ohm, loaded Q ~1.9, device share ~70 % (nodal design). records:
       f_free 2.464 / 2.444 / 2.421 GHz with the tail at -10 / 0 / +10 %.
     - closed at the five corners (the device share is above the 50 % budget: doc/design.md,
       Frequency plan)
   * - R14
     - Headroom and efficiency pull against each other at 1.4 V: a saturated tail needs a drain
       trough of ~0.55 V, and PAE of 22 % at 1.6 V needs a swing that leaves less. Both hold only in a
       narrow window.
     - high
     - Differential swing 1.6 to 1.75 V; trough at least 0.5 V at 1.4 V with the tail saturated; PAE
       at least 22 % at every corner.
     - rf pae and pout rows at five corners; rf prints trough_v and m5_sat_margin_v.
     - run 5: pout 10.33 to 10.98 dBm at 2.44 GHz; pae 19.80 % at ff_hot, 22.6 to 26.4 % elsewhere;
       trough printed. The tail is regulated in triode instead of saturated.
     - open: pae at ff_hot (pending; doc/failures.md, note 19)
   * - R15
     - The lock half-range is measured at tt only; at the other corners only the two band edges are
       tried, so a corner with 5 MHz to spare passes unseen.
     - medium
     - Half-range at least twice the larger band-edge offset at every corner, measured.
     - ``make lockrange`` at every corner (outside CI), its figures recorded in doc/ with the run.
     - records, schematic (d38e1b7): shorter half-range 85.5 (ss_hot) to 134.9 MHz (ff_cold); twice
       the larger band-edge offset met at tt and ff_cold, missed at ss_hot, ss_cold and ff_hot.
       records, extracted core (b5f4061): shorter half-range 85.3 to 89.3 MHz at ss_hot (89.4
       needed), 103.2 at ss_cold (153.5), 93.4 at ff_hot (153.9); met at tt (96.6 against 86.8) and
       ff_cold. Both band edges lock at every corner (run 5: drift at most 7.7 deg).
       records, the core as drawn at the lock's corners (commit 7dae108): met at tt, ss_hot and
       ss_cold_1v6; ff_hot_1v4's upper half 130.2 to 140.3 MHz (147.5 needed), ff_hot's 133.2 to
       138.2 MHz (133.3 needed).
     - measured; missed at ff_hot_1v4, at the edge at ff_hot (pending: lock_half_range)
   * - R16
     - The project's own measurements (rfpost, wakepost, waves, and rf's Pout, PAE, S11, HD3 and
       balun loss) have no tests: a factor of 2, a swapped edge or a sign error would pass.
     - high
     - Known-answer tests: signals with known answers, tight enough for a factor of 2, a swapped edge
       or a sign; worst values picked in both orders; a missing or garbled input fails.
     - ``make measure-test``, run by ``make test`` before the sign-off; it ends with ``N passed,
       N failed``.
     - ``make measure-test``: 72 passed, 0 failed (run 7), including tests that fail on the drift
       measure's earlier window (doc/failures.md, note 17); 111 passed, 0 failed (run 9), with the
       model's fit and sweep, the datasheet generator and the plots' input checks.
     - closed
   * - R17
     - The project does not stand alone: files cited an outside plan's sections and named pieces of
       work by number; the review table lived elsewhere under another name.
     - low
     - doc/ holds design.md (blocks, ports, budgets, how each row is measured), design_review.rst,
       failures.md and the datasheet; files cite doc/design.md by section and say what is not
       built yet rather than when it comes.
     - Read at the next review.
     - doc/ holds design.md, design_review.rst, failures.md, records.md and datasheet.md with its
       plots; cells/ and benches/ carry bare labels and size reasons only; no file names a piece of
       work by number.
     - closed
   * - R18
     - The sequencer's power-down current was to come from the flow's power report, whose Liberty
       views hold no 1.6 V, 85 C corner: a slow or cold library understates leakage.
     - medium
     - Simulate it: the synthesised sequencer as a netlist of the kit's cells at transistor level
       (the kit's cell SPICE) in the pdown bench, clock running, en low, so that ipd_ua is the whole
       circuit's.
     - pdown at five corners at 85 C.
     - pdown sims: 0.824 uA at tt and 1.453 uA at ff_hot with the synchronisers behind the clock
       gate; 4.146 and 5.398 uA before (second review, case 2).
     - closed at tt and ff_hot; the whole run's five corners are in the README

Review of the revised budgets (R19 to R23)
==========================================

One reader, on the budgets written after R12 to R18.

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 20 20 20 10

   * - finding
     - failing case
     - severity
     - fix, or why none
     - test or run
     - what it printed
     - status
   * - R19
     - The swing left out the injection pair's in-phase fundamental: 90 ohm x (17.8 + 3.1) mA =
       1.89 V at a 28 mA tail, a trough of 0.46 V at 1.4 V, 0.42 V after the balun's DC drop. M5
       leaves saturation again.
     - high
     - Tail set from V = R_d (2 I_T / pi + I_inj,1), with the fixture's DC drop counted; trough at
       least 0.5 V at 1.4 V.
     - rf prints trough_v, tail_ma and m5_sat_margin_v at five corners.
     - run 5: trough_v printed at every corner; tail_ma within -2.7 % to +1.9 %; the thin-oxide tail
       runs in triode by design, its current held by the loop.
     - closed by the regulated tail (R12)
   * - R20
     - Pout at ss_hot: a swing capped near 1.70 V by the trough gives 10.1 dBm at 100 ohm and
       9.0 dBm at 130 ohm, after 1.5 dB of balun loss.
     - high
     - Drain load at most 95 ohm; the tail's spread held to +-4 % rather than a large margin at tt.
     - pout at five corners.
     - run 5: pout 10.33 dBm at ss_hot with a ~103 ohm drain load and the tail within 4 %.
     - closed
   * - R21
     - cap_cmim at half of the tank moves f_free to 2.383 GHz (wcs, +10 %) and 2.505 GHz (bcs,
       -10 %) before any device term: fosc fails at four corners.
     - high
     - The fixed tank capacitance is a balun_out part (Q 10, no spread, ~0.3 dB more loss), stated
       in the datasheet.
     - fosc at five corners and over mismatch.
     - run 5: balun_out carries 1.0 pF on its secondary and 0.3 pF across the drains, each with its
       Q-10 resistor; fosc 2.4066 to 2.4768 GHz at the five corners.
     - closed; the datasheet will state the fixture's parts
   * - R22
     - 4 mA of injection cannot give a fundamental of 0.25 of the tail's: the ratio is ~0.18, a
       half-range of 140 to 180 MHz, short of twice the band-edge offset once f_free spreads.
     - high
     - Injection DC 5 to 7 mA, ratio at least 0.25 at the largest tail, counted in Pdc (at most
       47 mW at tt).
     - ``make lockrange`` at five corners; pdc at tt.
     - run 5: injection ~4 mA DC at tt (3.5 to 4.7 mA over the corners), Pdc 48.3 mW at tt;
       records: half-ranges above.
     - partly: 4 mA, not 5 to 7 (more cost PAE at ff_hot); see R15
   * - R23
     - Drain load, loaded Q and device share meet at one point: with ~1.05 pF a side of devices only
       ~90 ohm at a loaded Q of at least 1.45 fits.
     - medium
     - Budgets written at that point: R_d ~90 ohm, Q_L ~1.45, device capacitance at most 1.05 pF a
       side, a named balun_out capacitor. A thin-oxide or a regulated tail widens the window.
     - rf and freerun design figures at five corners: tail_ma, m5_sat_margin_v, trough_v,
       balun_loss_db, fosc_ghz.
     - run 5: balun_loss_db 1.30 to 1.33 dB at 2.44 GHz; tail_ma, trough_v, fosc_ghz as above.
     - closed at ~103 ohm and Q_L ~1.9, with the regulated tail

Third review: the drawn core as signed off (R24 to R39)
=======================================================

Held on run 9 by three reviewers side by side: the extracted netlist's truth, a grid of the
specification's whole range, and netlists and waveforms read as a designer would. R29, R32, R33, R35
and R39 (the carrier detector and the fixture's loss count) are shown by run 12. Runs cited below:

- **design runs**: ``signoff sim signoff/purl_lock.toml rf|freerun`` at the five corners on the
  extracted core as drawn, commit b76f691 (rf at 2.40, 2.44 and 2.4835 GHz; freerun with 10 mismatch
  samples at ss_cold_1v6 and ff_hot_1v4).
- **perfinger**: ``make perfinger`` at tt, Magic's own one-device-a-finger netlist against the merged
  one, on the circuit of run 10 (commit ce40595) and on run 20's (commit 5f227dd; doc/records.md).
- **run 10**: ``bash .ci/run`` on a clean clone of commit ce40595 with an empty HOME: exit 0 after
  2567 s; SIGNOFF PASS for pa_core and for purl_lock (36 of 36 spec items, all three planted faults
  caught); 133 measurement tests passed. Its figures are the README's and the datasheet's.
- **run 12**: ``bash .ci/run`` on a clean clone of commit 3ae8603 with an empty HOME, the carrier
  detector built (2026-12-23); its verdicts and time are in the README. Its figures are the README's
  and the datasheet's.

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 20 20 20 10

   * - finding
     - failing case
     - severity
     - fix, or why none
     - test or run
     - what it printed
     - status
   * - R24
     - The kit's MOS models charge gate, bulk and well resistance once per instance; the schematic
       and the merged extraction wrote M1/M2 as one instance of 26 fingers, 36.4 ohm of gate
       resistance each, which the 13 drawn cells do not have. f_free at tt 2.4434 GHz merged against
       2.6195 GHz on Magic's own netlist.
     - high
     - Every device written as drawn, one cell's w, ng and areas with m cells, in cells/pa_core.spice
       and in layout/merge_fingers.py, which fails where the extracted fingers or width do not add up
       to the schematic's (known-answer tests in make measure-test); the tank re-centred on it
       (doc/failures.md, notes 32 and 33).
     - freerun and rf at the five corners on the extracted core as drawn; ``make perfinger`` at tt.
     - perfinger: f_free 2.4424 GHz merged, 2.4455 GHz per finger (+3.1 MHz); Pout +0.037 /
       +0.048 / +0.056 dB at 2.40 / 2.44 / 2.4835 GHz (limits 10 MHz and 0.2 dB). On run 20's
       circuit: 2.4439 against 2.4499 GHz (+6.1 MHz); Pout +0.044 / +0.062 / +0.082 dB.
     - closed
   * - R25
     - Run 9's corners paired ss with 1.4 V and ff with 1.6 V, which pull f_free back to the centre;
       over the range f_free ran 2.3881 to 2.4962 GHz and Pout fell to 9.95 dBm at ff, 1.4 V, 85 C.
     - high
     - The lock's new corners (tt, ss_hot, ss_cold_1v6 with bcs passives, ff_hot_1v4 with wcs
       passives, ff_hot) in every configuration, make target, model parameter file and document;
       ``make grid`` records the 27 crossings.
     - signoff run at the five corners; make grid (doc/records.md).
     - run 10: fosc 2.4098 (ff_hot_1v4) to 2.4720 GHz (ss_cold_1v6); Pout at 2.44 GHz 10.61 dBm
       (ff_hot_1v4) to 11.44 dBm. make grid: every binding row met at all 27 crossings, f_free
       2.4097 to 2.4720 GHz.
     - closed
   * - R26
     - f_free's spread over the range, 108 MHz, was wider than the 83.5 MHz band: +52 to +137 MHz/V,
       -0.18 to -0.34 MHz/C, process about +-30 MHz.
     - high
     - The devices a smaller share of the tank (balun_out's inductors 15 % down, its fixed
       capacitors up), a tail reference of 8 fingers, balun_in retuned; the supply and temperature
       terms are smaller but not cancelled by design (doc/design.md, Frequency plan).
     - fosc and fosc_mismatch at the lock's corners; the grid's f_free column.
     - design runs: 62.3 MHz at the five corners, 2.4071 to 2.4775 GHz with mismatch at the two
       ends; schematic at tt: +54 MHz/V and -0.106 MHz/C.
     - partly: inside the band at every signed corner and sample; the terms are not cancelled
   * - R27
     - Mismatch ran at tt only; at ss_cold 3 of 10 samples put f_free above the band. The tail's
       reference was one finger mirrored 240:1 (tail sigma 2.2 %).
     - high
     - fosc_mismatch at tt, ss_cold_1v6 and ff_hot_1v4 and pout_mismatch at tt and ff_hot_1v4 (the
       lock); a reference of 8 fingers (30:1).
     - signoff run: fosc_mismatch and pout_mismatch.
     - run 10: f_free over 10 samples 2.4071 to 2.4146 GHz at ff_hot_1v4, 2.4698 to 2.4775 GHz at
       ss_cold_1v6, 2.4401 to 2.4479 at tt; Pout 10.38 dBm or more over the samples at ff_hot_1v4.
     - closed
   * - R28
     - The tank's fixed capacitors are fixture parts with no spread; at +5 % the rf bench slipped at
       2.4835 GHz at ff_hot.
     - medium
     - ``make fixture``: the lock at both band edges with every L and C of both baluns at +-2 % at
       tt, ss_cold_1v6 and ff_hot_1v4; the datasheet states the tolerance the lock holds.
     - make fixture (doc/records.md, Fixture tolerance).
     - drift at most 0.162 deg at 2.40 and 2.4835 GHz with the fixture at 0.98 and 1.02, at tt,
       ss_cold_1v6 and ff_hot_1v4.
     - closed at +-2 %
   * - R29
     - With no carrier, a late one or a lost one, the tail ran and the core free-ran into the load
       with ready high.
     - high
     - carrier_det (cells/carrier_det.spice): a rectifier on the injection gates against a replica on
       vbinj into a comparator with hysteresis; its output is the third input of the tail's NAND in
       pa_core and an input of burst_seq, which waits for it before the tail step, raises ready only
       while it holds, and drops ready then tail_en when it is lost (doc/design.md, Carrier detector,
       Burst sequencer). Planted fault: the detector's output gate on bias_en instead of the
       comparator (tests/faults/detector_stuck_high.patch).
     - signoff run: nocarrier_pout, nocarrier_ready, drop_off, drop_ready, late_wake, late_ready,
       late_ready_not_early, det_on_margin (and over mismatch), det_rise, det_fall, det_current; the
       fault against spec:nocarrier_pout; seq_bench's carrier cases.
     - run 12: no carrier, the load's largest 20 ns power -88.6 dBm at most and ready never rises; carrier lost at 480 ns, the detector falls 15.1 to 20.2 ns later, the load is under -30 dBm 18.4 to 24.8 ns after the loss and ready falls 78.0 to 83.1 ns after the detector; a carrier 200 ns late settles 127.3 to 137.9 ns and raises ready 206.2 ns after it (margin 68.3 ns or more); the detector turns on 2.39 dB (ff_hot_1v4) to 4.91 dB under -3 dBm; seq_bench 0 failures; the stuck-high patch by hand at tt on a patched copy: +9.43 dBm at the load, ready rises (the fault's signoff run: README)
     - closed
   * - R30
     - The tail's vt and vss trunks were one 2 um Metal3 line a side, 13.8 mA each: 6.9 mA/um
       against 2 mA/um (SG13G2 Process Specification, section 2.15).
     - high
     - Every DC path of the core widened or stacked (TopMetal1 trunks for outp, outn, vt and vsst),
       each piece and via array within the limits at 30 + 7 mA; a table from the layout script's own
       widths and via counts (doc/design.md, Current density; doc/failures.md, notes 35 and 36).
     - ``make layout`` writes build/pa_core_dc.md; signoff run signoff/pa_core.toml.
     - the worst piece at 85 % of its limit (a drain finger's Metal1 strap); SIGNOFF PASS for pa_core.
     - closed
   * - R31
     - M5 is a 1.2 V thin-oxide device; in power-down its drain-gate voltage read 1.21 V at ff_hot.
     - medium
     - Rows m5_rating_rf, m5_rating_wake and m5_rating_pdown: the largest of ``|Vds|``, ``|Vgd|`` and ``|Vgs|``
       of M5 over each run, at most 1.32 V, at every corner.
     - signoff run: the three rows.
     - run 10: rf 0.56 to 1.05 V (ss_hot), wake 0.69 to 0.89 V (ff_hot), pdown at 85 C 1.02 to 1.21
       V (ff_hot, the drain-gate voltage with vgt grounded).
     - closed
   * - R32
     - balun_loss_db counted the primary inductors only.
     - low
     - Every fixture part at outp and outn counted (CF's branch by the capacitor's own current);
       known-answer tests rf_balun_loss_counts_cf and rf_balun_loss_cf_only (doc/failures.md, note 47).
     - rf at every corner; make measure-test.
     - run 12: 1.67 (ss_cold_1v6) to 1.70 dB (ff_hot_1v4) at 2.44 GHz, against 1.29 to 1.31 dB with the inductors alone (design runs, commit b76f691)
     - closed; the 1.5 dB budget is missed (signoff/pending: balun_loss_budget)
   * - R33
     - The third harmonic reaches about -12.8 dBm at the load; the datasheet did not say so.
     - low
     - rf prints hd3_dbm beside hd3_dbc (known-answer tests rf_hd3_dbm, rf_hd3_dbm_other_level); the
       datasheet states the figure and the attenuation at 3 fin a chip needs after the balun.
     - rf at 2.44 GHz, every corner.
     - run 12: hd3_dbc -24.18 dBc and hd3_dbm -13.13 dBm at tt; -12.93 dBm at ss_cold_1v6, the most; at least 28.3 dB at 7.32 GHz for -41.25 dBm
     - closed in the datasheet; no trap is built (the stretch row hd3 stays unmet)
   * - R34
     - signoff/pending's tool row values_netlist_column was not a fault of the command: a row reads
       "schematic" when any cell of its bench is simulated from its schematic, and pa_bias is.
     - low
     - The row removed; the datasheet names which cells are extracted (its source column reads
       "extracted (pa_core)").
     - read.
     - signoff/pending has no tool row.
     - closed
   * - R35
     - With the detector in the tail's AND, the free-running benches would not oscillate.
     - high
     - pa_core's carrier input is a port; benches/freerun.sp instantiates pa_core, pa_bias and
       carrier_det directly with that input on vdd (the detector's output left open), and
       benches/core.sp ties it high; the model's free-running fit runs that deck.
     - signoff run: startup, fosc, fosc_mismatch; core_startup (signoff/pa_core.toml); model.
     - run 12: f_free 2.4096 (ff_hot_1v4) to 2.4718 GHz, 2.4071 to 2.4739 GHz over mismatch; start-up 27.2 ns at most (ss_hot); the model fitted at every corner (model_agrees 0.20 dB)
     - closed
   * - R36
     - The plan's budgets contradicted each other: tt Pout +11.5 dBm against a 0.5 V trough at 1.4
       V; 28 + 7 + 0.5 mA at 1.5 V is 53 mW; the PAE bound left out the injection pair.
     - medium
     - tt Pout >= 10.7 dBm; supply current <= 31 mA; PAE bound with the injection's term.
     - pout, pdc and pae rows.
     - design runs: tt Pout 11.09 dBm; supply 31.5 mA at tt (0.5 mA over the budget), Pdc 47.2 mW;
       PAE 22.9 % or more.
     - partly: the supply current is 0.5 mA over its budget, within the 50 mW limit
   * - R37
     - With the fixture's L and C both +5 %, f falls 3.6 %, past the lock; the spread's budget was
       short of the sum of its parts.
     - medium
     - fosc and the half-range rule at nominal fixture values; at +-2 % only the lock at both edges.
     - make fixture.
     - see R28
     - see R28
   * - R38
     - The first revision of the corners dropped ss_hot, where run 9 had its least Pout, its slowest
       wake and start-up and its smallest ready margin.
     - medium
     - ss_hot kept among the lock's corners; the grid covers the rest.
     - signoff run at the five corners.
     - design runs: ss_hot Pout 10.75 dBm, start-up 26.7 ns, drift up to 4.24 deg.
     - closed
   * - R39
     - With the carrier dropped, the core's own swing reaches the injection gates at the detector's
       release threshold.
     - high
     - A release threshold set by the reference's 5 uA through rppd above a replica of the rectifier,
       0.116 V of rectified swing (about 0.57 V differential at tt); the carrier bench measures the
       release point and the free-running feedthrough of a second copy in the same run.
     - signoff run: release_margin at every corner, release_margin_mismatch (10 samples at
       ss_cold_1v6 and ff_hot_1v4); drop_ready.
     - run 12: the gates swing 0.079 (ff_hot) to 0.149 V (ss_hot) on the extracted core's own feedthrough; release margin 12.6 (ss_hot) to 17.6 dB; over 10 samples at ss_cold_1v6 and ff_hot_1v4, 12.84 dB at least (the turn-on margin 2.32 dB at least)
     - closed


Fourth review: the core as drawn, re-centred (R40)
==================================================

Held on run 11. Its runs: per-finger extraction at tt; the skewed MOS corners at both ends of supply
and temperature; 100 mismatch samples at each end of f_free's spread; wake with no carrier and with the
carrier dropped (R29 above); the wake bench started from the power-down that the pdown row measures.

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 20 20 20 10

   * - finding
     - failing case
     - severity
     - fix, or why none
     - test or run
     - what it printed
     - status
   * - R40
     - The wake bench kept iref on from t = 0 while en was low, a state in which the bias block was
       half on (0.63 mA at tt) and which the pdown row, with iref gated off, does not measure.
     - medium
     - pa_bias's mirror input side switched by en (SN1 in MN1's source, SS in MS's, an always-on SN0
       under MN0 for matching), so that with iref on and en low only leakage flows beyond the
       reference's own 50 uA; the wake benches gate iref on with en at the request edge, from the
       pdown row's state (doc/failures.md, note 40).
     - signoff run: pdown_iref at 85 C at every corner; wake, ready_in_time, ready_not_early and
       m5_rating_wake from that start.
     - run 12: pdown_iref at 85 C 0.29 (ss_hot) to 1.41 uA (ff_hot); wake from power-down settles 326.9 to 339.6 ns with ready at 406.1 ns (margin 66.5 ns or more); M5 1.23 V at most (ff_hot, 1.32 V rating)
     - closed


Fifth review: the carrier detector (R41 to R47)
===============================================

Held on run 13: a short gap in the carrier, a carrier fading while locked, the clean-clone CI timed.
Runs cited here:

- **seq-gap runs**: ``make seq-bench``, ``make seq-lint``, ``make seq-smoke`` and ``bash flow/run.sh``
  on the sequencer of commit 34bbfaa (doc/design.md, Burst sequencer).
- **fade design runs**: ``signoff sim signoff/purl_lock.toml fade`` at the five corners and both band
  edges, and 10 samples at 2.4835 GHz, ff_hot_1v4, commits efef8ad and cc58b4f, with gear at reltol
  1e-4; 10 samples at 2.40 GHz, ss_cold_1v6 on commit e9ed366's circuit with the trapezoidal rule.
- **time-step runs**: doc/records.md, Time step.
- **run 15**: ``bash .ci/run`` on a clean clone of commit 8cd5fa9 with an empty HOME (2026-12-23);
  its verdicts, figures and time are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 20 20 20 10

   * - finding
     - failing case
     - severity
     - fix, or why none
     - test or run
     - what it printed
     - status
   * - R41
     - A 26 ns gap in the carrier after ready: the tail stopped at once through its NAND3, while ready,
       seen through two flops, stayed high at two of three phases and fell 60 ns late at the third.
     - high
     - The carrier's synchroniser cleared asynchronously by the detector's fall and set again only
       through its flops; the ready pin a flop cleared with it; ready again only after the tail's
       whole count from the carrier's return (doc/failures.md, note 49).
     - seq bench: 72 gap cases a run (detector lows of 6 ns to three counts at eight clock phases), on
       the RTL at the five corners' parameters and on the netlist; signoff run: gap_ready_fall and
       gap_ready_not_early on wake_carrier at the five corners.
     - run 15: gap_ready_fall -2.7 (tt) to -2.2 ns (ff_hot), ready down before the tail stops; gap_ready_not_early 72.9 ns at least (ss_hot); seq bench 0 failures in 25385 checks on each run (25382 on the netlist). seq-gap runs: ready back 194 to 312 ns after the detector's rise over the gap cases; flow setup 24.04 ns, hold 0.110 ns
     - closed
   * - R42
     - The carrier fading at 0.015 dB/ns: at 2.4835 GHz, ff_hot_1v4, the detector released as the lock
       began to beat (no margin); at 2.40 GHz, ss_cold_1v6, 0.9 dB.
     - high
     - The lock's reach: the injection replica at one finger of M3, so M3 and M4 idle at 2.25 mA
       (note 51); a smaller hysteresis tried and dropped (it would refire). Over mismatch at 2.4835
       GHz, ff_hot_1v4, not met (note 52); a threshold of smaller sigma tried and not kept (note 54);
       on run 17's new draws the turn-on over mismatch at ff_hot_1v4 misses too (note 55).
     - signoff run: fade_margin at both band edges at the five corners, fade_margin_mismatch_low and
       _high, fade_refire, det_on_margin_edges.
     - run 17: fade_margin 1.51 dB at least (ff_hot_1v4, 2.4835 GHz), no beat by the run's end at the other nine points (2 dB read); over mismatch 1.88 dB at least at 2.40 GHz, ss_cold_1v6, and 0.92 to 2 dB at 2.4835 GHz, ff_hot_1v4, 1 of 10 samples under 1 dB; det_on_margin_edges 2.48 dB at least; det_on_margin over mismatch 1.66 dB at ff_hot_1v4 (sample 6); Pdc 49.24 mW at tt
     - open: fade_margin_mismatch_high and det_on_margin_mismatch on signoff/pending, three attempts recorded
   * - R43
     - Run 13 took 89.6 minutes on 8 cores against the specification's 30-minute aim.
     - medium
     - pdown and pdown_iref one run, the sequencer's netlist stepped at the clock with the carrier
       off; the wake family on fewer, shorter timelines (late, gap and loss on one); the model's
       comparisons at tt only; the trapezoidal rule at reltol 3e-4, chosen by a comparison at tt
       (doc/records.md, Time step), which also showed gear reading f_free 7.8 MHz low (note 50); each
       bench's time-out at least three times its quiet run.
     - run 15, timed; README, CPU-minutes per bench.
     - run 15: 56.5 minutes from clone to last line (spec check 344 CPU-minutes in 44.3 minutes, faults 10.4 minutes), against 89.6 in run 13 without the gap and fade rows; f_free at tt 2.4439 GHz after re-centring. Run 17, after the freerun's earlier enable and the carrier bench's turned ramp and single circuit (doc/records.md, The sign-off's cost, second round), with the power-down switches' ten devices: 56.4 minutes (spec check 332 CPU-minutes in 42.7 minutes, faults 11.4 minutes). Run 19, on a machine running about half as fast (README): 98.0 minutes
     - open: 56.4 minutes at best against the 30-minute aim, on signoff/pending (ci_time)
   * - R44
     - A fade bench with the detector in the loop cannot see the lock's loss; a detector refiring
       after the tail's stop would restart the core at the lock's edge.
     - medium
     - Two circuits in one transient on one sample: the core's carrier input tied high gives the first
       beat, the product's wiring the release; fade_refire counts the detector's rises after it.
     - signoff run: fade_margin, fade_refire.
     - run 15: fade_refire 0 at the five corners and both band edges, and in every mismatch sample
     - closed
   * - R45
     - ready_not_early would count a gap against any circuit; the late case must stay a carrier that
       arrives while the bias settles.
     - medium
     - The gap's figures read in their own window (gap_ready_lag_ns from the tail's stop,
       gap_ready_margin_ns against the output back within 1 dB and 20 deg of its swing before the gap);
       the gap rides on the late carrier's timeline (wake_carrier: late at 215.75 ns, gap at 450 ns,
       loss at 745 ns); the late figures read before the gap.
     - known-answer tests (wake_gap_*); signoff run: late_*, gap_*, drop_* on wake_carrier.
     - run 15: late_wake 133.8 ns at most (ss_hot), late_ready 206.2 ns, margin 72.4 ns at least; the gap rows as R41; drop_off 24.0 ns, drop_ready 0.08 ns at most
     - closed
   * - R46
     - Re-aimed at a short bench, no planted fault would move a figure of the model.
     - medium
     - The tail-ratio fault stays on model_pout; the model bench's two transistor comparisons run at
       tt only, where model_agrees and model_phase are judged.
     - signoff run: faults check, tail_ratio caught by spec:model_pout.
     - run 15: faults 4 of 4 caught, tail_ratio by spec:model_pout; the model bench 23.1 CPU-minutes over five corners against 37
     - closed
   * - R47
     - A fade to the lock's loss at the near band edge takes 1.5 us a run; with 20 mismatch samples the
       rows alone would cost some 280 CPU-minutes.
     - medium
     - A step to 1 dB under the turn-on measured in the same run, the fade at 0.015 dB/ns, the run
       stopped 2 dB under the release; no beat by then reads a margin of at least 2 dB.
     - run 15: the fade bench's CPU-minutes in README.
     - run 15: fade, 30 runs, 58 CPU-minutes, 2.5 minutes the longest run
     - closed: built as asked; its cost stays open under R43


Sixth review: a case found in use
=================================

Runs cited: **run 19** (case 4) and **run 20** (case 5), ``bash .ci/run`` on a clean clone (README).

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 20 20 20 10

   * - case
     - failing case
     - severity
     - fix, or why none
     - test or run
     - what it printed
     - status
   * - 4
     - Carrier low from power-up, reset pulsed: RTL ready stayed unknown.
     - high
     - car_n from always_comb.
     - seq bench: 80 reset cases, the carrier a variable at 0.
     - run 19: 0 unknown in 400 cases; the old RTL read 80 (note 56).
     - closed
   * - 5
     - Middle of the M3/M4 row over 20 um from a substrate tie (LU.b).
     - medium
     - A ptap1 column each side of the row.
     - ``make layout``: layout/latchup.py on each part of N+ Activ.
     - run 20: 15.5 um at most; the old drawing had ten parts past 20 um (note 57).
     - closed

# purl-lock: design

The blocks, their ports and budgets, and how each row is measured. A budget is what a block must meet
so that the whole meets the specification at every corner. Each figure names its run:
- **run 10**: `bash .ci/run` on a clean clone of commit ce40595, the core extracted as drawn: the
  README's and the datasheet's tables;
- **design runs, commit b76f691**: `signoff sim` of rf (2.40, 2.44, 2.4835 GHz) and freerun (10
  mismatch samples at ss_cold_1v6 and ff_hot_1v4) at the five corners on run 10's circuit, and the
  model's fit on it (`make model-params`);
- **run 12**: `bash .ci/run` on a clean clone of commit 3ae8603, with the carrier detector: the
  README's and the datasheet's tables;
- **run 13**: `bash .ci/run` on a clean clone of commit 8874cc0 (rfpost's drift reading mended, note
  48): the same values.csv as run 12, SIGNOFF PASS for both configurations, all five planted faults
  caught;
- **run 15**: `bash .ci/run` on a clean clone of commit 8cd5fa9 (the gap and fade rows, the
  trapezoidal rule, CF 0.608 pF, the injection pair at 2.25 mA idle): the README's and the datasheet's
  tables;
- **records**: the targets of doc/records.md, with their commits there;
- **carrier sequencer runs**: `make seq-bench`, `seq-smoke`, `seq-netlist` and `bash flow/run.sh` on
  the sequencer and model with the carrier input, before their commit.

## Overview

purl-lock is an injection-locked power amplifier for the 2.4 GHz transmitter of a wireless sensor
node, on IHP SG13G2: +10 dBm into 50 ohm from 1.4 to 1.6 V, awake from power-down in under 500 ns. A
cross-coupled sg13_hv pair oscillates on the output balun; a parallel pair driven by the carrier locks
it to the input with -3 dBm. A cascode mirror carries the 50 uA reference to the switched tail and the
injection bias; a carrier detector tells the sequencer and the tail's driver that a carrier is there. A
SystemVerilog sequencer on the 32 MHz clock steps bias, injection and tail on, raises `ready`, and
steps them back at the end of a burst.

```
 rf_in 50 ohm -[balun_in]- inp/inn --+---------------+    +-- outp/outn -[balun_out]- load 50 ohm
                  | ct = vbinj       |               v    |                | ct = vdd
                  |          +-------v-----+    +----------------------------------------+
                  |          | carrier_det |--->| pa_core (drawn): M1/M2, M3/M4 + S3/S4, |
                  |          +-------^-----+ |  | CN3/CN4, RT, M5 + S5; tail_on =        |
                  |                  | ibd   |  | tail_en AND inj_en AND carrier         |
                  |                  |       |  +----^------^---------^------------------+
                  +--------------+   |       |       | vgt  | vt      | tail_en, inj_en
  iref 50 uA ---> pa_bias: mirror copying vt, injection replica, filters <-- bias_en
  clk, rst_n, en, burst_req, carrier ---> burst_seq ---> bias_en, inj_en, tail_en; ready
```

| block | file | ports, in order |
|---|---|---|
| pa_core | cells/pa_core.spice | outp outn inp inn vgt vt tail_en inj_en carrier vdd vss vsst |
| carrier_det | cells/carrier_det.spice | inp inn vbinj ibd carrier bias_en vdd vss |
| pa_bias | cells/pa_bias.spice | iref vgt vbinj vts ibd bias_en inj_en vdd vss |
| purl_lock | cells/purl_lock.spice | vdd vss inp inn vbinj outp outn iref bias_en inj_en tail_en vsst carrier |
| balun_in; balun_out | benches/baluns.spice | rf inp inn ct; outp outn ct rf |
| burst_seq | rtl/burst_seq.sv | clk rst_n en burst_req carrier; bias_en inj_en tail_en ready |
| purl_lock_model | model/purl_lock_model.sv | in_dbm in_hz in_phase bias_en inj_en tail_en; out_dbm out_phase out_hz locked carrier idd_a |

The rows: the specification's (signoff/purl_lock.limits.toml) above the line, the project's
(signoff/purl_lock.toml, core_startup in signoff/pa_core.toml) below. A row is read at the five
corners (Corners and mismatch) unless it names its own.

| row | figure | at; corners | limit |
|---|---|---|---|
| pout; pout_mismatch | rf.pout_dbm | 2.44 GHz; tt and ff_hot_1v4, 10 samples | >= 10 dBm |
| pae; pae_stretch | rf.pae_pct | 2.44 GHz; stretch at tt | >= 20 %; >= 35 % |
| lock | rf.drift_deg | 2.40, 2.4835 GHz | <= 36 deg |
| s11 | rf.s11_db | 2.40, 2.44, 2.4835 GHz | <= -7 dB |
| pdc; hd3 (stretch) | rf.pdc_mw; rf.hd3_dbc | 2.44 GHz; tt | <= 50 mW; <= -35 dBc |
| wake, ready_in_time, ready_not_early | wake.settle_ns, ready_ns, ready_margin_ns | 2.40, 2.44, 2.4835 GHz | <= 500, <= 500, >= 0 ns |
| pdown | pdown.ipd_ua | 85 C | <= 5 uA |
| startup | freerun.startup_ns | - | <= 100 ns |
| fosc; fosc_mismatch | freerun.fosc_ghz | -; tt, ss_cold_1v6, ff_hot_1v4, 10 samples | 2.40 to 2.4835 GHz |
| model_agrees | model.pout_err_db | tt | <= 0.5 dB |
| seq_bench, seq_reset | seq.failures, unknown_outputs | once | 0 |
| flow_route, flow_setup, flow_hold | flow.route_violations, setup_slack_ns, hold_slack_ns | once | 0, >= 0, >= 0 ns |
| --- | | | |
| typical_pout, typical_lock, typical_wake | as pout, lock, wake (wake at 2.44 GHz) | tt | as those |
| stress_vds, stress_vgd | rf.vds_peak_v, vgd_peak_v | 2.44 GHz | <= 3.0 V |
| m5_rating_rf, _wake, _pdown | m5_vmax_v | 2.44 GHz; pdown at 85 C | <= 1.32 V |
| tail_current; iref_headroom | rf.tail_ma; iref_headroom_v | 2.44 GHz | 24.2 to 26.2 mA; >= 0.35 V |
| tail_loop_overshoot | tailstep.tail_step_overshoot_pct | - | <= 10 % |
| unlocked_case | rf_unlocked.drift_deg | tt | >= 360 deg |
| rereq_wake, rereq_ready, rereq_ready_not_early | wake_rereq | 2.44 GHz; tt | <= 500, <= 500, >= 0 ns |
| model_pout; model_phase | model.pout_dbm; phase_err_deg | -; tt | >= 10 dBm; <= 10 deg |
| nocarrier_pout, nocarrier_ready | wake_nocarrier.pmax_dbm, ready_rises | - | <= -30 dBm, <= 0 |
| drop_off, drop_ready | wake_carrier.off_ns, ready_lag_ns | 2.44 GHz | <= 100, <= 94 ns |
| gap_ready_fall, gap_ready_not_early | wake_carrier.gap_ready_lag_ns, gap_ready_margin_ns | 2.44 GHz | <= 94, >= 0 ns |
| late_wake, late_ready, late_ready_not_early | wake_carrier.settle_ns, ready_ns, ready_margin_ns | 2.44 GHz | <= 500, <= 500, >= 0 ns |
| pdown_iref | pdown.ipd_iref_ua | 85 C | <= 5 uA |
| core_startup | core.startup_ns | tt, ss_hot, ff_cold | <= 100 ns |

Devices: sg13_hv but the thin-oxide tail M5. The kit's SOA bound, 3.0 V on |Vds|, |Vgd| and |Vgs|,
is the budget at every corner, transients included (design runs, commit b76f691: 2.59 V Vds at
ss_cold_1v6, 2.20 V Vgd at ff_hot). Every device is written as drawn, one cell's w and ng with m
cells: the kit's PSP models charge gate, bulk and well resistance once per instance (doc/failures.md,
note 32).

### Interface condition

The tail's driver is on only while tail_en, inj_en and carrier are all high; the sequencer raises
tail_en only with the carrier seen, drops ready then tail_en when it is lost (Burst sequencer), and
drops the tail one count before the injection at a burst's end. So the core drives the load only with
a carrier present and injected. The rows nocarrier_*, drop_* and late_* say what the load and ready do
with no carrier, a lost one and a late one. The datasheet states the condition.

## pa_core

The RF core, drawn (Layout). Its job: oscillate at f_free inside the band at every corner, lock to the
carrier, carry a regulated tail, and switch injection and tail at the sources so that the bias nodes
charge once. Sizes (reasons beside the devices in cells/pa_core.spice):
- M1/M2, 13 cells of 2 x 10 um: the tail at ss_hot with vt at 0.13 V (doc/failures.md, note 11).
- M3/M4, 5 cells of 2 x 10 um, 2.25 mA each idle (pa_bias's replica), about 3 mA locked; S3/S4 10 cells, ~17 ohm on, separate so that the sources stay
  independent. CN3/CN4 (~33 fF, M3/M4's Cgd) neutralise the drains' feedback to the gates; RT (~3 kohm
  rppd) sets the input conductance balun_in matches.
- M5, thin oxide, 120 cells of 2 x 3 um / 0.3 um, in triode with vgt at most ~1.05 V; S5, 120 cells
  of 2 x 15 um, ~0.9 ohm (25 mV at 25 mA), its sources on the tail's own ground pin vsst.
- Drivers, hv CMOS: tail_on = tail_en AND inj_en AND carrier, a NAND3 (XNA1-3, XPA1-3) and an
  inverter into S5's ~5 pF (~3 ns edges); inj_on, two inverters into ~0.6 pF.

### Tail and headroom

No hv tail stays saturated at 1.4 V (doc/failures.md, notes 10 and 11), and a tail that follows the
corner drags the swing and f_free with it (design review R12), so the tail is a regulated current: M5
in triode, copied by pa_bias's 8-finger reference at the tail node's voltage. M5's terminal voltages
stay under 1.32 V, 1.1 x its rating (m5_rating_*; design review R31).

| quantity | budget | design runs, commit b76f691 (rf, 2.44 GHz) |
|---|---|---|
| tail current | 25.2 mA at tt, +-4 % (tail_current) | 25.09 (ss_cold_1v6) to 25.68 mA (ff_hot) |
| drain trough (trough_v) | >= 0.5 V at 1.4 V | 0.51 V (ss_hot) to 0.71 V |
| M5's terminal voltages (m5_vmax_v) | <= 1.32 V | 0.56 to 1.05 V |
| supply current at tt | <= 31 mA | 31.5 mA: Pdc 47.2 mW of 50 |

PAE of a current-switched pair is near (1 - balun loss) x (I_T / I_dd) x V_diff / (pi vdd): at a fixed
tail it falls as 1/vdd, so ff_hot has the least (run 10: 22.88 %).

### Frequency plan

No trim: f_free must sit inside 2.40 to 2.4835 GHz, well inside the lock range, at every corner and
over mismatch. balun_out's inductors centre it; the devices' share of the tank, whose hv gate oxide
moves +-4 % from slow to fast, spreads it.

| quantity | budget | design runs, commit b76f691 |
|---|---|---|
| f_free at tt | 2.442 GHz | 2.4424 GHz |
| f_free, five corners | 2.442 +- 38 MHz | 2.4097 (ff_hot_1v4) to 2.4720 GHz (ss_cold_1v6) |
| f_free, 10 samples at ss_cold_1v6 and ff_hot_1v4 | inside the band | 2.4071 to 2.4775 GHz |

The levers (doc/failures.md, note 33): fixed capacitance in balun_out, the 8-finger tail reference (a
per cent of tail moves f_free -2.4 MHz), balun_out's CF set on the extracted core. Supply and
temperature terms are made smaller by the tank, not cancelled (note 38).

### Injection and lock range

    df_L = f0 / (2 Q_L) x K / sqrt(1 - K^2),   K = I_inj,1 / I_osc   (Adler)

| quantity | budget | design runs, commit b76f691; records |
|---|---|---|
| lock at the band edges | drift <= 36 deg | 0.0002 to 4.24 deg (most at ss_hot) |
| half-range | >= 2 x the larger band-edge offset | make lockrange: met at all five corners, ff_hot_1v4's upper at least 147.8 MHz against 142.7 (doc/records.md, Lock range at every corner, commits 78e2870 and 91ecad4) |
| S11 | <= -9 dB (limit -7) | -10.15 (ff_hot_1v4, 2.4835 GHz) to -18.0 dB |

## Carrier detector

cells/carrier_det.spice, schematic. Its job: tell the tail's driver and the sequencer that a carrier
is at the injection gates, so that the core never drives the load unlocked (design review R29):
detect -3 dBm with margin at every corner and over mismatch, never fire on the core's own swing, and
draw only leakage with bias_en low.

- **Rectifier.** Two 1 um / 1 um hv source followers on inp and inn share a 0.1 pF hold capacitor
  (vpk) and a 2 uA sink: vpk follows the larger gate less a Vgs, about 4 fF on each gate. A replica of
  four such devices on vbinj, the gates' common mode, at the same current density gives vr, vpk with
  no carrier, so the threshold tracks Vth, supply and temperature.
- **Threshold and hysteresis.** 5 uA from the reference through two rppd in series above vr set the
  comparison point vref: 0.150 V of rectified swing to detect (about 0.75 V differential on the gates
  at tt), 0.116 V to release (about 0.57 V); while the output is high a switch shorts the upper
  resistor, which is the hysteresis. The threshold is the reference's current times rppd, so it
  moves with rppd's corners and temperature coefficient.
- **Comparator.** A pmos pair (8 um / 0.5 um, weak inversion) with an nmos mirror load, 10 uA tail,
  into a 5 uA second stage, two inverters and a three-input NAND with bias_en and a wake blanking
  signal rd, which rises about 10 ns after the bias is up, so the comparator's settling never reaches
  the output. The output inverter drives the core's NAND3 and the sequencer's input (~60 fF).
- **Bias.** pa_bias sends 5 uA (ibd, a 0.025 x copy of its pmos mirror); every current in the
  detector is a copy of it. With bias_en low pa_bias's mirror is off, and the detector's switches
  hold every gate line at its rail and the output low.
- **Power-down nodes.** With bias_en low vpk, vr and cs are grounded (vt1 and vref with vr through
  RT1 and RT2), so the followers, the replica, the sinks and the pair sit at Vgs 0 or Vds 0. The
  rectifier's drains go through a header (4 um / 0.4 um pmos, ~2.5 kohm, 5 mV at the 2 uA sink), off
  with bias_en low, and its drain vdr is grounded too: with vpk grounded and the drains on vdd, a
  carrier at the gates in power-down drew a rectified current through the followers (0.07 uA at tt,
  85 C, -3 dBm; doc/failures.md, note 53). Left to leakage: the output NAND's stack nodes nd and ne.
- **Release margin (design review R39).** With the carrier gone the core's own swing still reaches
  the gates through the injection pair's residual Cgd less CN3/CN4. The release threshold must sit at
  least 10 dB above that feedthrough; the carrier bench measures both (release_margin).
- **Release against the lock's loss (design review R42, R44).** Fading, the detector must fall while
  the core is still locked, at least 1 dB above the carrier at which a core whose tail runs on first
  beats, and stay low as the fade goes on once the tail has stopped. Locked, the core's own
  feedthrough adds to the gates' swing at the band edge above f_free (about 0.4 dB at 2.4835 GHz,
  ff_hot_1v4: the release comes later) and takes from it at the edge below (about 0.6 dB at 2.40 GHz,
  ss_cold_1v6: the swing rises when the tail stops). So the hysteresis cannot be cut to buy the
  margin: a smaller one hardly moves the release at the far edge above f_free, and under ~0.6 dB it
  refires at the edge below. The margin comes from the lock's reach: pa_bias's injection replica
  sets M3 and M4 at 2.25 mA idle (note 51). The threshold's mismatch, about 0.4 dB of sigma at
  ff_hot_1v4, is spread over every stage and pa_bias's copy XMPD; four times the area would load the
  injection gates (the followers) or slow the wake (the mirrors on ibd and pb), so it stays (note 54).
- **Timing.** The rise is a few ns (the followers charge vpk at once); the fall is set by the sink
  discharging the hold capacitor below vref, about 20 ns, then the core's tail stops at once through
  its NAND3, and the load falls under -30 dBm a few ns later.

The carrier bench at 2.44 GHz, run 12 (extracted core; the feedthrough is the extracted core's):

| corner | turns on at | releases at | hysteresis | gates on / off, V pk diff | feedthrough, V | release margin | rise / fall | load off after the loss | current |
|---|---|---|---|---|---|---|---|---|---|
| tt | -6.58 dBm | -8.89 dBm | 2.31 dB | 0.743 / 0.564 | 0.114 | 13.9 dB | 6.2 / 17.7 ns | 22.0 ns | 37.1 uA |
| ss_hot | -5.88 dBm | -8.30 dBm | 2.42 dB | 0.847 / 0.633 | 0.149 | 12.6 dB | 8.5 / 19.5 ns | 25.0 ns | 36.0 uA |
| ss_cold_1v6 | -7.91 dBm | -10.26 dBm | 2.35 dB | 0.619 / 0.470 | 0.089 | 14.4 dB | 4.8 / 16.8 ns | 20.9 ns | 37.4 uA |
| ff_hot_1v4 | -5.39 dBm | -7.69 dBm | 2.30 dB | 0.863 / 0.654 | 0.137 | 13.6 dB | 8.5 / 17.5 ns | 22.2 ns | 37.1 uA |
| ff_hot | -5.93 dBm | -8.07 dBm | 2.14 dB | 0.777 / 0.603 | 0.079 | 17.6 dB | 6.9 / 14.6 ns | 18.7 ns | 37.8 uA |

The fade bench (commit cc58b4f; turn-on on the fade bench's 0.04 dB/ns ramp, release on the 0.015
dB/ns fade, beat the tail-on copy's; "none" is no beat down to 2 dB under the release, read as a margin
of at least that; no refire anywhere):

| corner | fin | turns on at | releases at | first beat | margin |
|---|---|---|---|---|---|
| tt | 2.40 GHz | -6.80 dBm | -9.42 dBm | none to -11.42 | >= 2.00 dB |
| tt | 2.4835 GHz | -6.58 dBm | -10.11 dBm | none to -12.11 | >= 2.00 dB |
| ss_hot | 2.40 GHz | -6.09 dBm | -8.67 dBm | none to -10.67 | >= 2.00 dB |
| ss_hot | 2.4835 GHz | -5.88 dBm | -9.53 dBm | none to -11.53 | >= 2.00 dB |
| ss_cold_1v6 | 2.40 GHz | -8.05 dBm | -9.83 dBm | none to -11.83 | >= 2.00 dB |
| ss_cold_1v6 | 2.4835 GHz | -7.83 dBm | -11.29 dBm | none to -13.29 | >= 2.00 dB |
| ff_hot_1v4 | 2.40 GHz | -5.70 dBm | -8.85 dBm | none to -10.85 | >= 2.00 dB |
| ff_hot_1v4 | 2.4835 GHz | -5.44 dBm | -8.63 dBm | -9.88 dBm | 1.25 dB |
| ff_hot | 2.40 GHz | -6.30 dBm | -8.86 dBm | none to -10.86 | >= 2.00 dB |
| ff_hot | 2.4835 GHz | -6.07 dBm | -8.81 dBm | none to -10.81 | >= 2.00 dB |

Over mismatch, 10 samples at 2.4835 GHz, ff_hot_1v4: margin 0.32 to 1.78 dB, mean 0.94, sigma 0.40,
7 samples under 1 dB (fade_margin_mismatch_high, signoff/pending; note 52); release sigma 0.30 dB,
beat sigma 0.33 dB, turn-on margin 2.35 to 3.15 dB, no refire. The 2.40 GHz, ss_cold_1v6 samples
were not run.

With M3 and M4 at 1.125 mA (commit f40375e): 2.4835 GHz, ff_hot_1v4, release -7.70, beat -7.57 dBm,
-0.13 dB; 2.40 GHz, ss_cold_1v6, -9.38 and -10.51 dBm, 1.14 dB. After the change the carrier bench at
2.44 GHz read det_on_margin 2.55 dB and release_margin 13.62 dB at ff_hot_1v4, 2.98 and 12.71 dB at
ss_hot; rf at tt, 2.44 GHz: Pout 11.31 dBm, PAE 26.44 %, Pdc 49.19 mW (limit 50), S11 -13.08 dB;
rf at ff_hot_1v4, 2.4835 GHz: Pout 10.45 dBm, S11 -10.06 dB; freerun at ff_hot_1v4: f_free 2.4116 GHz.

On the schematic core the feedthrough read 0.008 to 0.080 V (detector design runs, `signoff sim
... carrier --schematic` at the five corners): the extracted core's wiring couples the drains to the
gates, which takes the release margin from 18.6 to 12.6 dB at ss_hot. The model's detector (DET_ON_DBM
-6.7, DET_OFF_DBM -9.1, DET_RISE_S 5.5 ns, DET_FALL_S 18.7 ns) came from that schematic run at tt,
within 0.2 dB and 1 ns of run 12's.

## pa_bias

Schematic. Its job: copy iref into the tail's gate vgt, the injection bias vbinj and the detector's
5 uA (ibd), settle within the bias step, and draw leakage only when disabled.

```
iref -> MN0 diode -MN1 4x-> MP0 (pg, 200 uA) -+- MP1 838 uA -> g -RG-> vgt     g: MC over MR over XSR
  +-> MS (9.6 uA at y)                         +- MP2 9.6 uA -> vc (MB)        y: MB's source, on vt
                                               +- MP3 225 uA -> vj -RJ-> vbinj    through RF/CF
                                               +- MPD 5 uA -> ibd
```

- Tail reference MR, 8 fingers of M5 over 8 of S5: tail sigma ~0.8 %, against 2.2 % with one (design
  review R27). MB at MC's current density with its source on y makes MC hold MR's drain at v(vt), so
  MR sees M5's voltages and the tail is 30 x 838 uA = 25.1 mA, saturated or not (doc/failures.md,
  notes 13 and 14); MS sinks MB's current so RF carries none. The loop's DC gain is below one.
- MN1 feeds MP0 4 x iref so that pg, ~22 pF, slews in ~70 ns. Replica MJ, one finger of M3 over a
  fifth of S3 at 225 uA: vbinj tracks M3's threshold, and M3 and M4 idle at 2.25 mA each. Two fingers
  (1.125 mA) lost the lock at -7.57 dBm at 2.4835 GHz, ff_hot_1v4, as the detector released (Carrier
  detector, release against the lock's loss; doc/failures.md, note 51).
- Filters: RG ~2 kohm, CG ~0.5 pF at g; RF 0.7 kohm, CF 3 pF keep 2 f0 off y; RJ ~1 kohm, CJ ~3 pF.
- bias_en low: every pmos off, vgt, vbinj and vc grounded. inj_en is unused: a charge boost disturbed
  the mirror (note 7). The sources between the copies and their open switches have small switches
  of their own: s1 and ss to vdd (MN1 at Vds 0 to pg, which XPU holds at vdd; MS at Vgs iref - y,
  -0.16 V at ss_cold_1v6 with the reference left on, the least), sj, sr and x to ground (MJ, MR and MC
  at Vds 0, their gates and far terminals grounded). Pulled down, s1 would let MN1 draw from pg
  whenever the reference is left on. Before them these nodes were set by leakage alone, and the wake
  benches' operating point converged only through ngspice's transient fallback (note 53).
  In run 16 the fallback was left in two runs of 55 of the carrier and fade benches, mismatch samples
  at ss_cold_1v6, -40 C, both at an operating point of the enabled circuit with the tail on: Newton's
  homotopies miss the cross-coupled pair's balanced point there, which the transient op then finds;
  each sample's turn-on agrees with the same sample's in the other bench, whose operating point
  converged directly (sample 6: 3.73 dB of margin in carrier, 3.84 dB in fade; sample 5: 4.43 and
  4.54; the fade bench reads the turn-on at 2.40 GHz, the carrier bench at 2.44).

| quantity | budget | measured |
|---|---|---|
| iref pin below vdd | >= 0.35 V | 0.56 V (ss_hot) to 0.86 V (design runs, commit b76f691) |
| block current | ~1.3 mA | - |
| vgt, vbinj within 2 % | 188 ns (Wake-up sequence) | wake rows |
| disabled, iref off or on | leakage | pdown, pdown_iref |

## purl_lock (top level)

cells/purl_lock.spice joins pa_core, pa_bias and carrier_det, the detector's output on the core's
carrier input and on the carrier port for the sequencer. The benches include it; the configuration
lists only the leaves.

Disabled, every node has a defined state but a few stack nodes, each between two off devices whose
gates sit at or below both of their sources: pa_core's st (M5 over S5), s3 and s4 (M3, M4 over their
switches) and na, nb (its NAND3), and the detector's nd, ne. Whatever they float to (0.01 to 0.95 V
in the operating points, the most at ss_cold_1v6), no device around them turns on, and M5's largest
terminal voltage is its Vgd, vt - vgt, which st does not set. A carrier in power-down lifts M3's and
M4's gates above s3 and s4 only until it has charged them to its peak less a Vth (the pdown bench's
settling residue). vt sits at outp less the Vgs of M1 and M2 at leakage (1.07 V at ss_cold_1v6 to
1.21 V at ff_hot), y on it through RF. The disabled circuit's operating point converges directly or
through gmin stepping, never through ngspice's transient fallback: .op at the five corners, the
reference off or on, and the wake runs at tt, ss_hot and ff_hot (doc/records.md, Power-down nodes).

## Output network and tank

The baluns are bench fixtures (benches/baluns.spice), never drawn: coupled inductors with k = 0.8, every
L and C with the series resistance of Q = 10 at 2.44 GHz, scaled together by the parameter fx (make
fixture). Such a balun passes about 1 - Q_L/Q_U of the drain power, so the tank runs at a low loaded Q.
- balun_out: halves 0.799 nH, secondary 1.422 nH, 1.15 pF on the secondary, 0.608 pF (CF) across the
  drains. Fixed capacitance here, not in the core, as a cap_cmim would carry its corners' +-10 % into
  f_free; fixture values with no spread, as the datasheet says.
- balun_in: 4.7 nH primary, two 23 nH halves, matching 50 ohm to RT, the gates and the pair's large-signal
  admittance; 23 nH gave the best S11 of 20 to 38.5 nH (schematic, tt and ff_hot_1v4; note 33).

| quantity | budget | design runs, commit b76f691 |
|---|---|---|
| balun loss, every fixture part | <= 1.5 dB | run 12: 1.67 to 1.70 dB, missed (CF's Q-10 resistor, 8.6 % of the drain power, was left out of the count until then; Pout and PAE always included it; signoff/pending) |
| drain swing, locked (vd1_v); free-running | set by the tail | 1.76 (ff_hot_1v4) to 1.93 V; 1.48 to 1.53 V |
| Pout, 2.44 GHz | >= 10.2 dBm | 10.61 (ff_hot_1v4) to 11.44 dBm, 11.09 at tt |
| PAE, 2.44 GHz | >= 20 % | 22.9 % (ff_hot) to 26.7 % |

## Burst sequencer

rtl/burst_seq.sv, one module on the 32 MHz clock; N_BIAS = 6, N_INJ = 1, N_TAIL = 3 counts.

**Forward.** With en and burst_req seen high: bias_en, then inj_en N_BIAS counts later, tail_en N_INJ
after that, ready N_TAIL after that. **Step back.** With either seen low, from any state: ready,
tail_en, inj_en, bias_en, one count apart. **Re-request.** A request seen during the step back goes
forward from the present step; each dropped enable rises after the delay that precedes it, kept ones
stay. **State.** The outputs are a thermometer code, bias_en >= inj_en >= tail_en >= ready, one flop
changing a count, decoded so that any code returns to one within a count; a counter holds the counts
left.

**Carrier.** `carrier` (asynchronous, low with bias_en low) passes its own two-flop synchroniser on the
gated clock, not the clock gate. Both flops are cleared asynchronously while the detector is low (their
clear car_n is rst_n AND carrier) and set again only through both flops on the clock, so every low of
the detector, however short, is seen at two edges at least. car_n is written with always_comb, which
the language runs once at time zero after every always_ff has started (Icarus: in the first inactive
region): its first value is an event, so a carrier low from power-up clears these flops and the ready
pin in RTL simulation as it does on the chip, and rst_n low, which holds car_n low, finds them clear
whatever the carrier does, though a reset with the carrier already low makes no edge on car_n (note
56). At bias + injection with no carrier seen the sequencer holds, its counter at N_INJ; tail_en rises
N_INJ counts after the later of inj_en's rise and the first edge of the present run of seen carrier,
ready N_TAIL counts later with the carrier seen at every count. **Ready with the tail (design review
R41).** The core's tail stops at once when the detector falls (its NAND3 takes carrier itself), so the
ready pin falls with it: the pin is a copy of the fourth step (rdy) on a flop cleared by the same net,
low within a clear-to-Q of the detector's fall (0.3 to 0.45 ns at the slow corner into 20 fF, under 0.6
ns with the AND). The step back runs on rdy as before: rdy at the first edge after the fall, tail_en a
count later (the synchroniser still clear at that edge, so tail_en always falls), and a hold at bias +
injection while the request stands; the carrier's return, seen at its third edge, goes forward as a
late carrier does: tail_en N_INJ counts later, ready N_TAIL after that, so never before the tail's
whole count. A carrier present at the request edge is seen before E9, so the forward latency is
unchanged. ready stays a flop output: it changes only at a clock edge or falls at the clear, so it
cannot glitch (it leaves the chip as a flag; nothing on chip reads it), and at the clear's release it
loads 0 (no fourth step with the carrier unseen), as car_s2 loads the still-clear car_s1: only car_s1
can go metastable, with a count to settle. The one race, the detector falling as ready rises at an
edge, ends low: the clear holds for the detector's shortest low (DET_RISE_S, 5.5 ns in the model), far
over the flop's clear pulse.

**Latency.** E1 is the first clock edge after the request edge, D1 after the detector's edge.

| event | edge | counts |
|---|---|---|
| request seen, bias_en | E3 | 2 to 3 after the request edge |
| inj_en; tail_en; ready | E9; E10; E13 | 8 to 9; 9 to 10; 12 to 13, <= 406.25 ns |
| carrier seen; tail_en, ready with a late carrier or back after a gap | D3; D3 + 1; D3 + 4 | 2 to 3; 3 to 4; 6 to 7 after its rise |
| ready low; rdy low; tail_en low, carrier lost | the fall; F1; F2 | < 0.6 ns; 0 to 1; 1 to 2 counts after its fall |

F1 is the first clock edge after the detector's fall. A re-request is seen at E3 with at most 10 counts
left, so ready comes at most 13 counts after any request edge. seq-smoke (carrier high throughout,
edge 0.7 ns after a clock edge; the same at commit 34bbfaa as in the carrier sequencer runs): bias_en
2.98, inj_en 8.98, tail_en 9.98, ready 12.98 counts (405.6 ns); after a re-request 12.66.

**Clock gating.** Every flop runs on a clock from the kit's gate sg13g2_lgcp_1, enabled by en, either
stage of en's synchroniser, or any enable: idle with en low, only the gate sees the clock (its
switching, not leakage, was the power-down cost: doc/failures.md, note 26). en alone reaches the gate,
so its rise restarts the clock, and no state stops its own clock. The latch is transparent while clk
is low, so the first gated edge is E1; a metastable latch resolves in the 15.6 ns high phase, when
only the first synchroniser stages can load. A runt first pulse may let the carrier's second stage
load a stale first stage, read only six or more counts later; a detector high pulse shorter than a
count may be missed, a low one never (it clears the synchroniser). **Reset.** rst_n clears every flop
at once (the carrier's three through car_n); its release needs no synchroniser, as nothing is
requested until en has passed both stages.

**In ngspice.** d_cosim runs tb/burst_seq_cosim.sv in Icarus, one input vector {clk, rst_n, en,
burst_req, carrier} and one output vector {bias_en, inj_en, tail_en, ready}; bridges at vdd/2, 10 ps.
`make seq-lint` runs Icarus, Verilator -Wall and Yosys. **Self-checking bench** and reset test: the
seq bench (How each row is measured).

**Synthesised netlist** (`make seq-netlist`): 66 cells, 14 sg13g2_dfrbpq_1 (three on the carrier's
clear, an sg13g2_and2_1 of rst_n and carrier), one sg13g2_lgcp_1, 1179 um2 on the typical 1.5 V Liberty
(commit 04b68e5; equal on every named net to commit 34bbfaa's 69 cells, note 56). flow/seq_spice.py
writes build/seq/burst_seq.spice, `burst_seq clk rst_n en burst_req carrier bias_en inj_en tail_en
ready vdd vss`, each cell's pins in the kit's `.subckt` order (it stops on a mismatch, a constant on a
pin or a missing cell), with the kit's cell subcircuits: the pdown bench's sequencer.

**Flow** (flow/run.sh with config.mk, constraint.sdc, make_tracks.tcl, fastroute.tcl): the stock
OpenROAD flow, platform ihp-sg13g2, on two cores; slow (1.35 V, 125 C) and fast (1.65 V, -40 C)
corners, both repaired; 31.25 ns clock, 0.25 ns setup and 0.05 ns hold uncertainty (note 27); 5 %
derate; en, burst_req, carrier false paths; outputs 20 % of the period into 20 fF; hold margin 0.1 ns;
clock-tree clusters of 8. Its `make lvs` fails as installed. Commit 34bbfaa (76 s): route_violations 0,
setup 24.0365 ns (bias_en to its port, slow), hold 0.1103 ns (inj_en to rdy, fast); from rst_n,
recovery 24.32 ns (car_s2, through the carrier's AND) and removal 6.17 ns (cnt[0]), slow; 14 flops,
3 hold buffers. Run 19 (commit 088dd53, this netlist): 0, 24.0279, 0.1221 ns. Carrier sequencer
runs (53 s): 0, 24.0632, 0.1348 ns, 13 flops. Run 10, before the carrier input: 0, 24.03, 0.106 ns.

### Wake-up sequence

From the request edge, 31.25 ns a count; the enables act at the sources, so vgt and vbinj charge once.

| step | counts | budget |
|---|---|---|
| synchronisers, clock gate | <= 3 | <= 94 ns |
| bias_en: vgt and vbinj within 2 % | 6 | 188 ns |
| inj_en: injection on | 1 | 31 ns |
| tail_en: locked, within 1 dB at all three fin | 3 | 94 ns |
| ready | <= 13 | <= 406 ns, >= 90 ns to spare |

Run 10: settle 326.1 to 339.2 ns (worst ss_hot, 2.40 GHz), ready 406.1 ns, margin 66.95 ns or more.
vgt droops when S5 closes, as the reference follows the tail node, and recovers within the tail step.

## Model

model/purl_lock_model.sv, one module with real ports, for the chip's simulations; parameters in
model/params/CORNER.svh (define PURL_PARAMS, default tt), written by model/model_fit.py from the model
bench's block runs (`make model-params`). The detector's four module parameters default to
DET_ON_DBM -14, DET_OFF_DBM -17, DET_RISE_S and DET_FALL_S 20 ns, to be set from the detector's
measured band. Explicit Euler, DT = 0.1 ns; a = 10^((in_dbm + 3) / 20), b the bias state:

| quantity | equation |
|---|---|
| detector | carrier rises once in_dbm has stayed above DET_ON_DBM for DET_RISE_S, falls once below DET_OFF_DBM for DET_FALL_S, holds between; low, timers cleared, while bias_en is low |
| tail | tail_on = tail_en AND inj_en AND carrier |
| lock strength, injection | w_L = W_L a b, K = K_INJ a, while inj_en, else 0 |
| phase (Adler) | dphi/dt = 2 pi (f_in - f_free) - w_L sin(phi) while tail_on, else phi = 0 |
| bias; envelope | db/dt = (bias_en - b) / tau_bias; dA/dt = (A_ss - A) / tau_osc, A_ss = b A_osc (1 + K cos phi), b A_osc K with injection alone |
| outputs | out_dbm: A^2 / (2 R_d) less the balun loss; out_phase = in_phase + PH_REF - phi; out_hz: f_in locked, else the mean beat |
| idd_a | I_PD + b [(I_BIAS - I_PD) + inj_en (I_INJ - I_BIAS) + tail_on (I_LOCK - I_INJ)] |

`locked`: tail on, |dw| <= w_L, phi within 20 deg and A within 1 dB of their locked values, the
wake bench's bounds. The fit takes f_free, A_osc, tau_osc from freerun, PH_REF from rf at f_free, K,
w_L, the loss and I_LOCK from rf at 2.40 GHz, the bias figures from biasstep, I_PD from pdown (85 C,
carrier off), none from the compared runs; it refuses a run not locked, off Adler's stable branch, a
bias still moving, w_L DT > 0.25 (notes 23 and 24).

The fit (design runs, commit b76f691); w_L / 2 pi at -3 dBm; wake from bias_en to `locked`:

| corner | f_free GHz | A_osc V | K | w_L / 2 pi MHz | tau_osc ns | tau_bias ns | R_d ohm | Pout 2.44 GHz | phase 2.4835 GHz | wake ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.4424 | 1.535 | 0.239 | 103.5 | 2.93 | 35.1 | 99.9 | 11.28 dBm | 92.7 deg | 224.6 |
| ss_hot | 2.4377 | 1.518 | 0.207 | 83.2 | 5.06 | 32.4 | 100.2 | 10.94 dBm | 86.9 deg | 229.0 |
| ss_cold_1v6 | 2.4720 | 1.554 | 0.301 | 113.2 | 2.00 | 37.1 | 99.5 | 11.75 dBm | 111.9 deg | 222.6 |
| ff_hot_1v4 | 2.4097 | 1.515 | 0.188 | 93.6 | 4.87 | 32.1 | 100.2 | 10.71 dBm | 62.4 deg | 228.6 |
| ff_hot | 2.4168 | 1.519 | 0.214 | 97.3 | 3.72 | 34.1 | 100.2 | 10.96 dBm | 74.8 deg | 226.2 |

Against the transistors at tt: Pout 11.282 against 11.085 dBm, 0.198 dB (model_agrees); phase at
2.4835 GHz 92.69 against 94.25 deg, 1.56 deg (model_phase); at the other corners (design runs, before
the bench compared at tt alone) 0.099 to 0.316 dB and 0.17 to 8.26 deg. K comes from 2.40 GHz, so Pout at 2.44 GHz tests K 40 MHz away and the phase at 2.4835 GHz
tests w_L (design review R10; note 37). The transistors lock further than w_L (doc/records.md).

Tests: tests/cases/model_check.sv, 39 known answers, 14 of them the detector's (the seven earlier
copies set it to -40/-43 dBm to test Adler's equation alone); the model at each corner's fit with
-20 dBm at both band edges, below the detector's threshold: none of the ten locks; model_fit and
model_sweep tests in measure-test; `make model-test` adds a Verilator lint.

## Layout

layout/pa_core.py (klayout.db, the kit's PCells) draws the core, 105.7 x 236.0 um with the NAND3
driver (`make -B build/extracted/pa_core_merged.spice`). From the top: outp, outn on TopMetal1 trunks,
CN3/CN4 beside inp/inn; the M1/M2 row interleaved ABBA, M1's drains up to the outp bus, M2's down to
outn's, each gate on the other drain's bus, vt on a Metal3 to Metal5 bus; RT, the M3/M4 row and
S3/S4; the tail rows, M5 and S5 units alternating, S5's sources on vsst trunks to the bottom edge,
apart from vss; the drivers; ptap1 rows, and a ptap1 column each side of the M3/M4 row, whose middle
lies over 20 um from the tie rows above and below it; every port labelled on metal. `signoff run
signoff/pa_core.toml` checks DRC, LVS (Magic, netgen) and core_startup.

Latch-up (LU.b): every part of N+ Activ outside NWell lies within 20 um of a substrate tie. The kit's
deck, as the sign-off runs it, passes an N+ polygon if any part of it is within reach; `make layout`
therefore runs layout/latchup.py on the GDS, which grows the ties (P+ Activ outside NWell) in 0.5 um
octagonal steps until no part of N+ is left, and deletes the GDS past 20 um. The present drawing:
15.5 um, the farthest parts the top edge of the M1/M2 row (15.4 um from the tie under it) and the
M3/M4 row's middle 15 um from the columns (note 57).

Magic's one device a finger, ~650 devices, simulates 10 to 13 times slower (note 21). `make extracted`
runs `signoff extract` and layout/merge_fingers.py, which writes build/extracted/pa_core_merged.spice:
each device as the schematic draws it (one cell's w, ng, m and junction areas) with every wiring
capacitor; it stops where the fingers are not ng x m, the width is 1 % off, or l differs. Both
configurations simulate it. Drains' wiring capacitance (Magic, the present drawing as run 10's): outp
128.9 fF (44.0 to vt, 38.8 to vss, 27.7 to outn), outn 128.0 fF (46.0, 36.8, 27.7).

### Current density

Every DC path is sized for 30 mA of tail and 7 mA of injection against the SG13G2 process
specification (section 2.15, 11 years at 105 C): Metal1 1, Metal2 to Metal5 2, TopMetal1 15 mA/um;
contact 0.3, Via1 to Via4 0.4, TopVia1 1.4 mA; each piece at what it collects where it sits. `make layout` writes the 57 pieces to build/pa_core_dc.md (the same for run 10's drawing
and this one) and stops where one is over. The binding ones:

| net | piece | metal, width um | vias | mA | of limit |
|---|---|---|---|---|---|
| outp, outn | row A and B drain straps, narrow end | M1 0.30 + M2 0.36 | - | 0.64 | 85 % |
| outp, outn | row A drain strap, in the fingers | M1 0.30 + M2 0.90 | 29 Cont, 21 V1 | 1.15 | 81 % |
| st | tail M5 source stripe | M1 0.16 | 8 Cont, 11 V1 | 0.12 | 78 % |
| outp, outn; vt | row A bus, tap to its trunk | TM1 5.20 | 55 V2-V4, 15 TV1; 72 V3-V4, 15 TV1 | 15.00 | 71 % |
| vss | row C tap and trunk | M3 2.50 | 15 V2 | 3.50 | 70 % |
| outp, outn; vt; vsst | trunks | TM1 2.60 | - | 18.50; 15.00; 15.35 | 47; 38; 39 % |

## How each row is measured

Every bench is a plain ngspice deck, one thread, printing `name = number`; a post script reads what the
deck wrote. A missing, short or garbled input or a missing event fails the run. Unless named, a bench
runs cells/purl_lock.spice with the baluns, iref 50 uA, vsst grounded through VTG.

### rf

benches/rf.sp, post benches/rfpost.py; param fin. -3 dBm available from 50 ohm through balun_in, every
enable high from 0. rfpost integrates over floor(200 ns x fin) input periods ending at 300 ns: pout_dbm
(mean v(rfo)^2 / 50), pdc_mw, pae_pct ((Pout - 0.501 mW) / Pdc), hd3_dbc (20 log |V3 / V1| of v(rfo))
and hd3_dbm (the load's third-harmonic power, |V3|^2 / (2 x 50 ohm)), balun_loss_db (the power the
drains deliver into the whole balun_out, L1, L2 and CF's branch, against the load's; CF's current is
the capacitor's own vector @c.xbo.cf[i]), s11_db (waves a, b at the source port on the fundamental); drift_deg, the n-th output crossing paired with the n-th
input crossing: the output's crossings counted from half a period before the first input crossing
plus the nearest lag to half a period after the last, unequal counts 360 x the difference (notes 17,
22 and 48); stress peaks and m5_vmax_v over the run; iref_headroom_v; idd_ma; tail_ma (mean
i(VTG); not positive voids the run); trough_v; vd1_v and lock_phase_deg for the fit. Rows: pout, pae,
lock, s11, pdc, hd3, typical_pout, typical_lock, stress_*, m5_rating_rf, tail_current, iref_headroom.

### freerun

benches/freerun.sp: pa_core, pa_bias and carrier_det instantiated directly, the core's carrier input
tied high (design review R35), so that start-up and f_free stay shown. No carrier; bias and injection
on from 0, settled from the operating point; tail_en at t_ten (10 ns) with a ~1 mV kick, the run 170 ns
beyond it. Prints fosc_ghz (60 periods from 130 ns after the enable), startup_ns (to 90 % of the final
swing, the peak over the last 20 ns), swing_diff_v and stress peaks. Rows startup, fosc,
fosc_mismatch. The enable at 250 ns of the former timeline read the same figures to the digit at tt
and ss_hot (doc/records.md, The sign-off's cost, second round): nothing settles before it.

### wake

benches/wake.sp, post benches/wakepost.py; param fin. burst_seq in d_cosim, its carrier input on the
detector's output. The reference current is gated on with en at the request edge (design review R40).
The carrier has on and off edges, t_con and t_coff (2 ns ramps, a B source times the sine); here on
from 1 ns. rst_n released at 5 ns; en and burst_req rise at 15.75 ns, 0.125 ns after a clock edge;
burst_req falls at 505.75 ns, the run ends at 672 ns. wakepost takes the output's fundamental each input period, final values
over the 80 ns before the burst's end, and prints settle_ns (last period outside 1 dB or 20 deg),
ready_ns, ready_margin_ns, vgt_droop_pct, tail_without_inj_ns (0 by design), stress and m5_vmax_v.
Rows wake, ready_in_time, ready_not_early, typical_wake, m5_rating_wake.

### wake_nocarrier, wake_carrier

The wake bench with the carrier's edges moved, and a gap (t_g0 to t_g1, a second envelope source);
wakepost prints by scenario:
- no carrier (wake_nocarrier.sp, the request held to the end at 600 ns): pmax_dbm, the largest load
  power in any 20 ns window, and ready_rises. Rows nocarrier_pout, nocarrier_ready.
- late, gapped, lost (wake_carrier.sp, 865 ns): the carrier 200 ns after the request edge (215.75 ns),
  while the bias settles; settle and ready counted from it, final values over the 80 ns before the gap.
  Rows late_wake, late_ready, late_ready_not_early. A 26 ns gap after ready (450 to 476 ns):
  gap_tail_stop_ns (the tail's stop after the gap's start), gap_ready_lag_ns (ready's fall after the
  tail's stop; ready held to the loss reads the span to it), gap_back_ns (the output back within 1 dB
  and 20 deg of its swing and phase before the gap, from the carrier's return), gap_ready_margin_ns
  (ready high again less that time). Rows gap_ready_fall, gap_ready_not_early (design review R41,
  R45). The carrier lost at 745 ns, after ready's return at the slowest clock phase (703 ns at
  ss_hot), the request held: det_fall_ns; ready_lag_ns, ready's fall after the detector's; off_ns,
  from the loss to the start of the last 20 ns window above -30 dBm. Rows drop_off, drop_ready. It
  fails if the tail does not stop in the gap, ready does not rise again before the loss, or ready is
  not high at the loss.

### wake_rereq

tests/cases/wake_rereq.sp: the request dropped after ready (465.75 ns) and back three counts later
(559.5 ns); seen at 640.6 ns, after tail and injection dropped, so counted again from the bias step,
the longest case. Figures from the re-request edge; the request falls again at 1049.5 ns, the run ends at 1055 ns. Rows rereq_*.

### pdown, pdown_iref

benches/pdown.sp, one transient at 85 C, en low throughout, the sequencer's netlist at transistor level
(build/seq/burst_seq.spice) on its own supply VDDS at vdd, so that its current reads apart from the
analog one on VDD. The timeline: rst_n released at 20 ns, the clock running, carrier and reference off;
the logic over six whole clock periods from 40 ns (ipd_logic_ua, VDDS) and the clock pin's charge
(ipd_clk_ua, the charge a driver on vdd would give: the pin's signed current from each rising edge to the next fall); the -3 dBm carrier on at
230 ns; 60 ns later two windows of 49 whole carrier periods (20.1 ns each) on VDD, the second read
(ipd_analog_ua), the first its settling check (ipd_settle_ua, the second less the first); iref stepped
on at 330.7 ns with en still low and read likewise 60 ns later, less its own 50 uA (ipd_iref_analog_ua,
ipd_iref_settle_ua). ipd_ua = analog + logic + clock pin; ipd_iref_ua = the same with iref on.
enable_max_v and m5_vmax_v over the whole run, 431 ns. The step limit is 250 ps: with the carrier on the
step is the carrier's own (~11 ps, as under the former 25 ps limit), with it off the logic's clock edges
set it, so the sequencer's several hundred devices are not stepped at the carrier's rate for the logic's
190 ns. The settling residue is a charging current drawn from vdd (the injection pair's sources and the
detector's hold capacitor pumped by the carrier, iref's mirror sources after its step), so it reads
high: 0.07 and 0.09 uA at tt, 0.04 and 0.02 uA at ff_hot. Rows pdown (ipd_ua), pdown_iref
(ipd_iref_ua), m5_rating_pdown, at 85 C. Against the former two benches, each 300 ns with the carrier
from 0 (doc/records.md): within 0.03 uA (ipd_ua) and 0.06 uA (ipd_iref_ua), m5_vmax_v within 1 mV;
about 9 minutes a run, for both rows, against 12 for each. The model bench runs the same deck with the
carrier off (pav_dbm = -300), under half a minute.

### tailstep, biasstep

benches/tailstep.sp, post benches/tailpost.py: rf at 2.44 GHz, the reference stepped from 50 to 55 uA
at 200 ns; i(VTG) a period at a time gives tail_step_ma, tail_step_overshoot_pct and
tail_step_settle_ns. Row tail_loop_overshoot. benches/biasstep.sp, a block run of the model bench:
no carrier, tail off, bias_en at 20 ns, inj_en at 620 ns (note 23).

### carrier

benches/carrier.sp, post benches/carrierpost.py: one circuit, purl_lock through both baluns (its blocks
instantiated as cells/purl_lock.spice wires them, the detector's supply and bias through two ammeters
and the core's carrier input through a switch), bias settled from the operating point, in two
transients on one sample (ngspice `alterparam` and `reset`; a sample keeps its mismatch across them).

The feedthrough pass (ft=1): the core's carrier input on vdd, no carrier behind the 50 ohm source
resistance, tail_en at 1 ns and a 6 uA kick at 2 ns, 142 ns: ft_v, the gates' peak differential swing
from 100 to 140 ns, ft_det_max_v (the detector stays low on it), det_idd_ua (the detector's own supply
and bias current over that window).

The product's pass (ft=0): the detector's output on the core's carrier input. A -3 dBm carrier stepped
on at 10 ns and off at 60 ns with the tail enabled (det_rise_ns, det_fall_ns from the step to the
detector's output at vdd/2; out_off_ns, the load under -30 dBm after the loss), tail_en low at 110 ns,
then from 115 ns a ramp in dB at 0.04 dB/ns from -12 dBm, set by behavioural sources from the
detector within the run: up until 25 ns (1 dB) after the detector's output rises (-4 dBm at most),
then down; the run stops (ngspice `stop when`) 2 dB under the detector's release, 565 ns at most.
carrierpost reads the available power written beside the waveforms: det_on_dbm and det_off_dbm where
the output rises before the ramp's turn and falls after it (one edge each, or the run fails);
det_on_margin_db = -3 - det_on_dbm; det_hyst_db; det_on_v and det_off_v, the gates' peak differential
swing there. release_margin_db = 20 log10(det_off_v / ft_v). Rows det_on_margin (and over mismatch),
release_margin (and over mismatch), det_rise, det_fall, det_current.

On a ramp the detector's output lags the gates' swing by about 10 ns rising and 13 ns falling (the
comparator at small overdrive; the hold capacitor follows the ramp's envelope, 1.4 mV/ns against the
sink's 20), so det_on_dbm reads about 0.4 dB above the static threshold and det_off_dbm 0.5 dB below
it, each on the pessimistic side of its row. A steeper ramp moves each reading by that lag times the
added slope, and a 20 ps step limit moved det_on_dbm 0.19 dB and ran slower (doc/records.md), so the
slope and step stay. The ramp's start, -12 dBm, is 3 dB under the lowest turn-on of corners and
mismatch (-8.96 dBm, ss_cold_1v6, run 15): 75 ns of ramp before it. The turn 1 dB above the turn-on
lets the lag settle before the descent, which reaches the release 3.4 to 3.7 dB later; the two
passes and the ramp's turn and end read every figure as the former single transient with a fixed
-13 to -4 dBm ramp and a second circuit did, at half its cost (doc/records.md, The sign-off's cost,
second round).

### fade

benches/fade.sp, post benches/fadepost.py; param fin (the band edges). Two circuits in one transient
on one sample, one 50 ohm source each from one carrier. (a) The product, purl_lock through both baluns,
bias settled from the operating point, every enable high. (b) pa_core, pa_bias and carrier_det
instantiated directly, the core's carrier input on vdd so that its tail runs on, through its own
balun_in; tail_en at 1 ns and a kick at 2 ns, as the carrier bench's feedthrough pass. The timeline
(design review R47), the carrier's available power set by behavioural sources from (a)'s detector
within the run: a ramp up from -9.5 dBm at 0.04 dB/ns, as the carrier bench's, until the detector
rises (held as the turn-on; the tail starts then); -3 dBm for 25 ns; a step to 1 dB under that held
turn-on; 10 ns later the fade at 0.015 dB/ns; the run stops (ngspice `stop when`) once the carrier is
2 dB under the detector's last release, 700 ns at most. fadepost reads: fade_on_dbm and
det_on_margin_db (-3 less the turn-on); fade_release_dbm, the power at the detector's first fall after
the fade began; fade_refire, its rises after that (design review R44); fade_beat_dbm, where (b)'s
output-to-input phase (its rising crossings against the source's, unwrapped) first moves more than
10 deg over the next 2 ns, the power at that window's start; fade_margin_db = release - beat. No beat
by the end prints a line and reads beat as the end's power, the margin as release - end (2 dB or
more). It fails on: the detector high at the ramp's start or within 0.3 dB of it, a second edge before
the fade, no release, a step not 1 dB under the turn-on, the fade faster than 0.015 dB/ns in any ns,
an end short of 2 dB under the release, (b) moving more than 10 deg in 2 ns in the 10 ns before the
step (not locked at -3 dBm), and any missing or garbled input. Rows fade_margin, fade_margin_mismatch_low
(2.40 GHz, ss_cold_1v6) and _high (2.4835 GHz, ff_hot_1v4), fade_refire, det_on_margin_edges.
Time step: tmax 10 ps, the project's trtol 20; the step is set by the truncation error (about 7 ps
on average; tmax 20 ps took as long). trtol 60 in the deck cut the run 30 % at tt and moved the
release 0.06 dB and the turn-on 0.02 dB; not taken.

### model

model/model_bench.py, a command bench with cell = pa_core, pa_bias, carrier_det: at each corner its block decks on
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, one after another (freerun, rf at f_free and 2.40 GHz, biasstep,
pdown with the carrier off), the fit, then the model in Icarus at 2.44 and 2.4835 GHz
(tb/model_point.sv). Prints pout_dbm, the fit, the model's phase and wake at every corner; at tt alone,
the corner of model_agrees and model_phase (design review R46), also rf at those two points, run
before the fit and never read by it, and pout_err_db, phase_err_deg (180 with a reason where no locked
phase compares); elsewhere these figures are not printed. Rows model_pout (every corner; the tail-ratio
fault's row), model_agrees, model_phase. About 5 minutes a corner, 7.5 at tt.

### seq

Command bench `make -s seq-bench`. The reset test (tb/burst_seq_reset.sv): 400 cases, RTL and netlist
side by side on the kit's cell models, rst_n high at time zero and low from 2 ns for about five counts;
320 with clk running or at 0, 1, x, z, en, burst_req and carrier each at 0, 1, x, z, the carrier a net
from a constant; 80 with the carrier a variable initialised to 0, which makes no edge at or after time
zero, and clk, en and burst_req as before; then 4 counts of en low and 8 of en high with no request; an
output x or z counts in unknown_outputs, 1 in reset_high_outputs. Then tb/burst_seq_tb.sv: burst_seq
drives the model, whose carrier feeds it back; rst_n is high at time zero and low from 5 to 40 ns, and
the bench checks the thermometer code (from the first reset on), the count rule at every edge with the
synchronised request and carrier (the synchroniser cleared by the detector's fall, the ready pin behind
rdy), ready within 13 counts of the later of the request and the carrier's detection, ready low within
READY_FALL_NS = 1 ns (a clear-to-Q and the AND, under 0.6 ns at the slow corner; 0 at zero delay) of
the detector's fall and of any stop of the core's tail, ready rising only with the tail on and no
sooner than N_TAIL counts after the carrier is seen, tail and ready low and out_dbm under -30 dBm with
no carrier, the model locked within 1 dB while ready is high, weak carriers never locked. Cases: each
input at every count, short pulses, the carrier absent, weak, late, dropped and back, chattering, in
four clock phases; gaps after ready with the request held (design review R41): the detector low 6.0,
12.8 (a 26 ns gap in the carrier, as on the transistors), 18.7, 26, 31.25, 46.9, 62.5, 78.1 and 93.75
ns, its fall 0.6 to 30.6 ns after a clock edge at eight phases, 72 cases a run, each checking ready low
at the fall, back no sooner than 2 + N_TAIL counts after the detector's rise, locked within 1 dB and
within 13 counts of the carrier's return. The RTL at each corner's parameters, the netlist at tt. `make
seq-bench` on commit 04b68e5 (note 56): reset 0 and 0 (240 of the 400 cases enter with every output
unknown: with the carrier at 0 the RTL's ready pin is clear from time zero, and the netlist's on its
clear's level); 25387 checks a run, RTL and netlist, 0 failures (5 min 25 s). Only the reset test's 80
variable cases reach a carrier low with no edge: the model sets its carrier in an initial block, which
makes an edge at time zero. Gaps: ready low at the detector's fall (0 ns at zero delay), back 194.2 to
311.9 ns after it (6 to 7 counts after the detector's rise). The bench against the RTL before R41: 484
failures at tt. Carrier sequencer runs (before R41): 21036 checks a corner, 0 failures (2 min 47 s).
Rows seq_bench, seq_reset.

### flow, rf_unlocked, core

flow: `bash flow/run.sh` (Burst sequencer, Flow), route_violations, setup_slack_ns, hold_slack_ns from
the flow's reports (6_report.json, worst of both corners). rf_unlocked (tests/cases/rf_unlocked.sp):
rf at 1.90 GHz, ~540 MHz below f_free, drift_deg at least 360 (unlocked_case). core (benches/core.sp,
signoff/pa_core.toml): the drawn core alone on balun_out, ideal vgt and vbinj, carrier tied high;
core_startup. On commit b76f691's drawing: f_free 2.2988 GHz at tt, start-up 5.05 ns (tt), 9.09 ns
(ss_hot).

## Corners and mismatch

| corner | process | vdd | temp | res, cap, hbt |
|---|---|---|---|---|
| tt | tt | 1.5 V | 27 C | default |
| ss_hot | ss | 1.4 V | 85 C | wcs |
| ss_cold_1v6 | ss | 1.6 V | -40 C | bcs |
| ff_hot_1v4 | ff | 1.4 V | 85 C | wcs |
| ff_hot | ff | 1.6 V | 85 C | bcs |

ss_hot has the least headroom and slowest wake; ss_cold_1v6 the highest f_free, ff_hot_1v4 the lowest
f_free and Pout; ff_hot the least PAE, most leakage; make grid shows they bound all 27 crossings.
Mismatch: 10 fixed-seed samples; pair halves and S3/S4 are separate instances, and one instance of m
cells draws once for the device, as interleaved cells would. Options: the trapezoidal rule at reltol 3e-4,
trtol 20: f_free within 1.6 MHz of reltol 1e-5, where gear at the former 1e-4 read it 7.8 MHz low, and
half gear's steps (doc/records.md, Time step; doc/failures.md, note 50). Gear at looser tolerances
put a 0.09 V step on M5's terminal voltages. A capacitor's current rings from step to step after an
edge under this rule: a current is read signed over whole periods or edges, never rectified.

## Planted faults

Patches in tests/faults/, each opening by saying it is a deliberate test bug, with a `[[fault]]` entry:

| fault | part | caught by |
|---|---|---|
| cross-coupled gates tied to their own drains (`make extracted`) | pa_core | spec:startup |
| a tail finger's drain contact dropped (`make layout`) | layout | lvs, signoff/pa_core.toml |
| MP1 at 265 fingers for 335 (`make extracted`) | pa_bias | spec:model_pout |
| ready one count early | burst_seq | spec:seq_bench |

The tail slip, by hand on the schematic: tail 25.1 to 19.9 mA, Pout 9.58 dBm at tt, still locked, so
the model follows it and its own Pout catches it (note 25). ready_early at commit 34bbfaa (the patch
regenerated at the new lines, applied to a copy of the tree): 481 failures a run, 2886 over the six;
carrier sequencer runs: 407 a run. The detector's stuck-high fault comes with it (signoff/pending).

## Records

Outside CI (doc/records.md, with commits); `signoff sim` exits 1 on any missed row and the scripts
judge the runs.
- `make lockrange CORNER=C`: rf from 2.20 to 2.70 GHz and freerun; benches/lockrange.py prints the
  unbroken locked run around f_free against twice the larger band-edge offset; `lockrange-table`.
- `make grid` (tests/cases/grid.toml): the 27 crossings of process, supply and temperature; freerun,
  rf, wake, or pdown at the 85 C ones. Commit c3e2204: f_free 2.4122 to 2.4733 GHz, Pout 10.47 dBm
  or more, settle 333.0 ns and pdown 1.65 uA at most, every row held (doc/records.md).
- `make fixture`: both baluns' L and C at 0.98 and 1.02 (design review R28, R37). Commit 1aca4d8:
  drift 0.162 deg at most at the band edges.
- `make perfinger` (tests/cases/perfinger.toml): merged against Magic's own netlist at tt,
  benches/perfinger.py failing past 10 MHz or 0.2 dB. Commit 5f227dd: +6.1 MHz, +0.082 dB (its
  per-finger rf runs by hand, past signoff's time-out; doc/records.md).
- `make fsens`, `make model-sweep` (model/model_sweep.py), `make seq-train`, `make seq-smoke`, and
  `make typical` (benches/typical_table.py). benches/runfigs.py tables saved `signoff sim` outputs; a
  missing figure reads [n] with its reason and exits 1.

## Datasheet

doc/datasheet.md: hand-written parts and tables between two markers that doc/datasheet.py writes
(`make datasheet DS_RUN='run N, commit C, date'`, from a run's spec/values.csv). Each row at each
`at` point: min, tt and max over its corners, limit, met; mismatch rows min, mean, max; a row with no
value reads "not run" with signoff/pending's reason. It fails on a values.csv it can't read, a row,
unit or corner the configuration lacks. Each row's source is what its deck reaches: "extracted (core)",
"model", seq "model, driven by the RTL and its netlist (Icarus)", flow "extracted (routed sequencer,
stock flow)"; values.csv's netlist column, "schematic" everywhere, is not used. doc/plots.py (matplotlib,
outside CI) draws band, wake and lockmodel from records; each caption names its run.

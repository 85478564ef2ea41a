# purl-lock

purl-lock is an injection-locked power amplifier for the 2.4 GHz transmitter of a wireless
sensor-node chip, on IHP SG13G2. It is meant to deliver +10 dBm into 50 ohm from a 1.4 to 1.6 V
supply and to wake from power-down in under 500 ns, so that the node can send short bursts between
sensor reads. A cross-coupled sg13_hv pair oscillates on the output balun; a parallel pair, driven
by the input carrier, locks it to the input frequency, so -3 dBm of input gives about +11 dBm out at
typical. A carrier detector on the injection gates lets the tail run only while a carrier is there,
so the core never drives the load unlocked. A SystemVerilog sequencer on the 32 MHz clock steps
bias, injection and tail on, waits for the carrier, raises `ready`, and steps them back at the end
of a burst or when the carrier is lost. A real-number SystemVerilog model
(model/purl_lock_model.sv), fitted at each corner from runs of the transistors, serves the chip's
simulations; the datasheet is doc/datasheet.md.

## Block diagram

```
          50 ohm                                                               50 ohm
 rf_in ---[balun_in Q10]--- inp/inn --+--------------+       +--- outp/outn ---[balun_out Q10]--- load
          (bench fixture)  (inj. gates)|              |       |    (drains)      (bench fixture, ct = vdd)
                 ct ^                  v              v       v
                    |     +-------------------+  +-------------------------------------------------+
                    |     | carrier_det       |  |  pa_core (cells/pa_core.spice, drawn)           |
                    |     | rectifier on the  |  |   M1/M2 13 x 20 um cross-coupled pair (osc.)    |
                    |     | gates against a   |  |   M3/M4 5 x 20 um injection pair + S3/S4        |
                    |     | replica on vbinj; |  |   CN3/CN4 neutralisation, RT 3 kohm gate term.  |
                    |     | comparator with   |  |   M5 120 x 6 um thin-oxide tail + S5 switch     |
                    |     | hysteresis        |  |   drivers: tail on = tail_en AND inj_en         |
                    |     +--^--------+-------+  |            AND carrier                          |
                    |        | ibd    | carrier  +--^------^---------^---------^-------------------+
                    |        |        +-----------|------|---------|---------+ carrier
                    | vbinj  |        |           | vgt  | vt      | tail_en, inj_en
                 +--+--------+--------|-----------+------+-+       |
  iref 50 uA --->| pa_bias            |                     |<-- bias_en
                 | cascode mirror whose 8-finger reference  |      |
                 | copies the tail node vt; M3 replica;     |      |
                 | the detector's 5 uA; rppd/cmim filters;  |      |
                 | off with en low whatever iref does       |      |
                 +------------------------------------------+      |
                                      v carrier                    |
  clk 32 MHz, rst_n ----> burst_seq (rtl/burst_seq.sv) --> bias_en, inj_en, tail_en; ready out
  en, burst_req           2-flop synchronisers behind the kit clock gate, counted delays 6 / 1 / 3;
                          the tail step waits for the carrier; ready falls with the detector
```

The top level `cells/purl_lock.spice` joins pa_core, pa_bias and carrier_det; every device is written as drawn,
one cell's width and fingers with m cells. The baluns (`benches/baluns.spice`)
are lumped bench fixtures with k = 0.8 and every inductor and capacitor at Q 10 (2.44 GHz); the tank's
fixed capacitance is a balun_out part, taken at its nominal value. The core is drawn by
`layout/pa_core.py` (picture: doc/pa_core_layout.png) and simulated extracted.

## Results

All figures come from **run 20**: `bash .ci/run` on a clean clone of commit d0f9d82 with an empty
HOME, 2026-12-25, which runs `make test`: `signoff run` of both configurations. Its core has a
substrate tie each side of the M3/M4 row (doc/failures.md, note 57), which moved no wiring capacitor
by over 0.15 fF; against run 19 (commit 088dd53) 16 datasheet rows moved in their fourth digit, the
lock phase at tt in its second (0.0745 to 0.0686 deg against 36 deg), and two of this table's
figures (nocarrier_pout, drop_ready). The core is the
**extracted core** netlisted as drawn (pa_core drawn, extracted by Magic, each device written as one
cell's width and fingers with m cells and its wiring capacitance; doc/design.md, Layout) with pa_bias
and carrier_det as schematics; the sequencer acts in the wake runs through ngspice's d_cosim and is
at transistor level in pdown; model rows come from the real-number model fitted at each corner.
Corners, the ends of the specification's range: tt (1.5 V, 27 C); ss_hot (ss, 1.4 V, 85 C);
ss_cold_1v6 (ss, 1.6 V, -40 C, bcs passives); ff_hot_1v4 (ff, 1.4 V, 85 C, wcs passives); ff_hot
(ff, 1.6 V, 85 C). Mismatch: 10 fixed-seed samples at each corner a row names. doc/datasheet.md has
every row with min, typical and max and its source. The simulations use the trapezoidal rule at
reltol 3e-4: gear at 1e-4, used before, read f_free 7.8 MHz low (doc/records.md, Time step).

| row | tt | worst corner: value | limit | status |
|---|---|---|---|---|
| pout, 2.44 GHz, -3 dBm in | 11.31 dBm | ff_hot_1v4: 10.81 dBm | >= 10 dBm | met |
| pout_mismatch, tt and ff_hot_1v4 | 11.21 to 11.44 dBm | ff_hot_1v4: 10.71 to 10.90 dBm | >= 10 dBm | met |
| pae, 2.44 GHz | 26.44 % | ff_hot: 23.22 % | >= 20 % | met |
| lock, 2.40 and 2.4835 GHz | 0.07 deg | ss_hot 2.4835 GHz: 1.75 deg | <= 36 deg | met |
| s11, 2.40 / 2.44 / 2.4835 GHz | -14.2 / -13.1 / -11.9 dB | ff_hot_1v4 2.4835 GHz: -10.07 dB | <= -7 dB | met |
| pdc, 2.44 GHz | 49.24 mW | (tt only) | <= 50 mW | met |
| wake (settle), three fin | 328.9 ns | ss_hot 2.40 GHz: 337.1 ns | <= 500 ns | met |
| ready_in_time | 406.1 ns | ss_hot 2.44 GHz: 406.2 ns | <= 500 ns | met |
| ready_not_early | 77.3 ns | ss_hot 2.40 GHz: 69.0 ns | >= 0 ns | met |
| pdown, 85 C, the sequencer's cells included | 0.88 uA | ff_hot: 1.70 uA | <= 5 uA | met |
| startup, no injection | 16.3 ns | ss_hot: 27.2 ns | <= 100 ns | met |
| fosc, free running | 2.4439 GHz | ff_hot_1v4 2.4122; ss_cold_1v6 2.4733 GHz | 2.40 to 2.4835 GHz | met |
| fosc_mismatch, tt, ss_cold_1v6 and ff_hot_1v4 | 2.4405 to 2.4458 GHz | ff_hot_1v4 2.4094; ss_cold_1v6 2.4751 GHz | 2.40 to 2.4835 GHz | met |
| model_agrees: model against transistors, Pout at 2.44 GHz | 0.20 dB | (tt only) | <= 0.5 dB | met |
| seq_bench: failures of the sequencer's bench around the model | 0 (six runs, 25387 checks each, RTL and netlist) | - | 0 | met |
| seq_reset: unknown outputs after reset | 0 (400 cases, RTL and netlist; in 80 the carrier a variable held at 0, no edge) | - | 0 | met |
| flow_route / flow_setup / flow_hold | 0 / 24.03 ns / 0.122 ns | slow and fast, 5 % derate | 0 / >= 0 / >= 0 | met |
| pae_stretch (stretch) | 26.44 % | - | >= 35 % | unmet (stretch) |
| hd3 (stretch) | -23.30 dBc | - | <= -35 dBc | unmet (stretch) |

Project rows (not locked):

| row | tt | worst corner: value | limit | status |
|---|---|---|---|---|
| nocarrier_pout: no carrier, largest load power in any 20 ns window | -87.9 dBm | ss_cold_1v6: -86.9 dBm | <= -30 dBm | met |
| nocarrier_ready: rises of ready with no carrier | 0 | 0 at every corner | 0 | met |
| late_wake / late_ready / late_ready_not_early: carrier 200 ns late, from the carrier | 128.9 / 206.2 / 77.3 ns | ss_hot: 133.8 / 206.2 / 72.4 ns | 500 / 500 / >= 0 ns | met |
| gap_ready_fall: a 26 ns gap after ready, ready's fall after the tail's stop | -2.7 ns | ff_hot: -2.2 ns | <= 94 ns | met |
| gap_ready_not_early: ready again less the output back within 1 dB | 78.1 ns | ss_hot: 72.9 ns | >= 0 ns | met |
| drop_off: carrier lost, from the loss to the load under -30 dBm | 21.1 ns | ss_hot: 24.0 ns | <= 100 ns | met |
| drop_ready: carrier lost, ready's fall after the detector's | 0.08 ns | ss_cold_1v6: 0.08 ns | <= 94 ns | met |
| fade_margin: the detector's release over the lock's first beat, the carrier fading, both band edges | no beat (>= 2 dB) | ff_hot_1v4 2.4835 GHz: 1.51 dB | >= 1 dB | met |
| fade_margin_mismatch_low: 2.40 GHz, ss_cold_1v6, 10 samples | - | 1.88 dB | >= 1 dB | met |
| fade_margin_mismatch_high: 2.4835 GHz, ff_hot_1v4, 10 samples | - | 0.92 dB (1 of 10 under 1 dB) | >= 1 dB | **missed, pending** |
| fade_refire: the detector's rises after its release | 0 | 0 at every corner and edge | 0 | met |
| det_on_margin_edges: -3 dBm less the turn-on at the band edges | 3.84 / 3.61 dB | ff_hot_1v4 2.4835 GHz: 2.48 dB | >= 2 dB | met |
| det_on_margin: -3 dBm less the detector's turn-on, 2.44 GHz | 3.73 dB | ff_hot_1v4: 2.61 dB | >= 2 dB | met |
| det_on_margin_mismatch: the same, 10 samples at ss_cold_1v6 and ff_hot_1v4 | - | ff_hot_1v4: 1.66 dB (1 of 10 under 2 dB) | >= 2 dB | **missed, pending** |
| release_margin (and over mismatch): release over the core's own feedthrough | 13.9 dB | ss_hot: 12.7 dB; over mismatch 12.92 dB (ff_hot_1v4) | >= 10 dB | met |
| det_rise / det_fall / det_current | 6.4 ns / 17.2 ns / 37.6 uA | ss_hot 8.8 ns; ss_hot 18.8 ns; ff_hot 38.4 uA | 40 ns / 50 ns / 50 uA | met |
| pdown_iref: power-down at 85 C with iref left on, less its 50 uA | 1.20 uA | ff_hot: 1.96 uA | <= 5 uA | met |
| model_pout: the model's own Pout, 2.44 GHz | 11.51 dBm | ff_hot_1v4: 10.93 dBm | >= 10 dBm | met |
| model_phase: lock phase at 2.4835 GHz, model against transistors | 1.01 deg | (tt only) | <= 10 deg | met |
| tail_current, 2.44 GHz | 25.22 mA | ss_hot 24.87; ff_hot 25.66 mA | 24.2 to 26.2 mA (+-4 %) | met |
| tail_loop_overshoot | 0.00 % | ss_hot: 0.57 % | <= 10 % | met |
| typical_pout / typical_lock / typical_wake | 11.31 dBm / 0.07 deg / 328.9 ns | (tt only) | 10 dBm / 36 deg / 500 ns | met |
| stress_vds, stress_vgd (kit SOA) | 2.38 V Vds, 1.92 V Vgd | ss_cold_1v6: 2.52 V Vds; ff_hot: 2.03 V Vgd | <= 3.0 V | met |
| m5_rating_rf / _wake / _pdown (thin-oxide M5) | 0.73 / 1.13 / 1.12 V | ff_hot 0.84; ff_hot 1.23; ff_hot 1.21 V | <= 1.32 V | met |
| iref_headroom | 0.67 V | ss_hot: 0.55 V | >= 0.35 V | met |
| unlocked_case, rf at 1.90 GHz | 37800 deg | (tt only) | >= 360 deg | met: it slips, as it must |
| rereq_wake / rereq_ready / rereq_ready_not_early | 315.5 / 393.6 / 78.2 ns | (tt only) | 500 / 500 / 0 ns | met |

Outside CI, on this circuit (doc/records.md, `make grid` on a clean clone of commit c3e2204), every
binding row holds at all 27 crossings of process, supply and temperature: f_free 2.4122 to 2.4733
GHz, start-up 22.93 ns at most; rf at 2.40, 2.44 and 2.4835 GHz (81 runs): Pout 10.81 dBm at 2.44
GHz or more (10.47 dBm at 2.4835 GHz, ff, 1.4 V, 85 C), PAE 23.55 % at 2.44 GHz or more, S11 -9.98
dB or better, drift 1.26 deg at most; wake at 2.44 GHz from power-down: settle 333.0 ns at most,
ready 406.2 ns; power-down at the nine 85 C crossings 1.65 uA at most (2.05 uA with iref left on).
The lock range at every corner was last run at commits 78e2870 and 91ecad4 (doc/records.md), before
the substrate-tie columns: both half-ranges at least twice the larger band-edge offset at all five
corners, ff_hot_1v4's upper at least 147.8 MHz against 142.7. Magic's one-device-a-finger netlist
against the merged one, on this circuit (doc/records.md, `make perfinger` at commit 5f227dd, its
per-finger rf runs finished by hand past signoff's time-out): f_free +6.1 MHz, Pout +0.044 to +0.082
dB at tt, within the 10 MHz and 0.2 dB allowed. The fixture's tolerance was last recorded on the
circuit before the injection pair's bias was doubled and before the trapezoidal rule (commit
41ee72d); not re-run on this circuit.

Planted faults, each caught in run 20's `signoff run`: the cross-coupled gates tied to their own
drains (spec:startup), a tail finger's drain contact dropped in the layout script (lvs,
signoff/pa_core.toml), the tail mirror cut from 335 to 265 fingers in pa_bias (the model's own Pout
falls under 10 dBm: spec:model_pout), ready raised one count early (spec:seq_bench), and the carrier
detector's output gate wired to bias_en in place of its comparator, so that its output is stuck high
once enabled (spec:nocarrier_pout).

**What is open** (signoff/pending). The carrier detector over mismatch at ff_hot_1v4: at 2.4835 GHz it
releases less than 1 dB above the lock's first beat in 1 of 10 samples (0.92 dB), and at 2.44 GHz it
turns on less than 2 dB under -3 dBm in 1 of 10 (1.66 dB). The power-down switches added devices, so
run 17's samples are new draws (run 15's read 0.54 dB and 2.52 dB at least). The threshold's own
sigma (0.3 to 0.4 dB) and f_free's (0.33 dB) each move the fade margin, and the turn-on and the release
sit one hysteresis apart, so the threshold cannot move one way without the other row; three attempts
are recorded (doc/failures.md, notes 51, 52, 54 and 55): what remains is a release that follows the
lock. The balun's loss (1.67 to 1.70 dB against its 1.5 dB budget) as before; the stretch rows.
f_free's supply and temperature terms are made smaller by the tank, not cancelled by design. The
supply current at tt is 32.8 mA against a 31 mA budget (Pdc 49.24 mW against the 50 mW limit): the
injection pair's 2.25 mA idle bought the lock's reach at low carrier (note 51). CI took 65.3
minutes in run 20 against the specification's 30-minute aim (56.4 in run 17, the best; 98.0 in run
19 on a machine running about half as fast): not met (Commands, below). Every node of the disabled
circuit now has a defined state or is shown harmless (doc/design.md; note 53), and the wake benches' operating point no longer needs ngspice's transient
fallback. signoff's note stays on the carrier and fade benches for two runs of 55 (a mismatch sample
of each at ss_cold_1v6, -40 C), whose operating point is that of the enabled circuit with the tail on:
Newton's homotopies miss the cross-coupled pair's balanced point there; no disabled node is involved.

**Status.** Every part of the specification is built: the whole circuit at transistor level with its
core drawn, DRC and LVS clean and every part of its N+ Activ within 15.5 um of a substrate tie
(LU.b, 20 um; layout/latchup.py in `make layout`), netlisted as drawn and simulated extracted at the
lock's five corners, with the carrier detector that makes the core never drive the load unlocked; the sequencer as logic
(self-checking bench around the model, reset test, stock flow) and at transistor level in
power-down; the real-number model with its parameters from block runs at each corner; the
datasheet; five planted faults.

## Commands

    make          # the whole circuit at typical through `signoff sim`, four benches side by side, then a table
    make test     # known-answer tests of the project's measurements, then every configuration in
                  # signoff/ through `signoff run`, then signoff/pending

`.ci/run` installs what it can (NumPy, from PyPI or Debian), checks the other tools, stopping with a
clear line if one is missing, and calls `make test`. Other targets, outside CI:
- `make lockrange CORNER=C`, `make grid` (the specification's 27 crossings), `make fixture` (the
  baluns' L and C at +-2 %), `make fsens`: records (doc/records.md);
- `make model-params J=3`: model/params/CORNER.svh from the model bench at the five corners;
  `make model-sweep J=2`: the model's lock range over +-300 MHz at -3, -10 and -20 dBm; `make
  model-test`: the model's known-answer case and a Verilator lint;
- `make seq-bench`: the sequencer's reset test and self-checking bench; `make seq-train`: a long
  burst train (10,000 bursts) of the sequencer and the model; `make seq-lint`, `make seq-smoke`;
- `make datasheet DS_RUN='run N, commit C, date'`: the datasheet's tables from a whole run's values;
  `make plots LR=... WAKE=...`, `make wake-record`, `make plot-lockmodel LR=...`: its plots (these
  need matplotlib, `python3 -m pip install matplotlib`; .ci/run does not install it).

Tools the project needs, all on this machine:
- **`signoff`**, the project's tested sign-off command. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
  `signoff/pending`.
- ngspice 45, with XSPICE d_cosim and its Icarus shim.
- Icarus Verilog.
- Python 3 with NumPy.
- The IHP SG13G2 kit under `$PDK_ROOT`, its standard cells' Liberty, Verilog and SPICE included.
- KLayout (with the kit's PCells), Magic and netgen: the drawn core, its latch-up ties, its extraction
  and LVS.
- Yosys with read_slang (the sequencer's netlist) and OpenROAD with the stock flow in `$FLOW_HOME`
  (the sequencer's flow); Verilator for `make seq-lint` and `make model-test`.

CI on a clean clone with an empty HOME: **run 20** (`bash .ci/run` on a clone of commit d0f9d82,
2026-12-25, with the shared lock beside it, nothing else running): the measurement tests printed 191
passed, 0 failed; signoff/pa_core.toml SIGNOFF PASS (its layout fault caught); signoff/purl_lock.toml's
spec check passed 56 of 58 items in 3147 s, the two left (fade_margin_mismatch_high and
det_on_margin_mismatch) on signoff/pending, and its faults check caught all four of its planted faults
in 581 s; last line SIGNOFF OPEN purl_lock, exit 0 after 3917 s. Runs 19 (commit 088dd53) and 17
(commit c63e0fb) ended the same way after 5881 s and 3384 s.

**CI time: 65.3 minutes from clone to last line in run 20, against the specification's aim of 30
minutes; not met** (best 56.4 in run 17; run 19: 98.0; run 15: 56.5; run 13: 89.6). Against run
17, run 20's fade, whose circuit differs by two substrate ties alone (note 57), took 0.88 times its
CPU-minutes, and pdown, whose sequencer netlist ABC maps otherwise since note 56, 1.9 times. Run 19 ran on a machine about half as fast (fade and carrier, which hold no
sequencer, 2.3 and 2.1 times their run-17 CPU-minutes; one wake run at tt with run 17's sequencer and
with run 19's, side by side after run 19, 444.7 s and 442.0 s, the same figures). In run 20
wake_rereq's one run came within three times its time-out (9.2 of 25 minutes); in run 19
wake_carrier's, wake_rereq's and fade's (9.0 of 20, 10.7 of 25, 6.7 of 20). Run 17's cuts: freerun
enables the tail at 10 ns, not 250 (180 ns a run, not 420); the carrier bench turns its ramp 1 dB
after the detector rises and stops 2 dB under its release, and reads the feedthrough in a first 142
ns pass on the product's own devices in place of a second circuit through the whole run
(doc/records.md, The sign-off's cost, second round: every figure the same at the corners). They took
carrier from 64 to 41 CPU-minutes and freerun from 35 to 23; the power-down switches' ten devices
(note 53) made every run some 10 % dearer, and the machine's own spread is about as large, so the
whole stayed where it was. The wake family pays for the event-driven sequencer, which holds
ngspice's step (doc/records.md). Per bench, runs 20 and 17 (runs; the minutes of all its runs added,
each timed from its folder's first file to its last on the fully loaded machine; its longest run;
the bench's time-out, set at least three times its longest run in run 17):

| bench | runs | run 20's CPU-minutes | run 20's longest run, min | time-out, min | run 17's CPU-minutes | run 17's longest, min |
|---|---|---|---|---|---|---|
| wake | 15 | 82.8 | 6.6 | 20 | 61.7 | 4.8 |
| fade | 30 (20 mismatch) | 60.9 | 2.5 | 20 | 69.3 | 3.1 |
| rf | 35 (20 mismatch) | 49.6 | 1.7 | 30 | 45.1 | 1.5 |
| pdown (pdown_iref in it) | 5 | 45.7 | 9.6 | 30 | 23.5 | 5.0 |
| carrier | 25 (20 mismatch) | 43.1 | 2.2 | 30 | 41.1 | 2.1 |
| freerun | 35 (30 mismatch) | 36.1 | 1.2 | 30 | 23.4 | 0.8 |
| model | 5 | 31.8 | 9.1 | 40 | 22.0 | 6.6 |
| wake_carrier (late, gap, loss) | 5 | 27.2 | 6.4 | 20 | 21.3 | 4.9 |
| tailstep | 5 | 13.4 | 2.8 | 30 | 10.9 | 2.4 |
| wake_rereq | 1 | 9.2 | 9.2 | 25 | 6.3 | 6.3 |
| seq | 1 | 5.4 | 5.4 | 15 | 3.8 | 3.8 |
| wake_nocarrier | 5 | 2.0 | 0.4 | 20 | 1.5 | 0.3 |
| rf_unlocked | 1 | 1.6 | 1.6 | 30 | 1.2 | 1.2 |
| flow | 1 | 1.4 | 1.4 | 20 | 1.4 | 1.4 |
| all | 169 | 410.3 (in 52.3 min) | | | 332.5 (in 42.7 min) | |

The faults check: 9.7 minutes in run 20 (20.8 in run 19, 11.4 in run 17), each fault's row at every corner (the tail-ratio fault's model bench
at five corners, two at a time the longest); signoff/pa_core.toml about a minute; the build and the
measurement tests about a minute.
`make` (the four typical benches side by side): 249 s from a fresh clone of commit 8cd5fa9, on the quiet machine after run 15 (the pdown run the longest); not re-timed since.

## Documents

- doc/design.md: the blocks, ports and budgets, the sequencer, and how each row is measured.
- doc/design_review.rst: each design-review finding, with its fix and the run that shows it.
- doc/failures.md: each design failure met, with its cause and fix.
- doc/records.md: the lock range at every corner, the grid of crossings, the fixture's tolerance and
  f_free's sensitivity, the model's lock-range sweep and the sequencer's burst train, as run.
- doc/datasheet.md: pins, conditions and every row over the five corners with its source (model,
  schematic or extracted), with plots: doc/plot_band.png (Pout and PAE across the band),
  doc/plot_lock_model.png (the model's lock range against the transistor runs), doc/plot_wake.png
  (a wake-up), doc/pa_core_layout.png (the drawn core).

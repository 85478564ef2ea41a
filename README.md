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
                          the tail step waits for the carrier, ready only while it holds
```

The top level `cells/purl_lock.spice` joins pa_core, pa_bias and carrier_det; every device is written as drawn,
one cell's width and fingers with m cells. The baluns (`benches/baluns.spice`)
are lumped bench fixtures with k = 0.8 and every inductor and capacitor at Q 10 (2.44 GHz); the tank's
fixed capacitance is a balun_out part, taken at its nominal value. The core is drawn by
`layout/pa_core.py` (picture: doc/pa_core_layout.png) and simulated extracted.

## Results

All figures come from **run 12**: `bash .ci/run` on a clean clone of commit 3ae8603 with an empty
HOME, 2026-12-23, which runs `make test`: `signoff run` of both configurations; run 13 (commit
8874cc0, the drift reading mended) printed the same values.csv and signed off. The core is the
**extracted core** netlisted as drawn (pa_core drawn, extracted by Magic, each device written as one
cell's width and fingers with m cells and its wiring capacitance; doc/design.md, Layout) with pa_bias
and carrier_det as schematics; the sequencer acts in the wake runs through ngspice's d_cosim and is
at transistor level in pdown; model rows come from the real-number model fitted at each corner.
Corners, the ends of the specification's range: tt (1.5 V, 27 C); ss_hot (ss, 1.4 V, 85 C);
ss_cold_1v6 (ss, 1.6 V, -40 C, bcs passives); ff_hot_1v4 (ff, 1.4 V, 85 C, wcs passives); ff_hot
(ff, 1.6 V, 85 C). Mismatch: 10 fixed-seed samples at each corner a row names. doc/datasheet.md has
every row with min, typical and max and its source.

| row | tt | worst corner: value | limit | status |
|---|---|---|---|---|
| pout, 2.44 GHz, -3 dBm in | 11.07 dBm | ff_hot_1v4: 10.59 dBm | >= 10 dBm | met |
| pout_mismatch, tt and ff_hot_1v4 | 10.99 to 11.18 dBm | ff_hot_1v4: 10.52 to 10.67 dBm | >= 10 dBm | met |
| pae, 2.44 GHz | 26.07 % | ff_hot: 22.81 % | >= 20 % | met |
| lock, 2.40 and 2.4835 GHz | 0.09 deg | ss_hot 2.4835 GHz: 1.95 deg | <= 36 deg | met |
| s11, 2.40 / 2.44 / 2.4835 GHz | -15.1 / -13.6 / -12.3 dB | ff_hot_1v4 2.4835 GHz: -10.05 dB | <= -7 dB | met |
| pdc, 2.44 GHz | 47.2 mW | (tt only) | <= 50 mW | met |
| wake (settle), three fin | 329.3 ns | ss_hot 2.40 GHz: 339.6 ns | <= 500 ns | met |
| ready_in_time | 406.1 ns | 406.1 ns | <= 500 ns | met |
| ready_not_early | 76.9 ns | ss_hot 2.40 GHz: 66.5 ns | >= 0 ns | met |
| pdown, 85 C, the sequencer's cells included | 0.56 uA | ff_hot: 1.41 uA | <= 5 uA | met |
| startup, no injection | 16.4 ns | ss_hot: 27.2 ns | <= 100 ns | met |
| fosc, free running | 2.4422 GHz | ff_hot_1v4 2.4096; ss_cold_1v6 2.4718 GHz | 2.40 to 2.4835 GHz | met |
| fosc_mismatch, tt, ss_cold_1v6 and ff_hot_1v4 | 2.4393 to 2.4440 GHz | ff_hot_1v4 2.4071; ss_cold_1v6 2.4739 GHz | 2.40 to 2.4835 GHz | met |
| model_agrees: model against transistors, Pout at 2.44 GHz | 0.20 dB | (tt only) | <= 0.5 dB | met |
| seq_bench: failures of the sequencer's bench around the model | 0 (six runs, 20986 checks each) | - | 0 | met |
| seq_reset: unknown outputs after reset | 0 (320 cases, RTL and netlist) | - | 0 | met |
| flow_route / flow_setup / flow_hold | 0 / 24.06 ns / 0.135 ns | slow and fast, 5 % derate | 0 / >= 0 / >= 0 | met |
| pae_stretch (stretch) | 26.07 % | - | >= 35 % | unmet (stretch) |
| hd3 (stretch) | -24.18 dBc | - | <= -35 dBc | unmet (stretch) |

Project rows (not locked):

| row | tt | worst corner: value | limit | status |
|---|---|---|---|---|
| nocarrier_pout: no carrier, largest load power in any 20 ns window | -89.4 dBm | ss_cold_1v6: -88.6 dBm | <= -30 dBm | met |
| nocarrier_ready: rises of ready with no carrier | 0 | 0 at every corner | 0 | met |
| drop_off: carrier lost, from the loss to the load under -30 dBm | 21.7 ns | ss_hot: 24.8 ns | <= 100 ns | met |
| drop_ready: carrier lost, ready's fall after the detector's | 80.0 ns | ff_hot: 83.1 ns | <= 94 ns | met |
| late_wake / late_ready / late_ready_not_early: carrier 200 ns late, from the carrier | 129.3 / 206.2 / 76.9 ns | ss_hot: 137.9 / 206.2 / 68.3 ns | 500 / 500 / >= 0 ns | met |
| det_on_margin (and over mismatch): -3 dBm less the detector's turn-on | 3.58 dB | ff_hot_1v4: 2.39 dB; over mismatch 2.32 dB (ff_hot_1v4) | >= 2 dB | met |
| release_margin (and over mismatch): release over the core's own feedthrough | 13.9 dB | ss_hot: 12.6 dB; over mismatch 12.84 dB (ff_hot_1v4) | >= 10 dB | met |
| det_rise / det_fall / det_current | 6.2 ns / 17.7 ns / 37.1 uA | ss_hot 8.5 ns; ss_hot 19.5 ns; ff_hot 37.8 uA | 40 ns / 50 ns / 50 uA | met |
| pdown_iref: power-down at 85 C with iref left on, less its 50 uA | 0.57 uA | ff_hot: 1.41 uA | <= 5 uA | met |
| model_pout: the model's own Pout, 2.44 GHz | 11.27 dBm | ff_hot_1v4: 10.69 dBm | >= 10 dBm | met |
| model_phase: lock phase at 2.4835 GHz, model against transistors | 1.60 deg | (tt only) | <= 10 deg | met |
| tail_current, 2.44 GHz | 25.21 mA | ss_hot 24.87; ff_hot 25.65 mA | 24.2 to 26.2 mA (+-4 %) | met |
| tail_loop_overshoot | 0.00 % | ss_hot: 0.57 % | <= 10 % | met |
| typical_pout / typical_lock / typical_wake | 11.07 dBm / 0.09 deg / 329.3 ns | (tt only) | 10 dBm / 36 deg / 500 ns | met |
| stress_vds, stress_vgd (kit SOA) | 2.37 V Vds, 1.99 V Vgd | ss_cold_1v6: 2.50 V Vds; ff_hot: 2.11 V Vgd | <= 3.0 V | met |
| m5_rating_rf / _wake / _pdown (thin-oxide M5) | 0.71 / 1.04 / 1.12 V | ff_hot 0.84; ff_hot 1.23; ff_hot 1.21 V | <= 1.32 V | met |
| iref_headroom | 0.67 V | ss_hot: 0.55 V | >= 0.35 V | met |
| unlocked_case, rf at 1.90 GHz | 38160 deg | (tt only) | >= 360 deg | met: it slips, as it must |
| rereq_wake / rereq_ready / rereq_ready_not_early | 316.3 / 393.6 / 77.4 ns | (tt only) | 500 / 500 / 0 ns | met |

Outside CI, on the same circuit (doc/records.md), every binding row holds at all 27 crossings of
process, supply and temperature: f_free 2.4095 to 2.4718 GHz, start-up 22.95 ns at most; rf at 2.40,
2.44 and 2.4835 GHz (81 runs): Pout 10.59 dBm at 2.44 GHz or more (10.19 dBm at 2.4835 GHz, ff, 1.4
V, 85 C), PAE 23.1 % at 2.44 GHz or more, S11 -10.05 dB or better, drift 1.39 deg at most; wake at
2.44 GHz from power-down: settle 334.6 ns at most, ready 406.1 ns; power-down at the nine 85 C
crossings 1.40 uA at most. Magic's own one-device-a-finger netlist agrees with the merged one at tt:
f_free +3.1 MHz, Pout +0.037 to +0.055 dB at the three frequencies.

Planted faults, each caught in its `signoff run`: the cross-coupled gates tied to their own drains
(spec:startup), a tail finger's drain contact dropped in the layout script (lvs,
signoff/pa_core.toml), the tail mirror cut from 335 to 265 fingers in pa_bias (the model's own Pout
falls under 10 dBm: spec:model_pout), ready raised one count early (spec:seq_bench), and the carrier
detector's output gate wired to bias_en in place of its comparator, so that its output is stuck high
once enabled (spec:nocarrier_pout).

**What is open** (signoff/pending). The lock half-range is under twice the band-edge offset at
ff_hot_1v4 (130 to 140 MHz against 147.5 MHz; `make lockrange` on the circuit before the detector,
doc/records.md), and at the rule's edge at ff_hot, though both band edges lock at every corner. The
balun's loss, now counted over every fixture part, is 1.67 to 1.70 dB against its 1.5 dB budget
(Pout and PAE, which always included it, are met). The stretch rows. f_free's supply and temperature
terms are made smaller by the tank, not cancelled by design (doc/design.md, Frequency plan). The
supply current at tt is 31.5 mA against a 31 mA budget (Pdc 47.2 mW against the 50 mW limit). CI
takes 90 minutes against the specification's 30-minute aim (Commands, below).

**Status.** Every part of the specification is built: the whole circuit at transistor level with its
core drawn, DRC and LVS clean, netlisted as drawn and simulated extracted at the lock's five corners,
with the carrier detector that makes the core never drive the load unlocked; the sequencer as logic
(self-checking bench around the model, reset test, stock flow) and at transistor level in
power-down; the real-number model with its parameters from block runs at each corner; the
datasheet; five planted faults.

## Commands

    make          # the whole circuit at typical through `signoff sim`, then a table of results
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
- KLayout (with the kit's PCells), Magic and netgen: the drawn core, its extraction and LVS.
- Yosys with read_slang (the sequencer's netlist) and OpenROAD with the stock flow in `$FLOW_HOME`
  (the sequencer's flow); Verilator for `make seq-lint` and `make model-test`.

CI on a clean clone with an empty HOME: **run 13** (`bash .ci/run` on a clone of commit 8874cc0,
2026-12-23, with the shared lock beside it, nothing else running): the measurement tests printed 161
passed, 0 failed; signoff/pa_core.toml SIGNOFF PASS; signoff/purl_lock.toml's spec check passed 51 of
51 items in 3903 s and its faults check caught all four of its planted faults in 1390 s (pa_core's
caught the layout one); last line SIGNOFF PASS purl_lock, exit 0. Its figures equal run 12's to the last digit printed (values.csv of both runs read
side by side); run 12, on commit 3ae8603, lost the tail-ratio fault to a drift reading of 360 deg on a
locked run (doc/failures.md, note 48), fixed in 8874cc0.

**CI time: 89.6 minutes from clone to last line, against the specification's aim of 30 minutes; not
met.** Run 13's spec check, per bench (runs, and the minutes of all its runs added, each run timed from
its folder's first file to its last on the fully loaded machine): wake 15 runs, 102 min; carrier 25,
90 min (20 of them mismatch samples); pdown_iref 5, 57 min; pdown 5, 51 min (10 to 12 min a run: the
2.44 GHz carrier's steps across the sequencer's transistor netlist); rf 35, 44 min; model 5, 37 min;
freerun 35, 37 min; wake_late 5, 22 min; wake_drop 5, 21 min; wake_rereq 1, 10 min; tailstep 5, 10
min; the rest under 3 min each: 485 CPU-minutes in 65 minutes on 8 cores. The faults check took 23
minutes, the model bench rerun at five corners for the tail-ratio fault being the longest part.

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

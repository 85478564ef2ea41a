# purl-lock

purl-lock is an injection-locked power amplifier for the 2.4 GHz transmitter of a wireless
sensor-node chip, on IHP SG13G2. It is meant to deliver +10 dBm into 50 ohm from a 1.4 to 1.6 V
supply and to wake from power-down in under 500 ns, so that the node can send short bursts between
sensor reads.

How it works:
- A cross-coupled sg13_hv NMOS pair oscillates on the output balun.
- A parallel sg13_hv pair, driven by the input carrier, pulls that oscillation into lock, so the
  output frequency equals the input frequency.
- The input therefore needs far less drive than a class-AB stage of the same output would: -3 dBm
  gives about +11 dBm out at typical.
- A cascode current mirror carries a 50 uA bench reference to the switched tail and to the
  injection bias.
- Power-down switches cut every branch.
- A SystemVerilog burst sequencer on the 32 MHz clock steps the bias, then the injection, then the
  tail on, and raises `ready`. At the end of a burst it steps them back in the reverse order.

**Interface condition.** The carrier must be present from the burst-request edge until the
sequencer is idle again. Within that window the core never drives the load unlocked. The tail
switch's driver is on only while both `tail_en` and `inj_en` are high, and the sequencer drops the
tail one count before the injection. A carrier detector that gates the tail is the first mode to add
once the specification is built.

**Status: first issue.** The whole circuit is built as first-cut transistors, with the sequencer
acting in the wake-up run through ngspice's d_cosim (Icarus). It meets every transistor row of the specification
at the typical corner (run 2, below). The other corners, the drawn core, the model, the sequencer's own bench and flow,
and the datasheet are not done yet. Everything unmet is listed in `signoff/pending`.

## Block diagram

```
          50 ohm                                                               50 ohm
 rf_in ---[balun_in Q10]--- inp/inn -----+                  +--- outp/outn ---[balun_out Q10]--- load
          (bench fixture)  (inj. gates)  |                  |    (drains)      (bench fixture, ct = vdd)
                 ct ^                    v                  v
                    |      +-------------------------------------------------+
                    |      |  pa_core (cells/pa_core.spice)                  |
                    |      |   M1/M2 200 um cross-coupled pair (oscillator)  |
                    |      |   M3/M4 60 um injection pair + source switches  |
                    |      |   CN3/CN4 neutralisation, RT 3 kohm gate term.  |
                    |      |   M5 1400 um tail (mirror output) + S5 switch   |
                    |      |   drivers: tail on = tail_en AND inj_en         |
                    |      +------^-------------------^----------------------+
                    | vbinj       | vgt               | tail_en, inj_en
                    |             |                   |
                 +--+-------------+--+                |
  iref 50 uA --->| pa_bias           |<-- bias_en     |
                 | cascode mirror,   |                |
                 | M3 replica, rppd/ |                |
                 | cmim filters,     |                |
                 | power-down sw.    |                |
                 +-------------------+                |
                                                      |
  clk 32 MHz, rst_n ----> burst_seq (rtl/burst_seq.sv) --> bias_en, inj_en, tail_en; ready out
  en, burst_req           2-flop synchronisers, kit clock gate, counted delays 6 / 1 / 3
```

The top level `cells/purl_lock.spice` joins pa_core and pa_bias, and adds estimated wire loads, each
marked "wire load". The baluns in `benches/baluns.spice` are lumped bench fixtures:
- coupled inductors with k = 0.8;
- every inductor and capacitor has the series R that gives Q = 10 at 2.44 GHz.

## Results

All figures below come from **run 2**: `signoff run signoff/purl_lock.toml` on 2026-12-21, at commit
02259b4. The verdict was SIGNOFF OPEN: 18 of 29 spec items passed, and everything that failed is in
`signoff/pending`.
- The core and the bias block are simulated as schematics; nothing is drawn yet.
- The corners are the specification's: tt (1.5 V, 27 C); ss_hot (1.4 V, 85 C); ss_cold (1.4 V, -40 C);
  ff_cold (1.6 V, -40 C); ff_hot (1.6 V, 85 C).
- Mismatch: 10 fixed-seed samples at tt.

| row | tt | worst corner: value | limit | status |
|---|---|---|---|---|
| pout, 2.44 GHz, -3 dBm in | 10.97 dBm | ss_hot: 8.15 dBm | >= 10 dBm | **unmet** at ss_hot (pending) |
| pout_mismatch | 10.89 to 10.99 dBm | - | >= 10 dBm | met |
| pae | 29.7 % | ss_hot: 20.8 % | >= 20 % | met |
| lock, 2.40 and 2.4835 GHz | 0.15 deg | ss_hot: 14400 deg (slips) | <= 36 deg | **unmet** at ss_hot (pending) |
| s11, 2.40 / 2.44 / 2.4835 GHz | -21.2 dB | ff_cold 2.4835 GHz: -17.7 dB | <= -7 dB | met |
| pdc, 2.44 GHz | 40.5 mW | (tt only) | <= 50 mW | met |
| wake (settle), three fin | 343.8 ns | ss_hot: not settled (600 ns) | <= 500 ns | **unmet** at ss_hot (pending) |
| ready_in_time | 406.1 ns | 406.1 ns | <= 500 ns | met |
| ready_not_early | 62.4 ns | ss_hot: -193.9 ns | >= 0 ns | **unmet** at ss_hot (pending) |
| pdown, 85 C (analog part) | 0.012 uA | ff: 0.025 uA | <= 5 uA | met; the sequencer's own current is not yet added (pending) |
| startup, no injection | 21.0 ns | ff_cold: 24.2 ns | <= 100 ns | met |
| fosc, free running | 2.456 GHz | ss_hot: 2.666; ff_cold: 2.305 GHz | 2.40 to 2.4835 GHz | **unmet** at four corners (pending) |
| fosc_mismatch | 2.452 to 2.467 GHz | - | 2.40 to 2.4835 GHz | met |
| model_agrees, seq_bench, seq_reset, flow_* | - | - | - | not built: third issue (pending) |
| pae_stretch (stretch) | 29.7 % | - | >= 35 % | unmet (stretch) |
| hd3 (stretch) | -17.9 dBc | - | <= -35 dBc | unmet (stretch) |

Project rows (not locked):

| row | tt | worst corner: value | limit | status |
|---|---|---|---|---|
| typical_pout / typical_lock / typical_wake | 10.97 dBm / 0.15 deg / 343.2 ns | (tt only) | 10 dBm / 36 deg / 500 ns | met |
| stress_vds, rf (kit SOA) | 2.60 V | ff_cold: 2.85 V | <= 3.0 V | met |
| stress_vgd, rf (kit SOA) | 2.44 V | ff_cold: 2.69 V | <= 3.0 V | met |
| iref_headroom | 0.68 V | ss_cold: 0.50 V | >= 0.35 V | met |
| unlocked_case, rf at 1.90 GHz | 38160 deg | (tt only) | >= 360 deg | met: it slips, as it must |
| rereq_wake / rereq_ready / rereq_ready_not_early | 329.4 / 393.6 / 64.3 ns | (tt only) | 500 / 500 / 0 ns | met |

Design figures printed at every corner in run 2:
- balun loss: 1.30 to 1.38 dB.
- wake's stress peaks: 2.82 V Vds and 2.54 V Vgd, at ff_cold.
- tail_without_inj_ns: 0 everywhere.
- vgt droop at tail_en: 33 to 39 %, recovered within the tail step.
- supply current, locked: 20.7 mA (ss_hot) to 32.5 mA (ff_cold), 27.0 mA at tt.

**Why the rows fail at ss_hot.** At 1.4 V and 85 C the supply current falls to 20.7 mA (27.0 at tt): the tail is short. The swing
falls, and the free-running frequency rises to 2.67 GHz, out of lock reach at 2.40 GHz. More
generally, the tank is almost all device capacitance, so f_free follows the swing. It spans 2.30 to
2.67 GHz over the corners. Closing this is the next issue; see docs/failures.md and docs/review.md.

## Commands

    make          # the main job: the whole circuit at typical (rf at 2.44 GHz, freerun, wake at
                  # 2.44 GHz, pdown at 85 C) through `signoff sim`, then a table of results
    make test     # every configuration in signoff/ through `signoff run`; then signoff/pending

`.ci/run` calls `make test`. It installs what it can, which is NumPy for the benches' post scripts
from PyPI or Debian. It checks the rest and stops with a clear line if a tool is missing.

Other targets:
- `make lockrange`: the rf bench at typical from 2.20 to 2.70 GHz.
- `make seq-lint`: Icarus, Verilator -Wall and Yosys on the sequencer.
- `make seq-smoke`: the sequencer alone in d_cosim.

Tools the project needs, all on this machine:
- **`signoff`**, the project's tested sign-off command. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
  `signoff/pending`.
- ngspice 45, with XSPICE d_cosim and its Icarus shim.
- Icarus Verilog.
- Python 3 with NumPy.
- The IHP SG13G2 kit under `$PDK_ROOT`.
- Verilator and Yosys, for `make seq-lint` only.

### Run time of one bench run

Each bench was run once at tt on this 8-core machine, through ngspice with the options of
signoff/purl_lock.toml.

| bench | time | conditions |
|---|---|---|
| rf | 43 s | 6 runs sharing the machine |
| freerun | 39 s | 6 runs sharing the machine |
| wake | 188 s | alone; 243 s with 6 runs sharing |
| pdown | 57 s | alone |
| rf_unlocked | 36 s | alone, through `signoff sim` |
| wake_rereq | 302 s | alone, through `signoff sim` (1145 ns of wake, re-request and wake) |

The whole of run 2 (`signoff run`: 62 transient runs, 8 at a time) took 1166 s in its spec check.

**Run 4** was `.ci/run` on a clean clone of commit ae7f7a5, with an empty HOME. It took 20 min 22 s in
all, of which the spec check took 1221 s. It ended SIGNOFF OPEN with the same 18 of 29 spec items
passed.

**Run 3** was `.ci/run` on a clean clone of commit 9e2fd9c, with an empty HOME.
- It took 21 min 35 s in all, of which the spec check took 1293 s. It ended SIGNOFF OPEN.
- It printed the same figures as run 2, with one exception: ss_hot's wake reads 580 ns (not settled)
  instead of 600 ns. Its margin reads -173.9 ns. The wake run is 28 ns shorter since run 2, and a run
  that never settles reads as its whole burst.

## Files

| path | what |
|---|---|
| cells/pa_core.spice | the core: both pairs, tail, switches, drivers, neutralisation, gate termination (to be drawn) |
| cells/pa_bias.spice | the bias block: mirror, cascode, injection-bias replica, filters, power-down switches |
| cells/purl_lock.spice | the top level, with estimated wire loads |
| benches/baluns.spice | balun_in and balun_out, the Q 10 bench fixtures |
| benches/rf.sp, rfpost.py | locked operation at fin: Pout, PAE, Pdc, S11, HD3, drift, stress, headroom |
| benches/freerun.sp | no carrier: free-running frequency, start-up, stress |
| benches/wake.sp, wakepost.py | wake-up from power-down with the sequencer in d_cosim: settle, ready, margin, droop, tail without injection |
| benches/pdown.sp | power-down supply current from a transient |
| tests/cases/rf_unlocked.sp | the planted unlocked case (design review R4) |
| tests/cases/wake_rereq.sp | a re-request during the step back (second review, case 1) |
| tests/cases/seq_cosim_smoke.sp | the sequencer alone in d_cosim |
| rtl/burst_seq.sv, tb/burst_seq_cosim.sv | the sequencer and its d_cosim wrapper |
| signoff/purl_lock.toml | the sign-off configuration (the locked limits are included from purl_lock.limits.toml) |
| signoff/pending | what is not met yet, with the best figures |
| docs/review.md | each design-review finding with the run that shows it closed |
| docs/failures.md | each design failure met: cause and fix |

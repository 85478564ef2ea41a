# purl-lock

purl-lock is an injection-locked power amplifier for the 2.4 GHz transmitter of a wireless
sensor-node chip, on IHP SG13G2. It is meant to deliver +10 dBm into 50 ohm from a 1.4 to 1.6 V
supply and to wake from power-down in under 500 ns, so that the node can send short bursts between
sensor reads. A cross-coupled sg13_hv pair oscillates on the output balun; a parallel pair, driven
by the input carrier, locks it to the input frequency, so -3 dBm of input gives about +11 dBm out at
typical. A SystemVerilog sequencer on the 32 MHz clock steps bias, injection and tail on, raises
`ready`, and steps them back at the end of a burst. The carrier must be present from the
burst-request edge until the sequencer is idle again (doc/design.md, Interface condition).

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
| model_agrees, seq_bench, seq_reset, flow_* | - | - | - | not built yet (pending) |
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

**Why the rows fail at ss_hot.** At 1.4 V and 85 C the supply current falls to 20.7 mA (27.0 at tt):
the tail is short. The swing falls, and the free-running frequency rises to 2.67 GHz, out of lock
reach at 2.40 GHz. The tank is almost all device capacitance, so f_free follows the swing: 2.30 to
2.67 GHz over the corners. The core is being re-sized to the budgets of doc/design.md (a ~90 ohm drain
load, a fixed tank capacitor in balun_out, a saturated tail); see doc/failures.md, notes 5 and 6, and
doc/design_review.rst, R12 to R23.

**Status.** The whole circuit is built as first-cut transistors (schematics), with the sequencer
acting in the wake-up run through ngspice's d_cosim (Icarus). It meets every transistor row at
typical. Not built yet: the drawn core, the model, the sequencer's own bench and flow, the planted
faults and the datasheet. Everything unmet is listed in `signoff/pending`.

## Commands

    make          # the whole circuit at typical through `signoff sim`, then a table of results
    make test     # every configuration in signoff/ through `signoff run`, then signoff/pending

`.ci/run` installs what it can (NumPy, from PyPI or Debian), checks the other tools, stopping with a
clear line if one is missing, and calls `make test`. Other targets: `make lockrange CORNER=C`, `make
crossings` and `make fsens` (records outside CI, doc/records.md), `make seq-lint` (Icarus, Verilator
-Wall, Yosys), `make seq-smoke` (the sequencer alone in d_cosim).

Tools the project needs, all on this machine:
- **`signoff`**, the project's tested sign-off command. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
  `signoff/pending`.
- ngspice 45, with XSPICE d_cosim and its Icarus shim.
- Icarus Verilog.
- Python 3 with NumPy.
- The IHP SG13G2 kit under `$PDK_ROOT`.
- Verilator and Yosys, for `make seq-lint` only.

CI on a clean clone with an empty HOME: **run 4** (commit ae7f7a5) took 20 min 22 s, of which the spec
check took 1221 s, and ended SIGNOFF OPEN with the same 18 of 29 spec items passed. **Run 3** (commit
9e2fd9c) took 21 min 35 s and printed run 2's figures, except ss_hot's wake: 580 ns (not settled) and
a margin of -173.9 ns, as the wake run is 28 ns shorter since run 2.

## Documents

- doc/design.md: the blocks, ports and budgets, the sequencer, and how each row is measured.
- doc/design_review.rst: each design-review finding, with its fix and the run that shows it.
- doc/failures.md: each design failure met, with its cause and fix.
- doc/records.md: the lock range at every corner, the crossings and f_free's sensitivity, as run.

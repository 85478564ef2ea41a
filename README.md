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
acting in the wake-up run through ngspice's d_cosim (Icarus). It meets the specification at the
typical corner. The other corners, the drawn core, the model, the sequencer's own bench and flow,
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
                 +--+-------------+--+                |
  iref 50 uA --->| pa_bias (cells/pa_bias.spice)       |<-- bias_en
                 | low-voltage cascode mirror,         |
                 | M3 replica, rppd/cmim filters,      |
                 | power-down switches                 |
                 +-------------------+                 |
                          ^ bias_en        inj_en, tail_en               ready
  clk 32 MHz, rst_n ----> burst_seq (rtl/burst_seq.sv, sg13g2 cells) ----------->
  en, burst_req           2-flop synchronisers, kit clock gate, counted delays 6/1/3
```

The top level `cells/purl_lock.spice` joins pa_core and pa_bias, and adds estimated wire loads, each
marked "wire load". The baluns in `benches/baluns.spice` are lumped bench fixtures:
- coupled inductors with k = 0.8;
- every inductor and capacitor has the series R that gives Q = 10 at 2.44 GHz.

## Results

RESULTS_TABLE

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

BENCH_TIMES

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

# purl-lock datasheet

purl-lock is an injection-locked power amplifier for a 2.4 GHz transmitter, on IHP SG13G2. Locked
to a -3 dBm carrier anywhere in 2.40 to 2.4835 GHz, it delivers at least +10 dBm into 50 ohm at
2.44 GHz from a 1.4 to 1.6 V supply, and it wakes from power-down in under 500 ns. A cross-coupled
sg13_hv pair oscillates on the output balun's tank; a second pair, driven by the carrier, locks it to
the carrier's frequency. A bias block mirrors a 50 uA reference into the tail, and a SystemVerilog
sequencer on a 32 MHz clock steps bias, injection and tail on, raises `ready`, and steps them back
after the burst. The core (pa_core) is drawn; its figures below come from its extraction.

## Pins

Top level cells/purl_lock.spice (pa_core, pa_bias and carrier_det) and the sequencer rtl/burst_seq.sv.

| pin | block | type | direction | range |
|---|---|---|---|---|
| vdd | purl_lock | supply | in | 1.4 to 1.6 V |
| vss | purl_lock | ground | - | 0 V |
| vsst | purl_lock | the tail's ground | - | 0 V; carries the tail current, about 25 mA (row tail_current) |
| inp, inn | purl_lock | RF, injection pair gates | in | from balun_in's secondary; DC at vbinj |
| vbinj | purl_lock | injection bias | out | to balun_in's centre tap; grounded in power-down |
| outp, outn | purl_lock | RF, oscillator drains | out | to balun_out's primary, centre tap at vdd; \|Vds\| <= 3.0 V (row stress_vds) |
| iref | purl_lock | reference current | in | 50 uA into the pin from a source at vdd; pin at least 0.35 V below vdd (row iref_headroom); 0 in power-down |
| bias_en | purl_lock | logic | in | 0 / vdd, from burst_seq |
| inj_en | purl_lock | logic | in | 0 / vdd, from burst_seq |
| tail_en | purl_lock | logic | in | 0 / vdd, from burst_seq; the tail runs only while inj_en and carrier are high too |
| carrier | purl_lock | logic, the carrier detector's output | out | 0 / vdd, to burst_seq's carrier input; high while a carrier is present at inp/inn; low with bias_en low |
| clk | burst_seq | clock | in | 32 MHz, free running |
| rst_n | burst_seq | logic, asynchronous reset | in | active low |
| en | burst_seq | logic, asynchronous | in | low: power-down |
| burst_req | burst_seq | logic, asynchronous | in | high: burst |
| carrier | burst_seq | logic, asynchronous | in | from purl_lock's carrier pin |
| ready | burst_seq | logic | out | high 13 counts at most after the request edge, not before the output has settled (rows ready_in_time, ready_not_early); low within a flop's clear-to-Q of the carrier detector's fall, however short its low, and high again only after the tail's whole count (rows gap_ready_fall, gap_ready_not_early) |

The benches drive these inputs: the carrier, a sine at fin from a 50 ohm source into balun_in's
primary, -3 dBm available; the supply; iref, 50 uA; clk, 32 MHz; en and burst_req.

## Default conditions

Unless a row says otherwise: corner tt (1.5 V, 27 C); carrier at 2.44 GHz, -3 dBm available from 50
ohm through balun_in; output through balun_out into 50 ohm; iref 50 uA; enables high from t = 0 (rf,
tailstep; freerun raises tail_en at 10 ns, with no carrier) or stepped by burst_seq on the 32 MHz
clock (wake, pdown). Corners and mismatch are those of
doc/design.md, Corners and mismatch.

## Carrier detection

The core never drives the load unlocked, with no condition on the chip that uses it: the tail's
driver is on only while tail_en, inj_en and the carrier detector's output are all high, and the
sequencer raises tail_en only with the carrier seen, raises ready only once the carrier has held
through the tail's count, and drops ready and then tail_en when the carrier is lost, holding bias and
injection while the request stands. With no carrier, a late one or a lost one the load stays under
-30 dBm (rows nocarrier_pout, drop_off) and ready stays low or falls with the detector, within a
flop's clear-to-Q (nocarrier_ready, drop_ready); a late carrier wakes the output from its own arrival
(late_wake, late_ready, late_ready_not_early). A gap in the carrier as short as the detector's fall
takes ready down with the tail, and ready rises again only after the tail's whole count, once the
output is back (gap_ready_fall, gap_ready_not_early). A carrier fading at up to 0.015 dB/ns is
released at least 1 dB above the power at which the lock would begin to beat at both band edges and
every corner (fade_margin); over mismatch at 2.4835 GHz, ff_hot_1v4, 1 of 10 samples held less than
1 dB (0.92 dB at least; open, signoff/pending).

The detector (cells/carrier_det.spice) rectifies the injection gates against a replica on their common
mode and compares with hysteresis. Its band, through balun_in, from the carrier bench (tables below,
rows det_on_margin, release_margin, det_rise, det_fall, det_current):

At 2.44 GHz, on the extracted core (run 17), carrier available at rf_in from 50 ohm:

| corner | turns on at | releases at | hysteresis | gates on / off, V pk diff | feedthrough, V | release margin | rise / fall | load off after the loss | current |
|---|---|---|---|---|---|---|---|---|---|
| tt | -6.73 dBm | -9.17 dBm | 2.44 dB | 0.724 / 0.546 | 0.110 | 13.9 dB | 6.4 / 17.2 ns | 21.4 ns | 37.6 uA |
| ss_hot | -6.02 dBm | -8.52 dBm | 2.49 dB | 0.831 / 0.622 | 0.145 | 12.7 dB | 8.8 / 18.8 ns | 24.3 ns | 35.6 uA |
| ss_cold_1v6 | -7.99 dBm | -10.43 dBm | 2.44 dB | 0.609 / 0.460 | 0.086 | 14.6 dB | 5.0 / 16.3 ns | 20.3 ns | 37.8 uA |
| ff_hot_1v4 | -5.61 dBm | -8.07 dBm | 2.45 dB | 0.834 / 0.627 | 0.131 | 13.6 dB | 8.5 / 16.8 ns | 21.4 ns | 37.6 uA |
| ff_hot | -6.22 dBm | -8.55 dBm | 2.33 dB | 0.744 / 0.568 | 0.074 | 17.7 dB | 7.0 / 14.2 ns | 18.3 ns | 38.4 uA |

The turn-on threshold follows rppd's corner and temperature: highest at ff_hot_1v4 (-5.61 dBm, 2.61
dB under the -3 dBm carrier; 2.48 dB at 2.4835 GHz, row det_on_margin_edges), lowest at ss_cold_1v6. A carrier held above the turn-on level for a few
ns turns the tail on; one below the release level for about 20 ns turns it off. Mismatch over 10
samples at ss_cold_1v6 and ff_hot_1v4 is in the mismatch table below (rows det_on_margin_mismatch and
release_margin_mismatch; over mismatch at ff_hot_1v4 one sample of 10 turns on at -4.66 dBm, 1.66 dB
under the carrier: open, signoff/pending).

## Tank and baluns

The baluns are bench fixtures, not part of the IP: lumped transformers with k = 0.8, every inductor
and capacitor at Q 10 (2.44 GHz), in benches/baluns.spice. The tank's fixed capacitance is a
balun_out part: 1.15 pF across the secondary and 0.608 pF across the drains, each at Q 10, with no
process spread. balun_out's inductors are 0.799 nH a primary half and 1.422 nH on the secondary;
balun_in's, 4.7 nH primary and 23 nH a secondary half. f_free and the lock are held with these parts
at their nominal values; the lock at both band edges with every L and C of both baluns at +-2 % is
recorded in doc/records.md (Fixture tolerance).

The output network passes the third harmonic almost unfiltered. At 2.44 GHz the rf bench reads
hd3_dbc -23.30 dBc and hd3_dbm -12.01 dBm at 7.32 GHz in the 50 ohm load at tt, -11.76 dBm at
ss_cold_1v6, the most of the five corners (run 17, extracted core). A chip that must hold the third
harmonic at the load to, say, -41.25 dBm needs at least 29.5 dB of attenuation at 7.32 GHz after the
balun (-11.76 less -41.25), from a low-pass or a trap between 50 ohm terminations; the bench has no
such filter.

## How it is measured

Every figure is a transient in ngspice on the kit's models, each row from one bench, measured by the
bench's deck or its post script (doc/design.md, How each row is measured):
- rf: locked at fin; Pout the mean power in the 50 ohm load over a 200 ns window ending at 300 ns,
  harmonics included; PAE (Pout - Pav) / Pdc with Pav the available -3 dBm; S11 at the source port on
  the fundamental; lock the largest excursion of the unwrapped output-to-input phase (360 deg a slip).
- freerun: no carrier; f_free from 60 periods; start-up from tail enable to 90 % of the final swing.
- wake: the sequencer in ngspice's d_cosim; settle is the end of the last input period whose output
  lies outside 1 dB or 20 deg of its final value; ready its rising edge.
- pdown: the whole circuit's supply current at 85 C, reference off, en low, the clock running into the
  sequencer as its synthesised netlist of the kit's cells at transistor level, from a transient.
- model: the real-number model (model/purl_lock_model.sv) with parameters fitted at each corner from
  block runs of the transistors (freerun, rf at f_free and at 2.40 GHz, a bias step, pdown); its Pout
  at 2.44 GHz against an rf run of the transistors at tt (model_agrees), and its lock phase at
  2.4835 GHz likewise (model_phase).
- seq: the sequencer's self-checking bench around the model, and its reset test, in Icarus (RTL and
  synthesised netlist); seq_reset in run 20: 0 unknown outputs in 400 cases, 80 of them with the
  carrier input a variable held at 0 from before time zero, which made no edge for the reset; flow:
  the stock OpenROAD flow of the sequencer at 1.5 V, slow and fast Liberty corners, 5 % derate.
- Mismatch rows: 10 fixed-seed samples at each corner the row names (pout_mismatch at tt and
  ff_hot_1v4; fosc_mismatch at tt, ss_cold_1v6 and ff_hot_1v4).

The source column says what was simulated (doc/design.md, Datasheet): **extracted (core)** is pa_core
as drawn and extracted by Magic, merged one instance a device with its wiring capacitance, with pa_bias
and the baluns as schematics; **schematic** is every block as a schematic; **model** is the
real-number model; the sequencer's rows name the model with the RTL, or the routed sequencer. The datasheet takes this from
the configuration, which names the cells that are extracted (pa_core) and those simulated from their
schematics (pa_bias); values.csv's netlist column reads "schematic" for a bench in which any cell is a
schematic.

## Tables

<!-- datasheet.py: generated part begins -->
Generated by doc/datasheet.py (`make datasheet`) from run 20, commit d0f9d82, 2026-12-25: its spec/values.csv, with signoff/purl_lock.toml and signoff/purl_lock.limits.toml. Do not edit by hand between these markers.

Corners:

| corner | MOS | vdd | temp | res, cap, hbt |
|---|---|---|---|---|
| tt | tt | 1.5 V | 27 C | default |
| ss_hot | ss | 1.4 V | 85 C | wcs |
| ss_cold_1v6 | ss | 1.6 V | -40 C | bcs |
| ff_hot_1v4 | ff | 1.4 V | 85 C | wcs |
| ff_hot | ff | 1.6 V | 85 C | bcs |

Rows of the specification (min and max over the corners each row names):

| row | at | min | typ (tt) | max | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|
| pout | 2.44 GHz | 10.81 | 11.31 | 11.70 | >= 10 | dBm | extracted (core) | met |
| pae | 2.44 GHz | 23.22 | 26.44 | 26.88 | >= 20 | % | extracted (core) | met |
| lock | 2.4 GHz | 0.04385 | 0.07286 | 1.367 | <= 36 | deg | extracted (core) | met |
| lock | 2.4835 GHz | 0.05654 | 0.06856 | 1.752 | <= 36 | deg | extracted (core) | met |
| s11 | 2.4 GHz | -16.50 | -14.23 | -12.21 | <= -7 | dB | extracted (core) | met |
| s11 | 2.44 GHz | -15.17 | -13.07 | -11.14 | <= -7 | dB | extracted (core) | met |
| s11 | 2.4835 GHz | -13.92 | -11.93 | -10.07 | <= -7 | dB | extracted (core) | met |
| pdc | 2.44 GHz | (tt only) | 49.24 | (tt only) | <= 50 | mW | extracted (core) | met |
| wake | 2.4 GHz | 327.5 | 329.6 | 337.1 | <= 500 | ns | extracted (core) | met |
| wake | 2.44 GHz | 326.8 | 328.9 | 335.4 | <= 500 | ns | extracted (core) | met |
| wake | 2.4835 GHz | 325.7 | 327.7 | 334.1 | <= 500 | ns | extracted (core) | met |
| ready_in_time | 2.4 GHz | 406.1 | 406.1 | 406.2 | <= 500 | ns | extracted (core) | met |
| ready_in_time | 2.44 GHz | 406.1 | 406.1 | 406.2 | <= 500 | ns | extracted (core) | met |
| ready_in_time | 2.4835 GHz | 406.1 | 406.1 | 406.2 | <= 500 | ns | extracted (core) | met |
| ready_not_early | 2.4 GHz | 69.03 | 76.53 | 78.62 | >= 0 | ns | extracted (core) | met |
| ready_not_early | 2.44 GHz | 70.72 | 77.28 | 79.33 | >= 0 | ns | extracted (core) | met |
| ready_not_early | 2.4835 GHz | 72.04 | 78.48 | 80.50 | >= 0 | ns | extracted (core) | met |
| pdown | 85 C | 0.6469 | 0.8792 | 1.697 | <= 5 | uA | extracted (core) | met |
| startup | - | 13.44 | 16.34 | 27.17 | <= 100 | ns | extracted (core) | met |
| fosc | - | 2.4122 | 2.4439 | 2.4733 | 2.4 to 2.4835 | GHz | extracted (core) | met |
| model_agrees | - | (tt only) | 0.2038 | (tt only) | <= 0.5 | dB | model | met |
| seq_bench | - | (tt only) | 0 | (tt only) | <= 0 |  | model, driven by the RTL and its netlist (Icarus) | met |
| seq_reset | - | (tt only) | 0 | (tt only) | <= 0 |  | model, driven by the RTL and its netlist (Icarus) | met |
| flow_route | - | (tt only) | 0 | (tt only) | <= 0 |  | extracted (routed sequencer, stock flow) | met |
| flow_setup | - | (tt only) | 24.03 | (tt only) | >= 0 | ns | extracted (routed sequencer, stock flow) | met |
| flow_hold | - | (tt only) | 0.1221 | (tt only) | >= 0 | ns | extracted (routed sequencer, stock flow) | met |
| pae_stretch (stretch) | 2.44 GHz | (tt only) | 26.44 | (tt only) | >= 35 | % | extracted (core) | missed (stretch) |
| hd3 (stretch) | 2.44 GHz | (tt only) | -23.30 | (tt only) | <= -35 | dBc | extracted (core) | missed (stretch) |

Mismatch rows (fixed-seed samples at each corner the row names):

| row | at, corner | min | mean | max | samples | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|---|
| pout_mismatch | 2.44 GHz, ff_hot_1v4 | 10.71 | 10.80 | 10.90 | 10 | >= 10 | dBm | extracted (core) | met |
| pout_mismatch | 2.44 GHz, tt | 11.21 | 11.31 | 11.44 | 10 | >= 10 | dBm | extracted (core) | met |
| fosc_mismatch | ff_hot_1v4 | 2.4094 | 2.4119 | 2.4141 | 10 | 2.4 to 2.4835 | GHz | extracted (core) | met |
| fosc_mismatch | ss_cold_1v6 | 2.4697 | 2.4730 | 2.4751 | 10 | 2.4 to 2.4835 | GHz | extracted (core) | met |
| fosc_mismatch | tt | 2.4405 | 2.4435 | 2.4457 | 10 | 2.4 to 2.4835 | GHz | extracted (core) | met |
| det_on_margin_mismatch | ff_hot_1v4 | 1.663 | 2.470 | 3.202 | 10 | >= 2 | dB | extracted (core) | **missed** by 1 of 10 samples |
| det_on_margin_mismatch | ss_cold_1v6 | 3.731 | 4.800 | 5.733 | 10 | >= 2 | dB | extracted (core) | met |
| release_margin_mismatch | ff_hot_1v4 | 12.92 | 13.73 | 14.67 | 10 | >= 10 | dB | extracted (core) | met |
| release_margin_mismatch | ss_cold_1v6 | 13.76 | 14.80 | 16.02 | 10 | >= 10 | dB | extracted (core) | met |
| fade_margin_mismatch_low | 2.4 GHz, ss_cold_1v6 | 1.882 | 1.988 | 2.000 | 10 | >= 1 | dB | extracted (core) | met |
| fade_margin_mismatch_high | 2.4835 GHz, ff_hot_1v4 | 0.9194 | 1.604 | 2.000 | 10 | >= 1 | dB | extracted (core) | **missed** by 1 of 10 samples |

Project rows:

| row | at | min | typ (tt) | max | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|
| typical_pout | 2.44 GHz | (tt only) | 11.31 | (tt only) | >= 10 | dBm | extracted (core) | met |
| typical_lock | 2.4 GHz | (tt only) | 0.07286 | (tt only) | <= 36 | deg | extracted (core) | met |
| typical_lock | 2.4835 GHz | (tt only) | 0.06856 | (tt only) | <= 36 | deg | extracted (core) | met |
| typical_wake | 2.44 GHz | (tt only) | 328.9 | (tt only) | <= 500 | ns | extracted (core) | met |
| stress_vds | 2.44 GHz | 2.239 | 2.382 | 2.520 | <= 3 | V | extracted (core) | met |
| stress_vgd | 2.44 GHz | 1.759 | 1.916 | 2.028 | <= 3 | V | extracted (core) | met |
| tail_current | 2.44 GHz | 24.87 | 25.22 | 25.66 | 24.2 to 26.2 | mA | extracted (core) | met |
| tail_loop_overshoot | - | 0.000936 | 0.000936 | 0.5675 | <= 10 | % | extracted (core) | met |
| iref_headroom | 2.44 GHz | 0.5475 | 0.6711 | 0.8538 | >= 0.35 | V | extracted (core) | met |
| unlocked_case | - | (tt only) | 37800 | (tt only) | >= 360 | deg | extracted (core) | met |
| rereq_wake | 2.44 GHz | (tt only) | 315.5 | (tt only) | <= 500 | ns | extracted (core) | met |
| rereq_ready | 2.44 GHz | (tt only) | 393.6 | (tt only) | <= 500 | ns | extracted (core) | met |
| rereq_ready_not_early | 2.44 GHz | (tt only) | 78.20 | (tt only) | >= 0 | ns | extracted (core) | met |
| model_pout | - | 10.93 | 11.51 | 11.99 | >= 10 | dBm | model | met |
| model_phase | - | (tt only) | 1.011 | (tt only) | <= 10 | deg | model | met |
| nocarrier_pout | - | -89.06 | -87.89 | -86.89 | <= -30 | dBm | extracted (core) | met |
| nocarrier_ready | - | 0 | 0 | 0 | <= 0 | rises | extracted (core) | met |
| drop_off | 2.44 GHz | 18.01 | 21.09 | 23.95 | <= 100 | ns | extracted (core) | met |
| drop_ready | 2.44 GHz | 0.07065 | 0.07582 | 0.07680 | <= 94 | ns | extracted (core) | met |
| gap_ready_fall | 2.44 GHz | -3.990 | -2.668 | -2.245 | <= 94 | ns | extracted (core) | met |
| gap_ready_not_early | 2.44 GHz | 72.87 | 78.10 | 80.56 | >= 0 | ns | extracted (core) | met |
| late_wake | 2.44 GHz | 126.9 | 128.9 | 133.8 | <= 500 | ns | extracted (core) | met |
| late_ready | 2.44 GHz | 206.2 | 206.2 | 206.2 | <= 500 | ns | extracted (core) | met |
| late_ready_not_early | 2.44 GHz | 72.36 | 77.28 | 79.33 | >= 0 | ns | extracted (core) | met |
| det_on_margin | - | 2.612 | 3.729 | 4.987 | >= 2 | dB | extracted (core) | met |
| release_margin | - | 12.67 | 13.93 | 17.70 | >= 10 | dB | extracted (core) | met |
| det_rise | - | 5.005 | 6.398 | 8.752 | <= 40 | ns | extracted (core) | met |
| det_fall | - | 14.24 | 17.15 | 18.81 | <= 50 | ns | extracted (core) | met |
| det_current | - | 35.64 | 37.56 | 38.36 | <= 50 | uA | extracted (core) | met |
| pdown_iref | 85 C | 1.031 | 1.200 | 1.964 | <= 5 | uA | extracted (core) | met |
| m5_rating_rf | 2.44 GHz | 0.6620 | 0.7325 | 0.8399 | <= 1.32 | V | extracted (core) | met |
| m5_rating_wake | 2.44 GHz | 1.048 | 1.128 | 1.232 | <= 1.32 | V | extracted (core) | met |
| m5_rating_pdown | 85 C | 1.023 | 1.117 | 1.213 | <= 1.32 | V | extracted (core) | met |
| fade_margin | 2.4 GHz | 2.000 | 2.000 | 2.000 | >= 1 | dB | extracted (core) | met |
| fade_margin | 2.4835 GHz | 1.513 | 2.000 | 2.000 | >= 1 | dB | extracted (core) | met |
| fade_refire | 2.4 GHz | 0 | 0 | 0 | <= 0 | rises | extracted (core) | met |
| fade_refire | 2.4835 GHz | 0 | 0 | 0 | <= 0 | rises | extracted (core) | met |
| det_on_margin_edges | 2.4 GHz | 2.733 | 3.839 | 5.086 | >= 2 | dB | extracted (core) | met |
| det_on_margin_edges | 2.4835 GHz | 2.477 | 3.605 | 4.866 | >= 2 | dB | extracted (core) | met |

Sources of this run's benches: carrier extracted (core); fade extracted (core); flow extracted (routed sequencer, stock flow); freerun extracted (core); model model; pdown extracted (core); rf extracted (core); rf_unlocked extracted (core); seq model, driven by the RTL and its netlist (Icarus); tailstep extracted (core); wake extracted (core); wake_carrier extracted (core); wake_nocarrier extracted (core); wake_rereq extracted (core) (marks used: extracted (core), extracted (routed sequencer, stock flow), model, model, driven by the RTL and its netlist (Icarus)).
<!-- datasheet.py: generated part ends -->

## Plots

These come from records made outside CI (doc/records.md), by `make plots` (doc/plots.py).

![Pout and PAE across the band](plot_band.png)

Pout and PAE against fin at the five corners, -3 dBm available, locked at every point shown; grey
lines: the limits of the rows pout and pae, which are judged at 2.44 GHz. From the rf runs of `make
lockrange` at each corner, extracted core, commit b5f4061, 2026-12-22 (doc/records.md, Extracted
core). At ff_hot Pout falls to 9.99 dBm at 2.48 GHz and 9.94 dBm at 2.4835 GHz, and PAE is under 20 %
from 2.44 GHz up.

![Wake-up](plot_wake.png)

One wake run at tt and 2.44 GHz, extracted core, the sequencer acting: `signoff sim
signoff/purl_lock.toml wake --corner tt --at fin=2.44e9` (what `make wake-record` runs), 2026-12-22 at
commit 1287d57 (cells and benches as at b5f4061), 418 s. Top: the envelope of outp - outn (its peak in
each ns); middle: vgt, the tail's gate; bottom: the core's injection switch drive inj_on (which
follows inj_en), tail_en, the tail switch drive tail_on (tail_en and inj_en) and ready. Dashed lines:
the burst-request edge and its fall (grey), settled at 335.4 ns (green), ready at 406.1 ns (red).
bias_en is not in the run's waveform file; vgt rises with it.

![The drawn core](pa_core_layout.png)

The drawn core, 105.7 x 232.7 um (`make layout-png`, from layout/pa_core.py).

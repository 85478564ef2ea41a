# purl-lock: records outside CI

The Makefile has four record targets that CI doesn't run: make lockrange, make grid, make fixture and
make fsens; the runs below marked make crossings used the three corners that make grid replaced. This
file records what they printed, the latest run first. `signoff sim` exits 1 whenever a row misses,
which rows outside the band always do. The targets print that exit code and go on; benches/lockrange.py
and benches/runfigs.py then judge the runs. Each `signoff sim` ran on two cores (J = 2, one ngspice run
a thread) while other work shared the 8-core machine, so the run times are only a guide.

## The 27 crossings, run 20's circuit, commit c3e2204

`make grid J=8` on a clean clone of commit c3e2204 (the core with its substrate-tie columns, note 57;
the power-down switches, note 53; the sequencer's car_n from always_comb, note 56), 2026-12-25, nothing
else running: freerun, rf at 2.40, 2.44 and 2.4835 GHz, and wake at 2.44 GHz from power-down, at the 27
crossings (tests/cases/grid.toml); 2247 s. Then `make grid J=8 GRID_BENCHES=pdown GO=build/grid_pdown`
with GRID the nine 85 C crossings; 671 s. Every binding row holds at every crossing:

- f_free 2.4122 (ff, 1.4 V, 85 C) to 2.4733 GHz (ss, 1.6 V, -40 C); start-up 22.93 ns at most.
- rf (81 runs): Pout at 2.44 GHz 10.81 dBm at least (ff, 1.4 V, 85 C; 10.47 dBm at 2.4835 GHz there);
  PAE at 2.44 GHz 23.55 % at least (ff, 1.6 V, 85 C); S11 -9.98 dB or better (ff, 1.6 V, 85 C, 2.4835
  GHz); drift 1.263 deg at most (ss, 1.4 V, 85 C). Pdc, bound at 1.5 V and 27 C only: 43.6 to 56.1 mW
  over the crossings. Vds 2.54 V and Vgd 2.17 V at most (rating 3.0 V); M5 0.92 V in rf; tail 24.62 to
  25.67 mA; iref headroom 0.489 V at least.
- wake (27 runs): settle 326.8 to 333.0 ns, ready 406.1 to 406.2 ns, ready 73.18 ns or more after the
  settle; M5 1.235 V at most (ff, 1.6 V, 85 C) against 1.32 V.
- pdown at the nine 85 C crossings: 0.68 to 1.65 uA (ff, 1.6 V, 85 C), with iref left on 0.95 to
  2.05 uA, M5 1.213 V at most; limit 5 uA.

Against run 15's circuit (below) the worst of every column is the same; single crossings moved in
their last digit (drift up to 0.017 deg, settle at ss, 1.4 V, 27 C 0.4 ns); pdown's extremes by up to 0.07 uA
with iref on.

| crossing | f_free, GHz | start-up, ns | Pout 2.44, dBm | PAE 2.44, % | Pout 2.4835, dBm | S11 worst of three, dB | drift worst edge, deg | tail, mA | settle / ready, ns | pdown, uA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v4_m40 | 2.4507 | 15.03 | 11.43 | 29.16 | 11.24 | -12.14 | 0.071 | 24.86 | 327.6 / 406.1 | - |
| tt_1v4_27 | 2.4377 | 16.93 | 11.12 | 27.54 | 10.90 | -11.97 | 0.113 | 25.04 | 328.9 / 406.1 | - |
| tt_1v4_85 | 2.4266 | 20.79 | 10.85 | 26.07 | 10.57 | -11.70 | 0.556 | 25.22 | 331.3 / 406.1 | 0.80 |
| tt_1v5_m40 | 2.4552 | 15.07 | 11.64 | 28.04 | 11.46 | -12.07 | 0.079 | 25.08 | 328.1 / 406.2 | - |
| tt_1v5_27 | 2.4439 | 16.34 | 11.31 | 26.44 | 11.10 | -11.93 | 0.073 | 25.22 | 328.9 / 406.1 | - |
| tt_1v5_85 | 2.4334 | 18.35 | 11.02 | 24.98 | 10.77 | -11.67 | 0.106 | 25.35 | 330.1 / 406.1 | 0.88 |
| tt_1v6_m40 | 2.4584 | 15.28 | 11.81 | 26.94 | 11.64 | -12.03 | 0.086 | 25.28 | 327.2 / 406.1 | - |
| tt_1v6_27 | 2.4478 | 16.32 | 11.48 | 25.40 | 11.28 | -11.90 | 0.065 | 25.39 | 328.5 / 406.2 | - |
| tt_1v6_85 | 2.4383 | 17.90 | 11.18 | 23.98 | 10.94 | -11.66 | 0.064 | 25.48 | 329.7 / 406.2 | 0.98 |
| ss_1v4_m40 | 2.4635 | 14.15 | 11.34 | 29.32 | 11.21 | -14.00 | 0.070 | 24.63 | 327.2 / 406.1 | - |
| ss_1v4_27 | 2.4478 | 16.61 | 11.09 | 27.93 | 10.91 | -13.84 | 0.185 | 24.88 | 329.3 / 406.1 | - |
| ss_1v4_85 | 2.4373 | 22.93 | 10.82 | 26.49 | 10.60 | -13.62 | 1.263 | 24.92 | 333.0 / 406.2 | 0.68 |
| ss_1v5_m40 | 2.4697 | 13.40 | 11.54 | 28.06 | 11.43 | -13.95 | 0.061 | 24.88 | 326.8 / 406.2 | - |
| ss_1v5_27 | 2.4564 | 15.13 | 11.24 | 26.56 | 11.10 | -13.83 | 0.065 | 25.04 | 327.6 / 406.1 | - |
| ss_1v5_85 | 2.4440 | 18.16 | 11.00 | 25.26 | 10.80 | -13.57 | 0.184 | 25.21 | 329.7 / 406.1 | 0.74 |
| ss_1v6_m40 | 2.4733 | 13.44 | 11.70 | 26.88 | 11.60 | -13.92 | 0.062 | 25.09 | 326.8 / 406.2 | - |
| ss_1v6_27 | 2.4616 | 14.52 | 11.39 | 25.39 | 11.26 | -13.83 | 0.061 | 25.21 | 327.6 / 406.1 | - |
| ss_1v6_85 | 2.4505 | 16.98 | 11.11 | 24.04 | 10.95 | -13.59 | 0.058 | 25.33 | 328.9 / 406.1 | 0.80 |
| ff_1v4_m40 | 2.4306 | 17.35 | 11.44 | 28.54 | 11.20 | -10.47 | 0.100 | 25.07 | 328.9 / 406.1 | - |
| ff_1v4_27 | 2.4208 | 18.81 | 11.11 | 26.87 | 10.82 | -10.31 | 0.105 | 25.22 | 329.7 / 406.1 | - |
| ff_1v4_85 | 2.4122 | 21.61 | 10.81 | 25.33 | 10.47 | -10.06 | 0.292 | 25.37 | 331.3 / 406.1 | 1.32 |
| ff_1v5_m40 | 2.4343 | 17.15 | 11.66 | 27.52 | 11.42 | -10.39 | 0.100 | 25.28 | 328.1 / 406.1 | - |
| ff_1v5_27 | 2.4253 | 18.62 | 11.32 | 25.91 | 11.04 | -10.24 | 0.082 | 25.40 | 328.9 / 406.2 | - |
| ff_1v5_85 | 2.4174 | 20.14 | 11.01 | 24.43 | 10.68 | -10.02 | 0.109 | 25.51 | 330.5 / 406.1 | 1.47 |
| ff_1v6_m40 | 2.4367 | 16.09 | 11.86 | 26.52 | 11.61 | -10.33 | 0.091 | 25.53 | 327.6 / 406.1 | - |
| ff_1v6_27 | 2.4286 | 17.37 | 11.50 | 24.98 | 11.23 | -10.19 | 0.082 | 25.59 | 328.1 / 406.1 | - |
| ff_1v6_85 | 2.4212 | 19.05 | 11.18 | 23.55 | 10.86 | -9.98 | 0.077 | 25.66 | 329.3 / 406.2 | 1.65 |

## Per finger against merged, commit 5f227dd

    make perfinger J=3 PF=build/perfinger20

On the circuit of run 20 (the core with its substrate-tie columns, note 57), 2026-12-25, nothing else
running. The merged netlist's runs and the per-finger freerun ran in `make perfinger`; its three
per-finger rf runs passed signoff's 30-minute time-out, as in run 13, and were run again by hand in
their own folders with ngspice alone (the kit's .spiceinit beside each deck, no time-out; 2725 to 2830
s each, three at once), rfpost on each, then `python3 benches/perfinger.py --fin
2.40e9,2.44e9,2.4835e9 build/perfinger20/merged build/perfinger20/perfinger`:

| figure | fin GHz | merged | per finger | per finger - merged |
|---|---|---|---|---|
| f_free | - | 2.4439 GHz | 2.4499 GHz | +6.1 MHz (limit 10) |
| Pout | 2.40 | 11.371 dBm | 11.415 dBm | +0.044 dB (limit 0.2) |
| Pout | 2.44 | 11.310 dBm | 11.372 dBm | +0.062 dB |
| Pout | 2.4835 | 11.102 dBm | 11.184 dBm | +0.082 dB |
| drift | 2.40 / 2.44 / 2.4835 | 0.073 / 0.072 / 0.069 deg | 0.079 / 0.081 / 0.073 deg | |
| S11 | 2.40 / 2.44 / 2.4835 | -14.23 / -13.07 / -11.93 dB | -14.04 / -12.89 / -11.78 dB | +0.15 to +0.19 dB |
| tail | 2.40 to 2.4835 | 25.215 to 25.218 mA | 25.221 to 25.224 mA | +0.005 to +0.007 mA |

perfinger printed: within 10 MHz of f_free and 0.2 dB of Pout. The per-finger freerun on the drawing
of commit a6cbccf, without the tie columns, read 2.44993 GHz (this drawing 2.44994 GHz): the columns
do not move it. The difference was +3.1 MHz on commit ce40595's circuit (below), before the
power-down switches; what between the two circuits doubled it was not looked into.

## Power-down nodes, commit 347b313

Switches that give the disabled circuit's floating nodes a state (doc/design.md, pa_bias and Carrier
detector; doc/failures.md, note 53). Single `signoff sim ... -j 1` runs, before on b99b700, after on
this commit, schematic pa_bias and carrier_det, extracted core; wake benches at 2.44 GHz, pdown at
85 C.

| run | before | after |
|---|---|---|
| pdown tt: ipd_ua, ipd_iref_ua, uA | 0.902, 1.253 | 0.881, 1.202 |
| pdown tt: ipd_analog_ua, ipd_iref_analog_ua, m5_vmax_v | 0.008, 0.359, 1.1174 | -0.013, 0.308, 1.1175 |
| pdown ff_hot: ipd_ua, ipd_iref_ua, uA | 1.732, 2.029 | 1.708, 1.975 |
| pdown ff_hot: ipd_analog_ua, ipd_iref_analog_ua, m5_vmax_v | 0.057, 0.355, 1.2127 | 0.033, 0.300, 1.2128 |
| wake tt: settle, ready, margin, ns | 328.9, 406.1, 77.28 | 328.9, 406.1, 77.28 |
| wake tt: vds_peak_v, m5_vmax_v | 2.3813, 1.0371 | 2.3813, 1.1283 |
| wake ss_hot: settle, ready, margin, ns; m5_vmax_v | 335.4, 406.2, 70.72; 1.0478 | 335.4, 406.2, 70.72; 1.0481 |
| wake ff_hot: settle, ready, margin, ns; m5_vmax_v | 326.8, 406.1, 79.33; 1.2316 | 326.8, 406.1, 79.33; 1.2321 |
| wake_nocarrier tt: pmax_dbm, ready_rises | -87.8, 0 | -87.8, 0 |
| wake_carrier tt: late settle, ready, margin, ns | 128.5, 206.2, 77.69 | 128.9, 206.2, 77.28 |
| wake_carrier tt: gap_ready_lag_ns, gap_ready_margin_ns | -2.679, 78.1 | -2.668, 78.1 |
| wake_carrier tt: det_fall_ns, ready_lag_ns, off_ns | 17.5, 0.071, 20.98 | 17.58, 0.074, 21.09 |

The operating point, as run.log prints it: before, wake, wake_nocarrier and wake_carrier at tt
"Dynamic gmin stepping failed ... True gmin stepping failed ... source stepping failed ... Transient
op started ... finished successfully"; wake at ss_hot and ff_hot and pdown at tt and ff_hot through
dynamic gmin stepping. After, wake at ff_hot directly, every other run through "Dynamic gmin
stepping completed". The transient op had left vt at 1.004 V at tt, not its DC value of 1.095 V: in
the wake run M5's Vgd peaks at 139 ns, as vgt dips 0.096 V below ground in the bias ramp while vt has
not yet come down, so m5_vmax_v at tt reads 1.128 V from the true start (1.32 V limit; ff_hot, which
converged before too, 1.232 V). The analog power-down currents are averages of a few nA over 49
carrier periods, within their settling residue (ipd_settle_ua -0.03 uA); negative at tt after.

.op of the disabled circuit (the wake run's deck at t = 0, ngspice alone, the kit's corner sections
swapped in; iref 0 and 50 uA): before, the transient fallback at tt and ss_cold_1v6 with the
reference off and at ss_cold_1v6 with it on; after, directly or through gmin stepping at all five,
and no node moves by 0.1 mV for gmin from 1e-14 to 1e-10 at tt. Supply current less iref's at DC
unchanged (0.0005 uA at tt, 0.033 uA at ff_hot). MS's Vgs, iref - y, with the reference on: -0.16 V
at ss_cold_1v6 to -0.47 V at ff_hot. The stack nodes left to leakage (st, s3, s4, na, nb, nd, ne) sit
at 0.01 to 0.95 V (nd at ss_cold_1v6). The carrier bench at tt after the drain header, without
vdr's switch (which acts only in power-down): det_on_margin 3.728 dB, release_margin 13.92 dB,
det_rise 6.40 ns, det_fall 17.15 ns, against the datasheet's 3.732, 13.92, 6.37 and 17.07.

Not run: wake_rereq, the carrier bench's mismatch samples, the other corners of the wake_* benches.

## The detector's threshold over mismatch, third attempt, commit b314cae (the circuit of b99b700)

fade_margin_mismatch_high (doc/failures.md, note 54). Two kinds of run: a scratch deck of carrier_det
alone, not kept (ff_hot_1v4 models, gates driven by ideal sources at vbinj = 0.969 V, each plus or
minus half a differential swing at 2.4835 GHz ramped in dB up and down, ibd an ideal 5 uA; det on and
det off read as the carrier bench reads them, in dBV of the gates' peak differential swing), and
single `signoff sim` runs on the extracted core, one ngspice thread each.

**Where the threshold's mismatch lives.** A 5 mV DC source in series with one gate at a time, the
ramp at 0.02 dB/ns; sigma of Vth from the kit's sg13g2_moshv_mismatch.lib (7 mV um nmos, 4.5 mV um
pmos) over the device's area. ibd 1 % up moved det off 0.070 dB; pa_bias's XMPD (20 um / 1 um, weak
inversion, gm/Id taken as 25 /V) gives ibd about 2.5 % of sigma.

| device | area, um2 | sigma Vth, mV | det off, dB/mV | its sigma, dB |
|---|---|---|---|---|
| XMLA, XMLB (comparator loads) | 2 | 4.95 | 0.028, 0.030 | 0.138, 0.148 |
| XMRP, XMRN (followers) | 1 | 7.0 | 0.016 each | 0.113 each |
| XMCA, XMCB (comparator pair) | 4 | 2.25 | 0.040, 0.041 | 0.089, 0.093 |
| XIS (follower sink) | 4 | 3.5 | 0.032 | 0.112 |
| XIR (replica sink) | 18 | 1.65 | 0.046 | 0.076 |
| XMQ1 to XMQ4 (replica) | 1 each | 7.0 | 0.008 each | 0.108 together |
| XMDN, XMD0 (ibd's mirror) | 19.6 | 1.58 | 0.068, 0.054 | 0.107, 0.086 |
| XMDP, XMPO (threshold current) | 16 | 1.12 | 0.051 each | 0.057 each |
| XM2N, XMCT, RT1 (1 % 0.05 dB), RT2 | - | - | - | under 0.02 |
| the detector, root sum of squares | | | | 0.37 |
| XMPD in pa_bias (ibd's scale) | 20 | 1.0 | 0.070 per % | about 0.17 |

About 0.41 dB in all, against 0.30 read from note 52's 10 samples.

**Sizes tried** (scratch deck; shifts from the cell of commit b99b700 at 0.02 dB/ns, in dB; the lag
from the readings at 0.01 and 0.02 dB/ns, det on / det off):

| change | det on | det off | lag, ns |
|---|---|---|---|
| none | -1.84 dBV | -3.71 dBV | 15 / 18 |
| followers and replica 2 um / 2 um | +0.44 | +0.44 | 16 / 19 |
| followers and replica 4 um / 1 um, pair and loads x4, XIS and XIR in XMD0's units | -1.11 | -1.56 | - |
| pair 16 um / 1 um (area x4) | +0.12 | -0.20 | 21 / 24 |
| loads 4 um / 2 um | +0.01 | -0.10 | 16 / 21 |
| CH 50 fF | -0.03 | +0.07 | 13 / 16 |

The lag is the comparator's at small overdrive more than CH's. The followers at 2 um / 2 um, with XIS
and XIR in XMD0's units and 4 um / 2 um loads (E0), in the benches at ff_hot_1v4:

| run | det_on_dbm (carrier) | det_off_dbm | det_rise_ns | fade on / release / beat, 2.4835 GHz | fade_margin_db |
|---|---|---|---|---|---|
| commit b99b700 | -5.616 | -8.068 | 8.51 | -5.481 / -8.722 / -10.23 | 1.510 |
| E0 | -4.967 | -7.594 | 10.67 | -4.822 / -8.094 / -9.929 | 1.835 |

E0 failed det_on_margin (1.967 dB) and det_on_margin_edges (1.822 dB). Its gates swung 0.19 dB less
for the same carrier (det_on_v 0.879 V at -4.967 dBm against 0.833 V at -5.616 dBm), and the tail-on
copy, whose own detector only loads its gates, beat 0.30 dB earlier: the larger followers' gates load
and detune balun_in, and so cost the lock's reach.

**The circuit run in the benches (H).** Followers and replica as before; XIS and XIR in XMD0's units
(1.4 um / 2.8 um, m = 2 and 9; 82 um2 on ibd for 61); loads 4 um / 2 um; XMPD as two stacks of two 20
um / 1 um (80 um2, 4.99, 4.95, 4.97 and 5.03 uA at tt, ss_cold_1v6, ss_hot and ff_hot_1v4 against
4.98, 4.95, 4.95 and 5.01 uA); RT1 24.8 kohm and RT2 7.2 kohm (6 % up). Estimated sigma 0.33 dB. The
scratch deck's wake (bias_en to the detector's output, ibd ideal): 53.8 ns before, 59.3 ns with the
larger sinks; XMDP and XMPO at twice the area would add another 9.4 ns on pb.

| row, ff_hot_1v4 | commit b99b700 | H |
|---|---|---|
| carrier: det_on_dbm / det_off_dbm / hysteresis | -5.616 / -8.068 / 2.45 dB | -5.266 / -7.902 / 2.64 dB |
| det_on_margin / release_margin | 2.616 / 13.57 dB | 2.266 / 13.74 dB |
| det_rise / det_fall / det_current | 8.51 / 16.71 ns / 37.57 uA | 9.48 / 17.53 ns / 37.63 uA |
| fade, 2.4835 GHz: on / release / beat | -5.481 / -8.722 / -10.23 dBm | -5.131 / -8.490 / -10.23 dBm |
| fade_margin / det_on_margin_edges | 1.510 / 2.481 dB | 1.744 / 2.131 dB |
| fade over 10 samples: margin | 0.54 to 2 dB, 2 under 1 (run 15) | 0.44 to 2 dB, mean 1.41, 1 under 1 |
| sigma of turn-on / release / beat | - / 0.30 / 0.33 dB (note 52) | 0.34 / 0.44 / 0.33 dB |
| fade_refire over the samples | 0 | 0 |
| carrier over 10 samples: det_on_margin | 2.523 to 3.329 dB (run 15) | 1.869 to 2.975 dB, 1 under 2 |
| release_margin over 10 samples | 12.75 to 13.93 dB (run 15) | 12.87 to 14.18 dB |
| sigma of det_on_dbm / det_off_dbm (carrier) | - | 0.34 / 0.40 dB |

The samples are new draws: XMPD's three added devices move the fixed seeds' sequence for every device
after them, so sample 1 here is not run 15's sample 1. Here sample 1 beats at -9.39 dBm, 0.84 dB
above the nominal beat: with a release exactly at nominal it would still read 0.90 dB. The fade's
turn-on over the samples read 1.73 dB of margin at the least (sample 6), and the carrier bench's
det_on_margin_mismatch missed (1.869 dB, sample 6). H is not kept (note 54); its cell is in no commit.
Not run on H, once those two had settled it: carrier at tt, fade at 2.40 GHz and at ss_cold_1v6, fade
over mismatch at ss_cold_1v6, freerun (its followers and replica as before), wake.

## The 27 crossings, run 15's circuit, commit 8cd5fa9

`make grid J=8` on a clean clone of commit 8cd5fa9 (the trapezoidal rule at reltol 3e-4, CF 0.608 pF,
the injection pair at 2.25 mA idle), after run 15, on the quiet machine: freerun, rf at 2.40, 2.44 and
2.4835 GHz, and wake at 2.44 GHz from power-down, at the 27 crossings of process, supply and
temperature (tests/cases/grid.toml); 1838 s. Then `make grid J=8 GRID_BENCHES=pdown` at the nine 85 C
crossings. Every binding row holds at every crossing:

- f_free 2.4122 (ff, 1.4 V, 85 C) to 2.4733 GHz (ss, 1.6 V, -40 C); start-up 22.93 ns at most.
- rf (81 runs): Pout at 2.44 GHz 10.81 dBm at least (ff, 1.4 V, 85 C; 10.47 dBm at 2.4835 GHz there);
  PAE at 2.44 GHz 23.55 % at least (ff, 1.6 V, 85 C); S11 -9.98 dB or better (ff, 1.6 V, 85 C, 2.4835
  GHz); drift 1.26 deg at most (ss, 1.4 V, 85 C). Pdc, bound at 1.5 V and 27 C only: 49.24 mW there
  (43.6 to 56.1 mW over the crossings). Vds 2.54 V and Vgd 2.17 V at most (rating 3.0 V); M5 0.92 V in
  rf; tail 24.62 to 25.67 mA; iref headroom 0.489 V at least.
- wake (27 runs): settle 326.8 to 333.0 ns, ready 406.1 to 406.2 ns, ready 73.2 ns or more after the
  settle; M5 1.235 V at most (ff, 1.6 V, 85 C) against 1.32 V.
- pdown at the nine 85 C crossings (440 s): ipd_ua 0.69 to 1.69 uA (ff, 1.6 V, 85 C), ipd_iref_ua 0.99 to 2.12 uA, M5 1.213 V at most; limit 5 uA.

| crossing | f_free, GHz | start-up, ns | Pout 2.44, dBm | PAE 2.44, % | Pout 2.4835, dBm | S11 worst of three, dB | drift worst edge, deg | tail, mA | settle / ready, ns |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v4_m40 | 2.4507 | 15.03 | 11.43 | 29.17 | 11.25 | -12.14 | 0.079 | 24.87 | 327.6 / 406.1 |
| tt_1v4_27 | 2.4377 | 16.93 | 11.12 | 27.54 | 10.90 | -11.97 | 0.122 | 25.04 | 328.9 / 406.1 |
| tt_1v4_85 | 2.4266 | 20.79 | 10.85 | 26.07 | 10.57 | -11.70 | 0.554 | 25.22 | 331.3 / 406.1 |
| tt_1v5_m40 | 2.4552 | 15.07 | 11.64 | 28.05 | 11.46 | -12.07 | 0.079 | 25.08 | 328.1 / 406.2 |
| tt_1v5_27 | 2.4438 | 16.34 | 11.31 | 26.44 | 11.10 | -11.93 | 0.073 | 25.22 | 328.9 / 406.1 |
| tt_1v5_85 | 2.4334 | 18.35 | 11.02 | 24.99 | 10.77 | -11.67 | 0.108 | 25.35 | 330.1 / 406.1 |
| tt_1v6_m40 | 2.4584 | 15.28 | 11.81 | 26.94 | 11.64 | -12.03 | 0.084 | 25.28 | 327.2 / 406.1 |
| tt_1v6_27 | 2.4478 | 16.32 | 11.48 | 25.40 | 11.28 | -11.90 | 0.069 | 25.39 | 328.5 / 406.2 |
| tt_1v6_85 | 2.4383 | 17.90 | 11.18 | 23.98 | 10.94 | -11.66 | 0.064 | 25.48 | 329.7 / 406.2 |
| ss_1v4_m40 | 2.4635 | 14.15 | 11.34 | 29.32 | 11.21 | -14.00 | 0.071 | 24.64 | 327.2 / 406.1 |
| ss_1v4_27 | 2.4478 | 16.61 | 11.09 | 27.93 | 10.92 | -13.84 | 0.194 | 24.88 | 328.9 / 406.1 |
| ss_1v4_85 | 2.4373 | 22.93 | 10.82 | 26.49 | 10.60 | -13.62 | 1.262 | 24.92 | 333.0 / 406.2 |
| ss_1v5_m40 | 2.4697 | 13.40 | 11.54 | 28.06 | 11.43 | -13.95 | 0.063 | 24.89 | 326.8 / 406.2 |
| ss_1v5_27 | 2.4564 | 15.13 | 11.24 | 26.57 | 11.10 | -13.83 | 0.067 | 25.04 | 327.6 / 406.1 |
| ss_1v5_85 | 2.4440 | 18.16 | 11.00 | 25.26 | 10.80 | -13.57 | 0.183 | 25.21 | 329.7 / 406.1 |
| ss_1v6_m40 | 2.4733 | 13.44 | 11.70 | 26.88 | 11.60 | -13.92 | 0.064 | 25.09 | 326.8 / 406.1 |
| ss_1v6_27 | 2.4616 | 14.52 | 11.39 | 25.39 | 11.26 | -13.83 | 0.064 | 25.22 | 327.6 / 406.1 |
| ss_1v6_85 | 2.4505 | 16.98 | 11.12 | 24.04 | 10.95 | -13.59 | 0.058 | 25.33 | 328.9 / 406.1 |
| ff_1v4_m40 | 2.4306 | 17.35 | 11.44 | 28.55 | 11.20 | -10.47 | 0.092 | 25.07 | 328.9 / 406.1 |
| ff_1v4_27 | 2.4208 | 18.81 | 11.11 | 26.87 | 10.82 | -10.31 | 0.105 | 25.22 | 329.7 / 406.1 |
| ff_1v4_85 | 2.4122 | 21.61 | 10.81 | 25.33 | 10.47 | -10.06 | 0.290 | 25.38 | 331.3 / 406.1 |
| ff_1v5_m40 | 2.4343 | 17.15 | 11.66 | 27.52 | 11.42 | -10.39 | 0.098 | 25.28 | 328.1 / 406.1 |
| ff_1v5_27 | 2.4253 | 18.62 | 11.32 | 25.91 | 11.04 | -10.24 | 0.099 | 25.40 | 328.9 / 406.2 |
| ff_1v5_85 | 2.4174 | 20.14 | 11.01 | 24.43 | 10.68 | -10.02 | 0.111 | 25.51 | 330.5 / 406.1 |
| ff_1v6_m40 | 2.4367 | 16.09 | 11.86 | 26.52 | 11.61 | -10.33 | 0.088 | 25.53 | 327.6 / 406.1 |
| ff_1v6_27 | 2.4285 | 17.37 | 11.50 | 24.98 | 11.23 | -10.19 | 0.083 | 25.59 | 328.1 / 406.1 |
| ff_1v6_85 | 2.4212 | 19.05 | 11.18 | 23.55 | 10.86 | -9.98 | 0.076 | 25.66 | 329.3 / 406.1 |

## Time step: trapezoidal at reltol 3e-4 (design review R43)

Single `signoff sim` runs at tt on the extracted core of commit 4da2f88 (balun_out's CF at 0.60 pF,
before the re-centring below), the configuration's [spice] options changed and nothing else; one ngspice
thread each, on a machine shared with other runs, so the times are a guide. The integration method and
its tolerance set the step: with gear at reltol 1e-4 the locked core took 164 points a carrier period
in the wake bench, 2.7 times the rf bench's, because the sequencer's event-driven bridges in the same
circuit hold the step there (the wake deck with the enables as fixed sources in place of d_cosim: 45,782
points for 450 ns against 120,746).

f_free (freerun, tt), against the method and its tolerance:

| method, reltol | fosc_ghz | startup_ns | swing_diff_v | run, s |
|---|---|---|---|---|
| gear, 3e-4 | 2.4404 | 16.361 | 1.4986 | 77 |
| gear, 1e-4 (the former sign-off) | 2.4422 | 16.358 | 1.4980 | 89 |
| gear, 1e-5 | 2.4486 | 16.343 | 1.4979 | 147 |
| trapezoidal, 3e-4 (adopted) | 2.4484 | 16.308 | 1.4992 | 59 |
| trapezoidal, 1e-4 | 2.4487 | 16.309 | 1.4986 | 82 |
| trapezoidal, 1e-5 | 2.4500 | 16.306 | 1.4973 | 123 |

Gear read f_free 7.8 MHz low at its former tolerance: its numerical damping slows an oscillator, and
only at reltol 1e-5 does it come within 1.4 MHz of the trapezoidal rule's 1e-5 figure. The trapezoidal
rule at 3e-4 is within 1.6 MHz of it at half the former points. With it the core runs 6.2 MHz above
its former centre, so balun_out's CF was re-centred from 0.60 to 0.608 pF (-0.82 MHz a fF at tt: 0.62
pF gave 2.4316 GHz, 0.64 pF 2.4152; doc/failures.md, note 50).

The other benches at tt, gear at 1e-4 against trapezoidal at 3e-4, CF 0.60 pF:

| bench, figure | gear 1e-4 | trapezoidal 3e-4 |
|---|---|---|
| wake 2.44 GHz (762 ns timeline): settle_ns, ready_ns, ready_margin_ns | 329.3, 406.1, 76.87 | 329.3, 406.1, 76.86 |
| wake: final_amp_v, vds_peak_v, vgd_peak_v, m5_vmax_v | 1.864, 2.3635, 2.1428, 1.0376 | 1.863, 2.3631, 2.1429, 1.0381 |
| wake: transient points, run s | 235,907; 469 | 117,016; 283 |
| rf 2.4835 GHz: pout_dbm, pae_pct, s11_db, hd3_dbc | 10.859, 24.67, -12.261, -24.72 | 10.910, 24.96, -12.397, -24.17 |
| rf: balun_loss_db, tail_ma, m5_vmax_v, drift_deg, lock_phase_deg | 1.6965, 25.208, 0.7184, 0.057, 93.35 | 1.698, 25.221, 0.7136, 0.074, 96.71 |
| rf: run, s | 105 | 59 |
| carrier: det_on_dbm, det_off_dbm, release_margin_db | -6.580, -8.894, 13.87 | -6.642, -8.955, 13.83 |
| carrier: det_rise_ns, det_fall_ns, ft_v, det_idd_ua; run, s | 6.219, 17.70, 0.1141, 37.13; 205 | 6.166, 17.80, 0.1147, 37.12; 185 |

The rf differences at the band edge follow f_free's: 6 MHz nearer the carrier, the lock phase 3.4 deg
smaller of its offset and Pout 0.05 dB up. Gear at reltol 5e-4 and 1e-3 took M5's largest terminal
voltage in the wake run to 1.128 V (vgt 0.09 V below ground for a step at 138 ns, in the bias ramp),
against 1.038 V at 1e-4 and 3e-4: looser gear was not an option.

pdown at tt, 85 C, with the trapezoidal rule (commit after 65a2a51, CF 0.608 pF, the injection replica of
note 51): the clock pin's charge, read as the positive half of its current, gave 0.74 uA (0.26 with
gear): the trapezoidal rule rings a capacitor's current from step to step after an edge, and a
rectified reading keeps the ringing. Read as the signed current from each rising edge to the next
falling one, a charge, it gives 0.263 uA. Then ipd_ua 0.902 (logic 0.631, clock pin 0.263, analog
0.008) and ipd_iref_ua 1.253 (analog with the reference on, less its 50 uA, 0.359), against gear's 0.552
and 0.597 on the former circuit: the analog currents, averages of a few nA over 49 carrier periods,
differ by up to 0.35 uA between the methods, 7 % of the 5 uA limit.

## Lock range at every corner, commits 78e2870 and 91ecad4

    make lockrange CORNER=C J=2 LR=/tmp/cost/lr    # C = ff_hot_1v4, ff_hot, tt, ss_hot, ss_cold_1v6
    make lockrange-table LR=/tmp/cost/lr

The circuit after the injection pair's bias was doubled (doc/failures.md, note 51), with the
trapezoidal rule; ff_hot_1v4, ff_hot and tt at commit 78e2870, ss_hot and ss_cold_1v6 after the
power-down switches (91ecad4), which are off in these runs. 27 rf runs a corner (2.20 to 2.70 GHz in
20 MHz steps, and 2.4835 GHz) and one freerun, two at a time beside other work, 10 to 16 minutes a
corner; locked is drift_deg <= 36; half-ranges are lower bounds, fine to 20 MHz.

| corner | f_free GHz | locked GHz | below MHz | above MHz | larger edge offset MHz | need MHz | budget |
|---|---|---|---|---|---|---|---|
| tt | 2.4438 | 2.28 to 2.60 | 163.8 | 156.2 | 43.9 | 87.7 | met |
| ss_hot | 2.4410 | 2.32 to 2.56 | 121.0 | 119.0 | 42.5 | 85.0 | met |
| ss_cold_1v6 | 2.4733 | 2.30 to 2.66 | 173.3 | 186.7 | 73.3 | 146.6 | met |
| ff_hot_1v4 | 2.4122 | 2.26 to 2.56 | 152.2 | 147.8 | 71.3 | 142.7 | met |
| ff_hot | 2.4177 | 2.26 to 2.58 | 157.7 | 162.3 | 65.8 | 131.6 | met |

The doubled injection widened ff_hot_1v4's upper half-range from 130.2 to 140.3 MHz to at least 147.8
MHz, and ff_hot's from 133.2 to 138.2 to at least 162.3: the half-range budget is met at every corner.

## The sign-off's cost, second round: freerun, carrier, model, commit 78e2870 (design review R43)

Single `signoff sim` runs, extracted core, one ngspice thread each, on a machine shared with two other
workers (load 4 to 7 on 8 cores); run 15's times were taken under CI's own load, so the times compare
only roughly. Figures are compared with run 15's (clean clone of 8cd5fa9, the same circuit).

**freerun: the tail enabled at 10 ns, not 250 ns.** The bias is settled from the operating point at
t = 0; every window keeps its place after the enable (fosc_ghz from 130 ns after it, the final swing
over its last 20 ns at 150 to 170 ns after it). 420 ns became 180 ns.

| corner | startup_ns | fosc_ghz | swing_diff_v | vds_peak_v | vgd_peak_v | run, s |
|---|---|---|---|---|---|---|
| tt, run 15 | 16.3376 | 2.44385 | 1.49921 | 2.20052 | 1.49921 | 53 |
| tt, enable at 10 ns | 16.3376 | 2.44385 | 1.49921 | 2.20052 | 1.49921 | 28 |
| ss_hot, run 15 | 27.1712 | 2.44101 | 1.49423 | 2.08207 | 1.49423 | 53 |
| ss_hot, enable at 10 ns | 27.1711 | 2.44101 | 1.49423 | 2.08207 | 1.49423 | 26 |

The model bench at tt on it (its freerun read from the deck's own enable and end): f_free_ghz 2.44385,
half_range_mhz 121.945, k_inj 0.2712, tau_osc_ns 2.68, tau_bias_ns 33.39, r_d_ohm 91.36, pout_dbm
11.5146, wake_ns 224, idd_ma 32.76, pout_err_db 0.2046, phase_err_deg 0.996: run 15's, each to the digit
printed; 271 s against 376 s.

**carrier: the ramp turned and stopped by the detector, and one circuit in two passes.** (1) The ramp
from -12 dBm (was -13), turned 1 dB after the detector's output rises (was at -4 dBm), stopped 2 dB
under its release (was at -13 dBm): at tt the run ends at 408.7 ns (was 565). (2) The feedthrough copy,
a second circuit through the whole run, replaced by a first transient of 142 ns on the product's own
devices with the core's carrier input switched to vdd (`alterparam`, `reset`), then the product's
transient.

| run | det_on_dbm | det_off_dbm | det_rise_ns | det_fall_ns | release_margin_db | ft_v, V | det_idd_ua | run, s |
|---|---|---|---|---|---|---|---|---|
| tt, run 15 | -6.732 | -9.172 | 6.374 | 17.07 | 13.92 | 0.109847 | 37.5611 | 163 |
| tt, (1) | -6.732 | -9.172 | 6.374 | 17.07 | 13.92 | 0.109848 | 37.5611 | 110 |
| tt, (1) and (2) | -6.732 | -9.172 | 6.374 | 17.07 | 13.92 | 0.109847 | 37.5611 | 75 |
| ss_cold_1v6, run 15 | -7.991 | -10.43 | 4.99 | 16.21 | 14.59 | 0.0857246 | 37.7971 | 157 |
| ss_cold_1v6, (1) and (2) | -7.991 | -10.43 | 4.99 | 16.22 | 14.58 | 0.085729 | 37.7971 | - |
| ss_cold_1v6 sample 1, run 15 | -8.959 | -11.62 | 4.708 | 18.29 | 13.38 | 0.0859442 | 38.3877 | - |
| ss_cold_1v6 sample 1, (1) and (2) | -8.959 | -11.62 | 4.708 | 18.29 | 13.31 | 0.0866674 | 37.3917 | - |
| ss_cold_1v6 sample 2, run 15 | -7.961 | -10.39 | 4.996 | 15.85 | 14.83 | 0.0838226 | 37.2927 | - |
| ss_cold_1v6 sample 2, (1) and (2) | -7.961 | -10.39 | 4.996 | 15.85 | 14.57 | 0.0862381 | 37.8224 | - |

At the corners the figures agree to the digit (the feedthrough pass's 1 ohm switch on the core's
carrier input moves ft_v by 5e-6 V). Over mismatch ft_v and det_idd_ua now differ: the former copy was a
second set of devices with its own mismatch draw, so a sample's release was set against another
chip's feedthrough and another detector's current; the two passes read both on the sample's own
devices, as the rows mean them. In writing the pass's switch a B source read `{1-ft}*2*...` as
`1-ft*2*...`: ngspice puts a braced parameter expression into a B source's text without brackets, so
the deck brackets its own, `(1-ft)`.

**In CI.** Run 16 (commit e7ad00d) and run 17 (commit c63e0fb), clean clones, with the power-down
switches (note 53) in the circuit: carrier 41.1 CPU-minutes (run 15: 64.4), freerun 23.4 (34.6), model
22.0 (23.1); fade 69.3 (58.0), wake 61.7 (55.2), rf 45.1 (38.0), tailstep 10.9 (7.8) ran dearer with ten
more devices in every run and on a machine whose own spread is some 10 %; the whole spec check 332.5
CPU-minutes in 42.7 minutes (344 in 44.3), the faults check 11.4 minutes (10.4), 56.4 minutes from
clone to last line (56.5). The tail-ratio fault's model bench, five corners run two at a time while
the four faults ran side by side, sets the faults check: tt 366 s, the other corners 198 to 231 s in
run 16.

**Looked at and left.** (a) An event-driven instance in the circuit holds the step: the rf deck at tt
with nothing else added took 37,923 points (the 8 ps limit), with one XSPICE adc_bridge on a constant
input 60,488, on a 32 MHz clock 60,590, and with burst_seq in d_cosim beside it 60,605, its steps
falling to 1.3 to 2 ps at the same phases of every carrier period; no option was found that restores
the step, and the sequencer must act in the wake runs, so the wake benches keep it. (b) The Newton
tolerances on the rf deck at tt: abstol 1e-9 took 7 % fewer iterations, vntol 1e-5 1 %; not worth a
change of accuracy. (c) rf's 100 ns before its 200 ns window: at ss_hot the output comes within 0.1 dB
and 2 deg of its final value only 106 to 123 ns after the start (run 15), so it stays.

## The sign-off's cost: pdown, carrier, model, commit 4da2f88 (design review R43, R46)

Single `signoff sim` runs at 85 C (pdown) or at the corner named, extracted core, one ngspice thread
each, at most two at once on a machine shared with other runs (load 3 to 8 on 8 cores); run times are
wall-clock, and the baselines at tt were taken on a quiet machine.

**pdown and pdown_iref from one run** (benches/pdown.sp, doc/design.md). The former benches: two runs of
300 ns each, the carrier on from 0, one figure each. The new one: 431 ns, the logic's 190 ns
with the carrier off stepped at the clock's edges (250 ps limit), the carrier's 200 ns at its own
~11 ps step.

| figure | tt, former | tt, new | ff_hot, former | ff_hot, new |
|---|---|---|---|---|
| ipd_ua (row pdown), uA | 0.5604 | 0.5521 | 1.4093 | 1.4237 |
| ipd_iref_ua (row pdown_iref; former pdown_iref.ipd_ua), uA | 0.5659 | 0.5965 | 1.408 | 1.4684 |
| ipd_clk_ua, uA | 0.2716 | 0.2625 | 0.3056 | 0.2931 |
| logic (VDDS), uA | - | 0.6053 | - | 1.2973 |
| analog, carrier on; with iref on, less 50 uA, uA | - | -0.3158; -0.2714 | - | -0.1667; -0.1220 |
| settling, second window less first, uA | - | -0.068; -0.094 | - | -0.036; -0.022 |
| m5_vmax_v, V | 1.1168 | 1.1173 | 1.2122 | 1.2127 |
| enable_max_v, uV | 45.9 | 58.7 | 53.3 | 48.9 |
| transient rows | 27133 | 19350 | 26883 | 19202 |
| run time, both rows | 2 x 11 min 50 s (quiet) | 7 min 13 s | 2 x 13 min 0 s (pdown timed, pdown_iref taken as equal) | 9 min 40 s |

The former pdown_iref figures are run 13's (doc/datasheet.md, same circuit; its pdown figures equal
the former pdown runs above to the digit). The windows move by 0.02 to 0.09 uA, 2 % of the 5 uA limit
at most, and always downward: a charging current from vdd that decays, so the new figures read high
where they differ (ipd_iref_ua 0.03 and 0.06 uA above the former, whose reference was on from the
operating point). The analog current alone in the window, carrier on, 49-period windows, was within
0.02 uA between 25 ps and 250 ps step limits (analog-only design runs, tt). The model bench's pdown,
carrier off, gave I_PD 0.6726 uA at ss_hot against 0.6796 in model/params/ss_hot.svh, in 27 s against
about 2.5 minutes. Over the five corners: about 45 CPU-minutes for both rows against 108.

**Carrier ramps** (benches/carrier.sp unchanged). Direct ngspice runs of the bench's own tt deck with
the ramps changed, against the bench as it stands:

| figure | 0.04 dB/ns, -13 to -4, 10 ps (bench) | 0.1 dB/ns, -14 to -1, 10 ps | 0.2 dB/ns, -14 to -1, 10 ps | 0.1 dB/ns, 20 ps |
|---|---|---|---|---|
| det_on_dbm | -6.580 | -5.970 | -5.098 | -5.783 |
| det_off_dbm | -8.894 | -9.696 | -10.99 | -9.518 |
| det_on_v / det_off_v, V | 0.7431 / 0.5635 | 0.7999 / 0.5138 | 0.8853 / 0.4437 | 0.805 / 0.515 |
| release_margin_db | 13.87 | 13.07 | 11.80 | 13.13 |
| det_rise_ns / det_fall_ns | 6.219 / 17.70 | 6.219 / 17.70 | 6.219 / 17.70 | 6.31 / 17.75 |
| ft_v, V | 0.11407 | 0.11407 | 0.11407 | 0.11353 |
| run, s (length) | 205 (565 ns) | 166 (375 ns) | 147 (245 ns) | 199 (375 ns) |

The readings move linearly with the slope: the detector lags a ramp by about 9 to 10 ns rising and 13
ns falling, so the bench's own readings sit 0.4 dB (turn-on) and 0.5 dB (release) on the pessimistic
side of the static thresholds, and a steeper ramp adds (slope - 0.04 dB/ns) x that lag: 0.6 and 0.8 dB
at 0.1 dB/ns. det_on_margin_mismatch has 0.32 dB of room at ff_hot_1v4 (run 13), so no tolerance that
the rows can carry buys a shorter ramp (0.1 dB would allow 0.048 dB/ns, while a range wide enough for
thresholds 1.5 dB higher would need a longer one). A 20 ps step limit ran slower (more Newton work
per step) and moved det_on_dbm 0.19 dB. The bench stays as it is. At ss_hot, unchanged: det_on_dbm
-5.878, det_off_dbm -8.301, release_margin_db 12.55, rise 8.467 ns, fall 19.52 ns, 204 s.

**Model bench** (model/model_bench.py): the transistors at 2.44 and 2.4835 GHz at tt only. tt: 7 min 2 s
(pout_dbm 11.272, pout_err_db 0.1975, phase_err_deg 1.603); ss_hot: 4 min 48 s (pout_dbm 10.839, no
compared figures), against about 7.5 minutes a corner before. The fit reads none of the skipped runs,
so model_pout, the tail-ratio fault's row, is unchanged.

## With the carrier detector, commit 3ae8603

The circuit of run 12: pa_core with the carrier input in its tail's NAND, extracted and merged as
drawn, with pa_bias (off with en low whatever iref does) and carrier_det as schematics, 2026-12-23
(UTC), on a machine shared with run 12 itself (load about 10 on 8 cores).

### The 27 crossings: f_free and start-up

    make grid GRID_BENCHES="rf freerun" J=2    # its rf part stopped; rf below

freerun at all 27 crossings (the core's carrier input tied high): f_free 2.4095 GHz (ff, 1.4 V, 85 C)
to 2.4718 GHz (ss, 1.6 V, -40 C), inside 2.40 to 2.4835 GHz at every crossing; start-up 13.3 ns (ss,
1.6 V, -40 C) to 22.95 ns (ss, 1.4 V, 85 C), under the 100 ns limit.

| MOS | vdd | -40 C | 27 C | 85 C |
|---|---|---|---|---|
| tt | 1.4 V | 2.4487 | 2.4359 | 2.4241 |
| tt | 1.5 V | 2.4530 | 2.4422 | 2.4312 |
| tt | 1.6 V | 2.4561 | 2.4461 | 2.4364 |
| ss | 1.4 V | 2.4620 | 2.4462 | 2.4350 |
| ss | 1.5 V | 2.4682 | 2.4549 | 2.4418 |
| ss | 1.6 V | 2.4718 | 2.4603 | 2.4487 |
| ff | 1.4 V | 2.4283 | 2.4188 | 2.4095 |
| ff | 1.5 V | 2.4318 | 2.4233 | 2.4151 |
| ff | 1.6 V | 2.4357 | 2.4262 | 2.4189 |

### The 27 crossings: rf, wake and power-down

    make grid GRID_BENCHES="rf wake" J=5 GO=build/grid13
    make grid GRID_BENCHES=pdown GRID="tt_1v4_85 tt_1v5_85 tt_1v6_85 ss_1v4_85 ss_1v5_85 ss_1v6_85 ff_1v4_85 ff_1v5_85 ff_1v6_85" J=5 GO=build/grid13pd

At commit 41ee72d (the circuit of run 12; rfpost's drift reading mended), 2026-12-23 (UTC), after
run 13 had ended, beside `make perfinger` on three cores: rf at 2.40, 2.44 and 2.4835 GHz (81 runs),
wake at 2.44 GHz (27 runs, from the power-down state, iref gated on at the request) and pdown at the
nine 85 C crossings (carrier at -3 dBm, the sequencer at transistor level). Columns as in the grid
before the detector below; pdown's row is at 85 C. The pdown grid's table failed in that commit's
Makefile (its columns lacked the runs' temp=85) and was printed by benches/runfigs.py from the saved
output with pdown.ipd_ua@temp=85, as the Makefile now asks.

| crossing | Pout 2.44 GHz dBm | Pout, least of three | PAE 2.44 GHz % | PAE, least | S11, worst dB | drift, worst deg | tail mA | iref headroom V | settle ns | ready ns | pdown uA (85 C) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v4_m40 | 11.22 | 11.04 | 28.9 | 27.5 | -12.55 | 0.14 | 24.85 | 0.540 | 328.1 | 406.1 | - |
| tt_1v4_27 | 10.91 | 10.68 | 27.3 | 25.7 | -12.23 | 0.08 | 25.03 | 0.570 | 329.7 | 406.1 | - |
| tt_1v4_85 | 10.64 | 10.32 | 25.8 | 23.8 | -11.77 | 0.60 | 25.21 | 0.599 | 332.2 | 406.1 | 0.47 |
| tt_1v5_m40 | 11.40 | 11.23 | 27.7 | 26.5 | -12.54 | 0.09 | 25.07 | 0.641 | 328.5 | 406.1 | - |
| tt_1v5_27 | 11.07 | 10.86 | 26.1 | 24.7 | -12.26 | 0.09 | 25.20 | 0.671 | 329.3 | 406.1 | - |
| tt_1v5_85 | 10.78 | 10.50 | 24.6 | 22.9 | -11.85 | 0.12 | 25.34 | 0.700 | 330.9 | 406.1 | 0.56 |
| tt_1v6_m40 | 11.55 | 11.39 | 26.5 | 25.4 | -12.53 | 0.10 | 25.28 | 0.742 | 328.1 | 406.1 | - |
| tt_1v6_27 | 11.22 | 11.01 | 25.0 | 23.7 | -12.27 | 0.01 | 25.38 | 0.772 | 328.9 | 406.1 | - |
| tt_1v6_85 | 10.91 | 10.65 | 23.5 | 22.0 | -11.89 | 0.04 | 25.47 | 0.801 | 330.1 | 406.1 | 0.67 |
| ss_1v4_m40 | 11.12 | 11.01 | 28.9 | 28.1 | -14.67 | 0.01 | 24.63 | 0.489 | 327.6 | 406.1 | - |
| ss_1v4_27 | 10.88 | 10.71 | 27.6 | 26.4 | -14.29 | 0.14 | 24.86 | 0.519 | 329.7 | 406.1 | - |
| ss_1v4_85 | 10.62 | 10.37 | 26.2 | 24.6 | -13.84 | 1.39 | 24.92 | 0.547 | 334.6 | 406.1 | 0.40 |
| ss_1v5_m40 | 11.29 | 11.19 | 27.6 | 26.9 | -14.68 | 0.00 | 24.88 | 0.590 | 327.2 | 406.1 | - |
| ss_1v5_27 | 11.00 | 10.86 | 26.1 | 25.2 | -14.39 | 0.03 | 25.02 | 0.621 | 328.5 | 406.1 | - |
| ss_1v5_85 | 10.76 | 10.54 | 24.8 | 23.6 | -13.90 | 0.17 | 25.20 | 0.649 | 330.5 | 406.1 | 0.47 |
| ss_1v6_m40 | 11.43 | 11.31 | 26.3 | 25.7 | -14.69 | 0.00 | 25.09 | 0.691 | 327.2 | 406.1 | - |
| ss_1v6_27 | 11.12 | 11.00 | 24.9 | 24.1 | -14.44 | 0.01 | 25.20 | 0.722 | 328.1 | 406.1 | - |
| ss_1v6_85 | 10.84 | 10.67 | 23.5 | 22.5 | -14.01 | 0.04 | 25.32 | 0.751 | 329.3 | 406.1 | 0.54 |
| ff_1v4_m40 | 11.24 | 10.98 | 28.3 | 26.5 | -10.71 | 0.02 | 25.06 | 0.593 | 329.3 | 406.1 | - |
| ff_1v4_27 | 10.90 | 10.59 | 26.6 | 24.6 | -10.43 | 0.08 | 25.21 | 0.623 | 330.5 | 406.1 | - |
| ff_1v4_85 | 10.59 | 10.19 | 25.0 | 22.6 | -10.05 | 0.30 | 25.37 | 0.652 | 332.2 | 406.1 | 1.09 |
| ff_1v5_m40 | 11.44 | 11.18 | 27.2 | 25.5 | -10.67 | 0.08 | 25.27 | 0.694 | 328.9 | 406.1 | - |
| ff_1v5_27 | 11.08 | 10.78 | 25.6 | 23.7 | -10.42 | 0.02 | 25.38 | 0.724 | 329.7 | 406.1 | - |
| ff_1v5_85 | 10.76 | 10.38 | 24.1 | 21.9 | -10.08 | 0.07 | 25.50 | 0.753 | 330.9 | 406.1 | 1.23 |
| ff_1v6_m40 | 11.62 | 11.37 | 26.2 | 24.6 | -10.67 | 0.02 | 25.53 | 0.794 | 328.1 | 406.1 | - |
| ff_1v6_27 | 11.25 | 10.95 | 24.6 | 22.8 | -10.39 | 0.03 | 25.59 | 0.824 | 328.5 | 406.1 | - |
| ff_1v6_85 | 10.91 | 10.55 | 23.1 | 21.1 | -10.07 | 0.04 | 25.65 | 0.854 | 329.7 | 406.1 | 1.40 |

Every binding row holds at every crossing. Pout at 2.44 GHz 10.59 dBm (ff_1v4_85) or more, and
10.19 dBm at 2.4835 GHz there, the least of the 81 rf runs; PAE at 2.44 GHz 23.1 % (ff_1v6_85) or
more, 21.1 % the least of all runs (ff_1v6_85, 2.4835 GHz); S11 -10.05 dB (ff_1v4_85, 2.4835 GHz) or
better; drift at most 1.39 deg (ss_1v4_85, 2.4835 GHz); settle 327.2 to 334.6 ns (ss_1v4_85), ready
406.1 ns everywhere, 71.5 ns or more after the settle; power-down 0.40 to 1.40 uA (ff_1v6_85) against
5 uA. pdc, a row at tt, reads 53.7 mW at ff_1v6_m40 (23 of 81 runs over 50 mW, all at 1.6 V or at ff).
Ratings at the crossings: Vds 2.51 V, Vgd 2.23 V (ff_1v6_m40, rf) against 3 V; M5 (thin oxide) 1.235 V
in the wake and 1.212 V in power-down, both at ff_1v6_85, against 1.32 V; the tail 24.63 to 25.66 mA
within 24.2 to 26.2 mA; iref's headroom 0.489 V or more.

### Per finger against merged

    make perfinger J=3 PF=build/perfinger13

At commit 41ee72d, beside the grid above. freerun at tt: f_free 2.4422 GHz merged, 2.4453 GHz on
Magic's own one-device-a-finger netlist (+3.1 MHz, within the 10 MHz the check allows). The three rf
runs on the per-finger netlist passed signoff's 30-minute time-out (as on run 12's loaded machine), so
they were run again by hand in their own folders with ngspice alone, no time-out (2071 to 2113 s each,
five to eight runs sharing the machine), rfpost on each, then `python3 benches/perfinger.py --fin
2.40e9,2.44e9,2.4835e9 build/perfinger13/merged build/perfinger13/perfinger`:

| figure | fin GHz | merged | per finger | per finger - merged |
|---|---|---|---|---|
| f_free | - | 2.4422 GHz | 2.4453 GHz | +3.1 MHz (limit 10) |
| Pout | 2.40 | 11.106 dBm | 11.143 dBm | +0.037 dB (limit 0.2) |
| Pout | 2.44 | 11.074 dBm | 11.121 dBm | +0.047 dB |
| Pout | 2.4835 | 10.859 dBm | 10.914 dBm | +0.055 dB |
| drift | 2.40 / 2.44 / 2.4835 | 0.086 / 0.046 / 0.057 deg | 0.093 / 0.048 / 0.095 deg | |
| S11 | 2.40 / 2.44 / 2.4835 | -15.15 / -13.65 / -12.26 dB | -14.90 / -13.42 / -12.05 dB | +0.21 to +0.25 dB |
| tail | 2.40 to 2.4835 | 25.205 to 25.208 mA | 25.218 to 25.220 mA | +0.012 to +0.014 mA |

perfinger printed: within 10 MHz of f_free and 0.2 dB of Pout. On the per-finger netlist an rf run
takes about 33 times as long a step as on the merged one (20 ns of the 2.44 GHz deck: 143 s against
4.3 s, the same 2.5k points), where its freerun takes 7 minutes for 420 ns; not looked into further.

## The core as drawn, commit 1aca4d8

pa_core netlisted as drawn (one cell's w and ng with m cells), extracted by Magic and merged as drawn
(build/extracted/pa_core_merged.spice), with pa_bias and the baluns as schematics, at commit 1aca4d8
(the circuit of commit b76f691; the commits between change the model's parameters and documents),
2026-12-22 (UTC). Every `signoff sim` closes with "Schematic of pa_bias".

### The 27 crossings

    make grid J=5     # 27 crossings: freerun; rf at 2.40, 2.44, 2.4835 GHz; wake at 2.44 GHz

tests/cases/grid.toml: tt, ss and ff MOS at 1.4, 1.5 and 1.6 V and -40, 27 and 85 C; ss MOS with bcs
passives, ff with wcs, tt at the default. Names read PROCESS_VDD_TEMP (m40 is -40 C). ss_1v6_m40 is
the condition of the corner ss_cold_1v6, ff_1v4_85 that of ff_hot_1v4. About 40 minutes beside the
model bench. Columns: f_free and start-up (freerun); Pout and PAE at 2.44 GHz and the least of the
three frequencies; S11 and drift, the worst of the three and of the two edges; the tail current and
iref's headroom at 2.44 GHz; wake's settle and ready at 2.44 GHz.

| crossing | f_free GHz | start-up ns | Pout 2.44 GHz dBm | Pout, least of three | PAE 2.44 GHz % | PAE, least | S11, worst dB | drift, worst deg | tail mA | iref headroom V | settle ns | ready ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v4_m40 | 2.4491 | 15.1 | 11.22 | 11.04 | 28.9 | 27.6 | -12.70 | 0.14 | 24.84 | 0.548 | 328.1 | 406.1 |
| tt_1v4_27 | 2.4362 | 16.8 | 10.92 | 10.69 | 27.3 | 25.7 | -12.36 | 0.09 | 25.03 | 0.581 | 329.3 | 406.1 |
| tt_1v4_85 | 2.4242 | 20.3 | 10.66 | 10.35 | 25.9 | 23.9 | -11.90 | 0.87 | 25.25 | 0.612 | 331.7 | 406.1 |
| tt_1v5_m40 | 2.4533 | 14.9 | 11.41 | 11.24 | 27.7 | 26.5 | -12.67 | 0.00 | 25.07 | 0.648 | 328.1 | 406.1 |
| tt_1v5_27 | 2.4424 | 16.1 | 11.09 | 10.87 | 26.1 | 24.7 | -12.39 | 0.11 | 25.21 | 0.681 | 328.9 | 406.1 |
| tt_1v5_85 | 2.4313 | 17.6 | 10.80 | 10.52 | 24.7 | 23.0 | -11.97 | 0.03 | 25.36 | 0.712 | 330.5 | 406.1 |
| tt_1v6_m40 | 2.4564 | 15.3 | 11.57 | 11.40 | 26.6 | 25.5 | -12.66 | 0.11 | 25.28 | 0.748 | 327.6 | 406.1 |
| tt_1v6_27 | 2.4463 | 16.3 | 11.23 | 11.03 | 25.0 | 23.8 | -12.39 | 0.05 | 25.39 | 0.781 | 328.5 | 406.1 |
| tt_1v6_85 | 2.4365 | 17.8 | 10.93 | 10.67 | 23.6 | 22.1 | -12.01 | 0.01 | 25.49 | 0.812 | 330.1 | 406.1 |
| ss_1v4_m40 | 2.4623 | 13.6 | 11.12 | 11.01 | 29.0 | 28.1 | -14.86 | 0.05 | 24.60 | 0.499 | 327.2 | 406.1 |
| ss_1v4_27 | 2.4465 | 16.2 | 10.89 | 10.71 | 27.7 | 26.4 | -14.46 | 0.79 | 24.86 | 0.532 | 329.3 | 406.1 |
| ss_1v4_85 | 2.4352 | 22.4 | 10.68 | 10.43 | 26.4 | 24.8 | -13.96 | 3.76 | 25.15 | 0.563 | 334.2 | 406.1 |
| ss_1v5_m40 | 2.4685 | 13.3 | 11.29 | 11.20 | 27.6 | 26.9 | -14.87 | 0.00 | 24.87 | 0.599 | 326.8 | 406.1 |
| ss_1v5_27 | 2.4551 | 14.7 | 11.01 | 10.87 | 26.2 | 25.3 | -14.56 | 0.05 | 25.02 | 0.632 | 328.1 | 406.1 |
| ss_1v5_85 | 2.4419 | 17.9 | 10.77 | 10.56 | 24.9 | 23.6 | -14.06 | 0.29 | 25.21 | 0.663 | 330.1 | 406.1 |
| ss_1v6_m40 | 2.4720 | 13.1 | 11.44 | 11.32 | 26.4 | 25.7 | -14.88 | 0.00 | 25.09 | 0.699 | 326.8 | 406.1 |
| ss_1v6_27 | 2.4604 | 14.3 | 11.13 | 11.01 | 24.9 | 24.2 | -14.61 | 0.00 | 25.21 | 0.732 | 327.6 | 406.1 |
| ss_1v6_85 | 2.4488 | 16.4 | 10.86 | 10.68 | 23.6 | 22.6 | -14.16 | 0.04 | 25.33 | 0.763 | 328.9 | 406.1 |
| ff_1v4_m40 | 2.4287 | 17.2 | 11.26 | 11.00 | 28.4 | 26.6 | -10.82 | 0.00 | 25.06 | 0.600 | 329.3 | 406.1 |
| ff_1v4_27 | 2.4191 | 18.7 | 10.91 | 10.60 | 26.7 | 24.7 | -10.54 | 0.01 | 25.22 | 0.632 | 330.1 | 406.1 |
| ff_1v4_85 | 2.4097 | 21.2 | 10.61 | 10.21 | 25.1 | 22.7 | -10.15 | 0.11 | 25.39 | 0.664 | 331.7 | 406.1 |
| ff_1v5_m40 | 2.4322 | 17.1 | 11.45 | 11.19 | 27.3 | 25.6 | -10.78 | 0.08 | 25.28 | 0.700 | 328.5 | 406.1 |
| ff_1v5_27 | 2.4236 | 18.4 | 11.10 | 10.80 | 25.7 | 23.8 | -10.52 | 0.00 | 25.40 | 0.732 | 329.3 | 406.1 |
| ff_1v5_85 | 2.4153 | 20.1 | 10.78 | 10.41 | 24.2 | 22.0 | -10.18 | 0.01 | 25.52 | 0.764 | 330.9 | 406.1 |
| ff_1v6_m40 | 2.4360 | 15.7 | 11.63 | 11.38 | 26.3 | 24.7 | -10.76 | 0.12 | 25.54 | 0.800 | 327.6 | 406.1 |
| ff_1v6_27 | 2.4264 | 17.2 | 11.26 | 10.97 | 24.7 | 22.9 | -10.49 | 0.09 | 25.61 | 0.832 | 328.5 | 406.1 |
| ff_1v6_85 | 2.4191 | 18.9 | 10.93 | 10.57 | 23.2 | 21.2 | -10.17 | 0.00 | 25.68 | 0.864 | 329.3 | 406.1 |

fosc (2.4097, 'ff_1v4_85') (2.472, 'ss_1v6_m40')

Over the 27 crossings: f_free 2.4097 GHz (ff_1v4_85) to 2.4720 GHz (ss_1v6_m40); Pout at 2.44 GHz
10.61 dBm (ff_1v4_85) or more, and 10.21 dBm at 2.4835 GHz there, the least of all 81 rf runs; PAE at
2.44 GHz 23.2 % (ff_1v6_85) or more; S11 -10.15 dB or better; drift at most 3.76 deg (ss_1v4_85);
start-up at most 22.4 ns; settle 326.8 to 334.2 ns, ready 406.1 ns. Every binding row holds at every
crossing (pdc, a row at tt, reads 47.2 mW at tt_1v5_27 and up to 53.7 mW at 1.6 V). So the lock's five
corners hold the ends of the range: f_free's lowest and highest are at ff_hot_1v4 and ss_cold_1v6.

### The fixture's tolerance

    make fixture J=3    # rf at 2.40 and 2.4835 GHz, every L and C of both baluns at 0.98 and 1.02

| corner | drift, 2.40 GHz, 0.98 | 2.40 GHz, 1.02 | 2.4835 GHz, 0.98 | 2.4835 GHz, 1.02 |
|---|---|---|---|---|
| tt | 0.059 deg | 0.002 deg | 0.002 deg | 0.002 deg |
| ss_cold_1v6 | 0.0001 deg | 0.0002 deg | 0.162 deg | 0.0002 deg |
| ff_hot_1v4 | 0.096 deg | 0.099 deg | 0.095 deg | 0.141 deg |

The lock holds at both band edges with the fixture at +-2 % at the three corners (limit 36 deg).

### Per finger against merged

    make perfinger J=2    # freerun and rf at 2.40, 2.44, 2.4835 GHz at tt on both netlists

On this circuit (commit ce40595), about 40 minutes beside a CI run; per-finger runs take about 7
(freerun) and 8 minutes (rf) each:

| figure | fin GHz | merged | per finger | per finger - merged |
|---|---|---|---|---|
| f_free | - | 2.4424 GHz | 2.4455 GHz | +3.1 MHz (limit 10) |
| Pout | 2.40 | 11.116 dBm | 11.153 dBm | +0.037 dB (limit 0.2) |
| Pout | 2.44 | 11.085 dBm | 11.133 dBm | +0.048 dB |
| Pout | 2.4835 | 10.871 dBm | 10.927 dBm | +0.056 dB |
| drift | 2.40 / 2.44 / 2.4835 | 0.100 / 0.023 / 0.109 deg | 0.079 / 0.032 / 0.078 deg | |
| S11 | 2.40 / 2.44 / 2.4835 | -15.24 / -13.76 / -12.39 dB | -14.99 / -13.52 / -12.17 dB | +0.21 to +0.26 dB |
| tail | 2.40 to 2.4835 | 25.211 to 25.215 mA | 25.226 to 25.227 mA | +0.015 mA |

An earlier run on the layout with S5's sources on vsst before its DC paths were widened (pa_bias with
one reference finger, CF 0.46 pF) read +3.7 MHz and at most +0.063 dB.

### Lock range at every corner

    make lockrange CORNER=C J=7 LR=build/lockrange    # C = tt, ss_hot, ss_cold_1v6, ff_hot_1v4, ff_hot
    make lockrange-table LR=build/lockrange

On this circuit (commit 7dae108, the circuit of run 10), about 3 minutes a corner. Half-ranges are
lower bounds at 20 MHz resolution.

| corner | f_free GHz | locked GHz | below MHz | above MHz | larger edge offset MHz | need MHz | budget |
|---|---|---|---|---|---|---|---|
| tt | 2.4424 | 2.32 to 2.58 | 122.4 | 137.6 | 42.4 | 84.8 | met |
| ss_hot | 2.4377 | 2.34 to 2.54 | 97.7 | 102.3 | 45.9 | 91.7 | met |
| ss_cold_1v6 | 2.4720 | 2.32 to 2.62 | 152.0 | 148.0 | 72.0 | 144.0 | met |
| ff_hot_1v4 | 2.4097 | 2.30 to 2.54 | 109.8 | 130.2 | 73.8 | 147.5 | **missed** |
| ff_hot | 2.4168 | 2.30 to 2.54 | 116.8 | 123.2 | 66.7 | 133.3 | see below |

Finer rf runs above 2.54 GHz (`signoff sim ... rf --corner ff_hot_1v4,ff_hot --at
fin=2.55e9,2.555e9,2.5585e9`): ff_hot_1v4 slips at 2.55 GHz (4680 deg), so its upper half-range is
130.2 to 140.3 MHz against 147.5 needed: missed by 7 to 17 MHz. ff_hot locks at 2.55 GHz (0.11 deg)
and slips at 2.555 GHz (1800 deg): its upper half-range is 133.2 to 138.2 MHz against 133.3 needed,
at the rule's edge. Both band edges lock at every corner (the lock row).

## Extracted core, commit b5f4061

pa_core as drawn, extracted by Magic and merged one instance a device with its wiring capacitance
(build/extracted/pa_core_merged.spice, `make extracted`; doc/design.md, Layout), with pa_bias and the
baluns as schematics. Each `signoff sim` closes with "Schematic of pa_bias". All runs were made at
commit b5f4061 on 2026-12-22 (UTC); the commits after it up to this record change no cell, bench,
layout or script that these runs use.

### Lock range at every corner

Commands, one corner after another, then the table from the saved runs:

    make lockrange CORNER=C J=2 LR=/tmp/sheet/lockrange    # C = tt, ss_hot, ss_cold, ff_cold, ff_hot
    make lockrange-table LR=/tmp/sheet/lockrange

The sweep and its reading are those of the earlier run below: 27 rf runs a corner (2.20 to 2.70 GHz in
20 MHz steps, and 2.4835 GHz) and one freerun; locked is drift_deg <= 36; the half-ranges are lower
bounds, fine to 20 MHz. The run time is `time` of the whole make lockrange.

| corner | run time | f_free GHz | locked GHz | below MHz | above MHz | larger edge offset MHz | need MHz | budget |
|---|---|---|---|---|---|---|---|---|
| tt | 911 s | 2.4434 | 2.34 to 2.54 | 103.4 | 96.6 | 43.4 | 86.8 | met |
| ss_hot | 693 s | 2.4447 | 2.34 to 2.52 | 104.7 | 75.3 | 44.7 | 89.4 | **missed** |
| ss_cold | 886 s | 2.4768 | 2.36 to 2.58 | 116.8 | 103.2 | 76.8 | 153.5 | **missed** |
| ff_cold | 1028 s | 2.4288 | 2.30 to 2.56 | 128.8 | 131.2 | 54.7 | 109.3 | met |
| ff_hot | 863 s | 2.4066 | 2.30 to 2.50 | 106.6 | 93.4 | 76.9 | 153.9 | **missed** |

make lockrange-table printed the same five lines from the saved runs (0.3 s).

- There is no gap at any corner: in each sweep the locked fin form a single run.
- The first fin that slips, on each side: tt 2.32 and 2.56; ss_hot 2.32 and 2.54; ss_cold 2.34 and
  2.60; ff_cold 2.28 and 2.58; ff_hot 2.28 and 2.52 GHz. With each edge put at the first fin that
  slips, the short side is at most 123.2 MHz at ss_cold (153.5 needed) and 113.4 MHz at ff_hot (153.9
  needed): those misses hold at the grid's resolution. At ss_hot it could be 95.3 MHz (89.4 needed),
  so three more rf runs at ss_hot closed the gap (below).
- doc/design.md also asks for a half-range of at least 150 MHz at the worst corner. No corner reaches
  it: the shorter half-range runs from 75.3 MHz (ss_hot) to 128.8 MHz (ff_cold).
- Against the schematic (the earlier run below) the extracted core locks over a narrower range: at tt
  2.34 to 2.54 GHz against 2.32 to 2.56 GHz, and at ss_hot 2.34 to 2.52 against 2.36 to 2.54 GHz.
- Slipping runs read 360 to 20160 deg. Locked runs read 0.0012 to 25.4 deg, the largest at ss_hot
  (6.2 to 13.1 deg across its sweep's locked fin, 16.8 and 25.4 deg at 2.525 and 2.53 GHz).

ss_hot's upper edge, at 5 MHz and then 1 MHz past the sweep's last locked fin (2026-12-22, 159 s and
67 s):

    signoff sim signoff/purl_lock.toml rf --corner ss_hot --samples 0 -j 1 \
      --at fin=2.525e9,2.53e9,2.535e9 --out /tmp/sheet/refine/ss_hot
    signoff sim signoff/purl_lock.toml rf --corner ss_hot --samples 0 -j 1 \
      --at fin=2.534e9 --out /tmp/sheet/refine/ss_hot_2534

| fin GHz | 2.525 | 2.53 | 2.534 | 2.535 |
|---|---|---|---|---|
| drift_deg | 16.8 | 25.36 | 360 | 1080 |
| pout_dbm | 9.494 | 9.271 | 9.091 | 9.046 |

So ss_hot locks to 2.530 GHz and slips at 2.534 GHz: its upper half-range is 85.3 to 89.3 MHz, under
the 89.4 MHz needed, a miss by less than 4.1 MHz.

The same runs at the band edges and the centre, the locked rows' points; all met except **pae at
ff_hot**, as in run 5:

| corner | drift_deg 2.40 / 2.4835 GHz | pout_dbm 2.44 GHz | pae_pct 2.44 GHz | s11_db, worst of three fin | tail_ma 2.44 GHz | freerun startup_ns | freerun swing_diff_v |
|---|---|---|---|---|---|---|---|
| tt | 0.03374 / 0.03818 | 10.70 | 23.25 | -8.62 | 27.64 | 23.3 | 1.559 |
| ss_hot | 6.238 / 7.746 | 10.33 | 23.42 | -8.39 | 27.40 | 42.0 | 1.466 |
| ss_cold | 1.249 / 0.9863 | 10.86 | 26.37 | -9.32 | 26.90 | 23.4 | 1.590 |
| ff_cold | 0.0014 / 0.0012 | 10.99 | 22.61 | -8.31 | 28.01 | 19.1 | 1.585 |
| ff_hot | 0.05913 / 0.01041 | 10.34 | **19.80** (limit 20) | -7.94 | 28.17 | 23.5 | 1.516 |

- These runs repeat run 5's figures to the printed digits: all 60 values of its values.csv that they
  share (pout, pae, lock, s11, stress_vds, tail_current, iref_headroom, fosc, startup) agree.
- Across the band (2.40 to 2.4835 GHz, the sweep's 2.40, 2.42, 2.44, 2.46, 2.48 GHz and 2.4835 GHz):
  S11 is -7.94 dB at worst (ff_hot, 2.4835 GHz). Pout is at least 10 dBm everywhere except at ff_hot
  above the centre: 9.99 dBm at 2.48 GHz and 9.94 dBm at 2.4835 GHz. The specification's Pout row is at
  2.44 GHz. PAE at ff_hot runs from 20.43 % at 2.40 GHz to 18.00 % at 2.4835 GHz.

### Crossings between corners

Command, 2026-12-22, 226 s (`time`):

    make crossings J=2 XO=/tmp/sheet/crossings

The configuration and the conditions are those of the earlier run below (tests/cases/crossings.toml);
ss_cold is cited from the lock-range runs above.

| figure | row, limit | ss_cold (cited) | ff_1p4_hot | ss_rc_bcs | ff_rc_wcs |
|---|---|---|---|---|---|
| freerun.fosc_ghz | fosc, 2.40 to 2.4835 | 2.4768 | **2.3881 missed** | 2.4643 | 2.4134 |
| freerun.startup_ns | startup, <= 100 | 23.39 | 27.23 | 23.06 | 24.25 |
| freerun.swing_diff_v | (design figure) | 1.590 | 1.485 | 1.561 | 1.553 |
| rf.tail_ma | tail_current, 26.5 to 28.8 | 26.90 | 27.84 | 27.41 | 27.87 |
| rf.pout_dbm | pout, >= 10 | 10.86 | **9.949 missed** | 10.66 | 10.60 |
| rf.pae_pct | pae, >= 20 | 26.37 | 20.98 | 23.47 | 22.34 |
| rf.drift_deg | lock (here at 2.44 GHz), <= 36 | 1.16 | 1.04 | 0.29 | 0.015 |
| rf.s11_db | s11, <= -7 | -10.15 | -8.53 | -9.84 | -8.63 |
| rf.m5_sat_margin_v | (design figure) | -0.013 | -0.103 | -0.028 | 0.096 |

- Both `signoff sim` runs exited 1: freerun for fosc at ff_1p4_hot; rf for pout there, and for rows
  not judged at these corners (typical_pout and typical_lock, tt rows that --corner runs here too, and
  the stretch rows).
- ff_1p4_hot (ff MOS, 1.4 V, 85 C) still misses two rows on the extracted core: f_free 11.9 MHz below
  the band, 18.5 MHz under ff_hot's 2.4066 GHz, and Pout 0.05 dB short. It lies inside the
  specification's range (1.4 to 1.6 V, -40 to 85 C) but is none of the five corners.

### f_free against the tail current

Command, 2026-12-22, 113 s (`time`):

    make fsens J=2 FS=/tmp/sheet/fsens

| iref | fosc_ghz | swing_diff_v |
|---|---|---|
| 45 uA | 2.4668 | 1.4225 |
| 50 uA | 2.4434 | 1.5591 |
| 55 uA | 2.4187 | 1.6885 |

- The tail from -10 % to +10 % moves f_free by -48.1 MHz, about -2.4 MHz per percent of tail current
  (schematic: -2.2), and about -0.18 GHz per volt of swing.
- The 50 uA run repeats lockrange's tt freerun exactly: 2.4434 GHz and 1.559 V.

## Earlier run: schematic, commit d38e1b7

Every figure in this section is **schematic**: pa_core and pa_bias were simulated as schematics, since
nothing was drawn yet. All runs were made at commit d38e1b7 on 2026-12-21 and 2026-12-22 (UTC). That
commit holds the sizing of cells/ that the drawn core keeps.

### Lock range at every corner (design review R15)

Commands, one corner after another, then the table from the saved runs:

    make lockrange CORNER=C LR=/tmp/records/lockrange      # C = tt, ss_hot, ss_cold, ff_cold, ff_hot
    make lockrange-table LR=/tmp/records/lockrange

For each corner, rf runs at fin = 2.20 to 2.70 GHz in 20 MHz steps, plus 2.4835 GHz (2.40 GHz is on that
grid). That is 27 runs through `signoff sim signoff/purl_lock.toml rf --corner C --samples 0 --at
fin=...`. One freerun run at the same corner gives f_free. A run counts as locked when drift_deg <= 36,
the lock row's limit.

scripts/lockrange.py reads the run folders. The locked interval is the unbroken run of locked fin
around f_free, so any slip ends it. Its edges are the last locked fin on each side, which makes the
half-ranges lower bounds, fine to 20 MHz. The budget (doc/design.md, Injection and lock range) is met
when both half-ranges are at least twice the larger of the two offsets from f_free to the band edges.
The script refuses a run folder that is missing or that it can't parse. tests/measure_test.py gives it
known-answer tests (lockrange_*).

| corner | run time | f_free GHz | locked GHz | below MHz | above MHz | larger edge offset MHz | need MHz | budget |
|---|---|---|---|---|---|---|---|---|
| tt | 648 s | 2.4436 | 2.32 to 2.56 | 123.6 | 116.4 | 43.6 | 87.1 | met |
| ss_hot | 555 s | 2.4545 | 2.36 to 2.54 | 94.5 | 85.5 | 54.5 | 108.9 | **missed** |
| ss_cold | 752 s | 2.4757 | 2.36 to 2.58 | 115.7 | 104.3 | 75.7 | 151.4 | **missed** |
| ff_cold | 886 s | 2.4251 | 2.28 to 2.56 | 145.1 | 134.9 | 58.4 | 116.8 | met |
| ff_hot | 653 s | 2.4080 | 2.30 to 2.50 | 108.0 | 92.0 | 75.5 | 151.0 | **missed** |

- There is no gap at any corner: in each sweep the locked fin form a single run.
- The first fin that slips, on each side: tt 2.30 and 2.58; ss_hot 2.34 and 2.56; ss_cold 2.34 and
  2.60; ff_cold 2.26 and 2.58; ff_hot 2.28 and 2.52 GHz. So even if each edge is put at the first fin
  that slips, the short side's half-range is at most 105.5 MHz at ss_hot (108.9 needed), 124.3 MHz at
  ss_cold (151.4 needed) and 112 MHz at ff_hot (151.0 needed). All three misses hold at the grid's
  resolution.
- doc/design.md also asks for a half-range of at least 150 MHz at the worst corner. No corner reaches
  it: the shorter half-range runs from 85.5 MHz (ss_hot) to 134.9 MHz (ff_cold).
- Slipping runs read 720 to 17280 deg. Locked runs read 0.001 to 7.1 deg, the largest at ss_hot
  (3.5 to 7.1 deg across its locked fin).

The same runs at the band edges and the centre. These are the locked rows' points, all met except
**pae at ff_hot**:

| corner | drift_deg 2.40 / 2.4835 GHz | pout_dbm 2.44 GHz | pae_pct 2.44 GHz | s11_db, worst of three fin | tail_ma 2.44 GHz | freerun startup_ns | freerun swing_diff_v |
|---|---|---|---|---|---|---|---|
| tt | 0.036 / 0.038 | 10.43 | 21.87 | -8.84 | 27.66 | 23.1 | 1.506 |
| ss_hot | 3.47 / 4.09 | 10.01 | 22.05 | -9.03 | 26.94 | 41.1 | 1.388 |
| ss_cold | 1.63 / 1.33 | 10.62 | 24.90 | -9.42 | 26.96 | 22.6 | 1.542 |
| ff_cold | 0.092 / 0.130 | 10.69 | 21.15 | -8.41 | 28.01 | 19.6 | 1.527 |
| ff_hot | 0.045 / 0.015 | 10.07 | **18.64** (limit 20) | -8.32 | 28.17 | 24.2 | 1.459 |

### Crossings between corners

Command, 2026-12-22, 190 s:

    make crossings XO=/tmp/records/crossings FS=/tmp/records/fsens

The configuration is tests/cases/crossings.toml. CI doesn't run it, since it is not in signoff/. It
includes signoff/purl_lock.toml, so it has the same cells, benches, [spice] options and rows (the
locked ones among them), and it adds three corners. The target runs pa_core's shortest bench, freerun,
and pa_bias's, rf at 2.44 GHz, once at each new corner. The fourth condition, ss MOS at 1.4 V and
-40 C, is the ss_cold corner. Its figures are cited from the lock-range runs above (freerun at
ss_cold, and rf at 2.44 GHz from the ss_cold sweep).

| name | MOS | vdd | temp | res, cap, hbt |
|---|---|---|---|---|
| ss_cold (cited) | ss | 1.4 V | -40 C | wcs |
| ff_1p4_hot | ff | 1.4 V | 85 C | bcs, as in the ff corners |
| ss_rc_bcs | ss | 1.5 V | 27 C | bcs |
| ff_rc_wcs | ff | 1.5 V | 27 C | wcs |

| figure | row, limit | ss_cold (cited) | ff_1p4_hot | ss_rc_bcs | ff_rc_wcs |
|---|---|---|---|---|---|
| freerun.fosc_ghz | fosc, 2.40 to 2.4835 | 2.4757 | **2.3915 missed** | 2.4649 | 2.4137 |
| freerun.startup_ns | startup, <= 100 | 22.61 | 27.89 | 22.24 | 24.31 |
| freerun.swing_diff_v | (design figure) | 1.542 | 1.435 | 1.511 | 1.498 |
| rf.tail_ma | tail_current, 26.5 to 28.8 | 26.96 | 27.85 | 27.44 | 27.88 |
| rf.pout_dbm | pout, >= 10 | 10.62 | **9.754 missed** | 10.41 | 10.34 |
| rf.pae_pct | pae, >= 20 | 24.90 | 20.07 | 22.08 | 21.04 |
| rf.drift_deg | lock (here at 2.44 GHz), <= 36 | 1.40 | 1.38 | 0.40 | 0.026 |
| rf.s11_db | s11, <= -7 | -9.95 | -8.74 | -9.59 | -8.84 |
| rf.m5_sat_margin_v | (design figure) | -0.026 | -0.121 | -0.044 | 0.088 |

- Both `signoff sim` runs exited 1. freerun did so for the fosc miss at ff_1p4_hot. rf did so for pout
  there, and for rows not judged at these corners: typical_pout, a tt row that --corner
  runs here too, and the stretch rows pae_stretch and hd3.
- ff_1p4_hot, that is ff MOS at the lowest supply and hot, misses two rows. f_free falls 8.5 MHz below
  the band, 16.5 MHz under ff_hot's 2.408 GHz. Pout is 0.25 dB short. This point lies inside the
  specification's range (1.4 to 1.6 V, -40 to 85 C), where the binding rows must hold, but it is none of
  the five corners.

### f_free against the tail current

Command, 2026-12-22, 87 s:

    make fsens FS=/tmp/records/fsens XO=/tmp/records/crossings

This is freerun at tt, with the reference current set through the deck's parameter iref_dc (default
50u) to 45, 50 and 55 uA. The tail is a mirror of the reference, so this moves the tail by -10 %, 0 and
+10 %.

| iref | fosc_ghz | swing_diff_v |
|---|---|---|
| 45 uA | 2.4640 | 1.369 |
| 50 uA | 2.4436 | 1.506 |
| 55 uA | 2.4210 | 1.635 |

- Moving the tail from -10 % to +10 % moves f_free by -43 MHz, about -2.2 MHz per percent of tail
  current. Against the swing this is about -0.16 GHz per volt.
- The 50 uA run repeats lockrange's tt freerun exactly: 2.4436 GHz and 1.506 V.

## The model's lock range (make model-sweep)

The real-number model alone (doc/design.md, Model), on model/params/CORNER.svh as committed at
commit bd19a1f, fitted from the model bench's block runs on the extracted core (not on the schematics
of the sections above). Command, on 2026-12-22, with J = 2 (two Icarus runs at once), 386 s:

    make model-sweep J=2

At each corner and level, f_in runs over +-300 MHz of f_free in 1 MHz steps (601 points), every enable
high; each point has 400 ns to settle from the last and counts as locked when `locked` is high at every
ns of the next 100 ns. The locked interval is the unbroken run of locked points around f_free; 2.40
and 2.4835 say whether each band edge lies inside it. 9015 points went to build/model_sweep.csv.

| corner | in_dbm | f_free GHz | locked GHz | below MHz | above MHz | 2.40 | 2.4835 |
|---|---|---|---|---|---|---|---|
| tt | -3 | 2.4434 | 2.3444 to 2.5424 | 99.0 | 99.0 | yes | yes |
| tt | -10 | 2.4434 | 2.3994 to 2.4874 | 44.0 | 44.0 | yes | yes |
| tt | -20 | 2.4434 | 2.4304 to 2.4564 | 13.0 | 13.0 | no | no |
| ss_hot | -3 | 2.4447 | 2.3607 to 2.5287 | 84.0 | 84.0 | yes | yes |
| ss_hot | -10 | 2.4447 | 2.4077 to 2.4817 | 37.0 | 37.0 | no | no |
| ss_hot | -20 | 2.4447 | 2.4337 to 2.4557 | 11.0 | 11.0 | no | no |
| ss_cold | -3 | 2.4768 | 2.3718 to 2.5817 | 105.0 | 105.0 | yes | yes |
| ss_cold | -10 | 2.4768 | 2.4297 to 2.5238 | 47.0 | 47.0 | no | yes |
| ss_cold | -20 | 2.4768 | 2.4628 to 2.4907 | 14.0 | 14.0 | no | yes |
| ff_cold | -3 | 2.4288 | 2.3098 to 2.5478 | 119.0 | 119.0 | yes | yes |
| ff_cold | -10 | 2.4288 | 2.3758 to 2.4818 | 53.0 | 53.0 | yes | no |
| ff_cold | -20 | 2.4288 | 2.4128 to 2.4448 | 16.0 | 16.0 | no | no |
| ff_hot | -3 | 2.4066 | 2.3156 to 2.4976 | 91.0 | 91.0 | yes | yes |
| ff_hot | -10 | 2.4066 | 2.3656 to 2.4476 | 41.0 | 41.0 | yes | no |
| ff_hot | -20 | 2.4066 | 2.3946 to 2.4186 | 12.0 | 12.0 | yes | no |

- Run time: 386 s for the five corners, two at once (an earlier run at commit 9098024, with the same
  f_free and w_L, gave the same table in 372 s).
- Each half-range is the fitted w_L x 10^((in_dbm + 3)/20) / 2 pi rounded down to the 1 MHz grid
  (tt: 99.04 MHz at -3 dBm, 44.3 at -10, 13.99 at -20): every point inside Adler's range settled to
  the lock rule within 400 ns, and no point outside read locked. The range is symmetric about f_free,
  as Adler's equation is; the transistors' is not (the extracted core above: tt 103.4 below and 96.6
  above; ss_cold 116.8 and 103.2; ff_cold 128.8 and 131.2 MHz), and the model's w_L, fitted at
  2.40 GHz, sits within about 10 % of both. doc/plot_lock_model.png draws the model's locked region
  against those rf runs (`make plot-lockmodel LR=...`, scripts/plots.py).
- At -3 dBm both band edges lock at every corner. At -20 dBm a band edge locks only where f_free lies
  within ~15 MHz of it: ss_cold at 2.4835 GHz (f_free 6.7 MHz away) and ff_hot at 2.40 GHz (6.6 MHz
  away). At -10 dBm ss_hot locks at neither edge.
- Failure on the way: the first version ran each point for 1 us with a 200 ns hold and evaluated the
  lock targets inside the step; one corner took 340 s (5 min 40 s). The lock targets now follow the
  inputs as continuous assignments and each point runs 400 + 100 ns: 2 min a corner, with the same
  edges at tt.

## A long burst train (make seq-train)

The sequencer's RTL driving the model on tt's parameters (model/params/tt.svh, commit bd19a1f), the
self-checking bench of doc/design.md (Burst sequencer, Self-checking bench) with every check running,
and a train of 10,000 bursts from a fixed seed in place of its listed cases. Each burst picks, with
equal odds, a request dropped 0 to 13 counts into the wake, a burst held 14 to 33 counts, a burst
re-requested 0 to 7 counts after the request fell (during the step back), or another held burst;
the carrier frequency anywhere in 2.40 to 2.4835 GHz at -3 dBm, and each input edge in one of the
four clock phases. Command, on 2026-12-22 at commit 9e29aeb, beside a whole CI run:

    make seq-train

It printed checks = 473576 and failures = 0, in 1534 s (11.2 ms of simulated time at the model's
100 ps step).

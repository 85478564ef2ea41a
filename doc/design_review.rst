# Review table

This is the project's review table. For each finding of the plan's design reviews it names the test
or run that shows the finding closed, and what that run printed. Where a later issue will close a
finding, it names that issue.

Run 2, cited below: `signoff run signoff/purl_lock.toml`, 2026-12-21, on commit "Benches faster
(trtol, shorter wake), wrdata reader shared by the post scripts, pending list".
- Verdict: SIGNOFF OPEN.
- Spec check: 18 of 29 items passed, in 1166 s.
- Everything that failed is in signoff/pending.
- The core and the bias block are schematics. Nothing is drawn yet.

## First review (the design review of the plan, R1 to R11)

| # | finding | test or run that shows it | what it printed (run 2) | status |
|---|---|---|---|---|
| R1 | Balun loss on Q 10 parts with a high loaded Q | `benches/baluns.spice`: k = 0.8 for every coupling, and every L and C carries the series R for Q = 10 at 2.44 GHz, as its comments state. rf prints balun_loss_db beside pout_dbm and pae_pct at every corner. | balun_loss_db 1.30 (ss_cold) to 1.38 dB (ff_cold), 1.32 at tt. Budget 1.5 dB. Loaded Q ~1.2 in the nodal design. | closed at every corner (schematic) |
| R2 | Wake-up charge: vgt shared with M5's gate at tail_en; vbinj restarting from 0 | Enables act at the sources: S5 in series with M5, S3/S4 with M3/M4. vgt and vbinj are grounded only in power-down. wake runs at 2.40, 2.44 and 2.4835 GHz at every corner and prints settle_ns, ready_ns, ready_margin_ns and vgt_droop_pct. | settle 342 to 348 ns at tt, ss_cold, ff_cold and ff_hot, ready at 406.1 ns, margin 58 to 64 ns. ss_hot never locks (R3). vgt_droop_pct 33 to 39 %: M5 draws its channel charge from vgt through the 2 kohm filter when S5 closes. It recovers in ~30 ns, inside the tail step, but the droop is larger than the plan meant. | open at ss_hot (pending: wake); the droop is to be cut in the second issue |
| R3 | Lock budget: f_free spread against the lock range; wake tested at one frequency only | rf lock row at both edges on every corner. freerun fosc at every corner and over 10 mismatch samples. wake at the three frequencies. | Locked at both edges at tt, ss_cold, ff_cold and ff_hot (drift under 0.3 deg). ss_hot slips (14400 deg at 2.40 GHz), with f_free at 2.666 GHz there. fosc 2.305 (ff_cold) to 2.666 GHz (ss_hot), 2.456 at tt. Mismatch at tt: 2.452 to 2.467 GHz. | open (pending: fosc, lock, wake) |
| R4 | Lock figure from two wrapped phases | `benches/rfpost.py` pairs the n-th rising crossings of output and input from the window start, and reads 360 per missing crossing. The planted case `tests/cases/rf_unlocked.sp` runs rf at 1.90 GHz, about 550 MHz below f_free, as the project row unlocked_case (drift_deg >= 360). | unlocked_case: 38160 deg (106 slipped cycles in 380 input periods). Locked runs read 0.0001 to 0.26 deg. `make lockrange` at tt (commit ae7f7a5): locked at 2.35, 2.55 and 2.60 GHz; slipping at 2.30 GHz (2520 deg) and 2.65 GHz (7200 deg). The half-range is under 160 MHz below f_free and under 200 MHz above it, so 1.90 GHz is more than twice it away. | closed |
| R5 | Sequencer only counts; tail could run without injection | In the core, the tail switch's driver is a NAND2 and inverter of tail_en and inj_en. Every output flop of rtl/burst_seq.sv resets low. The step back drops one enable a count: ready, tail, injection, bias. wake prints tail_without_inj_ns over the whole run, step back included. | tail_without_inj_ns = 0 at every corner and frequency. The mode changes (burst_req dropped mid-wake, en low mid-burst, glitches, a re-request at every count of the step back) were run in a scratch Icarus bench while the sequencer was written. That bench is not committed; the self-checking bench comes with the third issue. | closed on transistors; the sequencer's bench comes in the third issue |
| R6 | Device stress against the 3.0 V SOA | rf, freerun and wake print vds_peak_v and vgd_peak_v over the whole run, start-up included. The project rows stress_vds and stress_vgd (max 3.0 V) run at every corner. | rf: vds_peak 2.85 V and vgd_peak 2.69 V at ff_cold. wake: 2.82 and 2.54 V at ff_cold. freerun: 2.78 and 2.39 V at ff_cold. vgs_peak 2.63 V (ff_cold, rf). | met at every corner (schematic) |
| R7 | S11 moving with the lock phase | Neutralisation in the core: 20 fF cap_cmim from inp to outn and from inn to outp. A 3 kohm rppd termination across the gates. The rf s11 row runs at 2.40, 2.44 and 2.4835 GHz at every corner. | s11 -17.7 dB (ff_cold, 2.4835 GHz) to -23.8 dB. Budget -9, limit -7. | closed at every corner (schematic) |
| R8 | Cascode headroom at ss_cold | pa_bias: the reference is one finger of M5 with a dummy finger of S5. A low-voltage cascode holds the reference's drain at 0.25 V, and its gate is at ~1.12 V at ss_cold. rf prints iref_headroom_v, and the project row iref_headroom (>= 0.35 V) runs at every corner. | iref_headroom_v 0.499 V at ss_cold, 0.56 to 0.86 V elsewhere. Total supply current in rf: 20.7 mA (ss_hot) to 32.5 mA (ff_cold), 27.0 mA at tt. | closed at every corner (schematic); the tail itself is short at ss_hot, see R3 |
| R9 | f_free spread from device capacitance | freerun fosc at every corner and over 10 mismatch samples. | Device capacitance is about 100 % of the tank, not the 50 % budgeted, and f_free follows the swing (about -0.5 GHz per volt of differential swing). fosc 2.305 to 2.666 GHz. | open: the second issue |
| R10 | Model's lock strength from a tail-off run | The model bench fits w_L from a locked run at 2.40 GHz. | not built | third issue (pending: model, model_agrees) |
| R11 | The sequencer's leakage is missing from power-down | The flow bench prints the logic's leakage; the datasheet adds it to pdown. | not built. pdown alone reads 0.002 to 0.025 uA at 85 C. | third issue (pending: pdown_logic_current) |

## Second review (cases filed after the plan; read, not simulated, by their authors)

| case | held for the plan? | what was done | test or run | what it printed |
|---|---|---|---|---|
| 1. A request made during the step back waits for idle and misses 500 ns | Yes. The plan's row for burst_seq made a new request wait for idle. | Fixed in rtl/burst_seq.sv: a request seen during the step back goes forward again from the present step. Each enable already dropped comes back after its own counted delay; enables still high are kept. | The project row rereq_* on the bench wake_rereq (tests/cases/wake_rereq.sp): on transistors at tt, the request drops after ready and returns three counts later, as the step back begins; the tail and the injection drop before the new request is seen, so the whole forward sequence is repeated. A scratch Icarus bench, not committed, tried a re-request at every count of the step back and at 8 clock phases. | Run 2: settle 329.4 ns, ready 393.6 ns, margin 64.3 ns from the re-request edge. Scratch Icarus bench: worst ready 13.00 counts (406.25 ns). |
| 2. The power-down row leaves out the sequencer's current | Yes. The plan added the logic's leakage only in the datasheet. | Not built yet. The logic's leakage and idle clock current at 1.6 V and 85 C come from the flow's power report in the third issue, with the logic's own share of the 5 uA. The sequencer already keeps only its four synchroniser flops and the clock gate's latch on the free clock. | signoff/pending: pdown_logic_current | pdown (analog part only): 0.025 uA worst, at ff, 85 C |
| 3. The model's lock range ignores input power | Yes. The plan's model used a fixed w_L. | Not built yet. The rule goes into the model's description in signoff/pending: w_L scales as 10^((in_dbm + 3)/20) and is zero with inj_en low, with a check that a weak carrier at a band edge does not lock. | signoff/pending: model | - |

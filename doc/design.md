# purl-lock: design

The blocks, their ports and budgets, and how each row of the specification is measured. Budgets are
what each block must meet so that the whole meets the specification at every corner; they may move
between blocks, never past a limit. Figures are marked with the run that printed them:
- **run 10**: `bash .ci/run` on a clean clone of commit ce40595 (`signoff run` of both
  configurations), on the core netlisted as drawn and extracted at the lock's five corners: the
  README's table of results and the datasheet's;
- **design runs, commit b76f691**: `signoff sim` of rf (2.40, 2.44 and 2.4835 GHz) and freerun (with
  10 mismatch samples at ss_cold_1v6 and ff_hot_1v4) at the five corners on the extracted core as
  drawn, the circuit of run 10; the model's fit at the five corners (`make model-params`) and the
  records (`make grid`, `make fixture`, `make perfinger`; doc/records.md) on the same circuit;
- **run 9**: `bash .ci/run` on a clean clone of commit f1c1c23, on the extracted core with each device
  merged into one instance of all its fingers (doc/failures.md, note 32), at the earlier corners;
- **run 5**: `signoff run signoff/purl_lock.toml` of 2026-12-22 at commit abd5df0, on the extracted
  core, before the model and the sequencer's benches (doc/design_review.rst, Runs cited);
- **schematic, commit caa492a**: `signoff sim` runs of one bench at each corner while the core was
  re-sized, on schematics with estimated wire loads;
- **records**: the make targets of doc/records.md, on the extracted core at commit b5f4061, and on
  the schematic at commit d38e1b7;
- **run 2**: the first whole circuit, on schematics, commit 02259b4, before the re-sizing;
- **sequencer, commits ecf070c and 10160dd**: `signoff sim` runs of the seq, flow and pdown benches,
  the sequencer's logic in Icarus, the stock flow and, in pdown, its cells at transistor level;
- **model bench**: `signoff sim signoff/purl_lock.toml model --corner C`, one corner at a time, on
  the extracted core, at the commits named beside them (see Model).

## Overview

purl-lock is an injection-locked power amplifier for the 2.4 GHz transmitter of a wireless sensor
node, on IHP SG13G2. It is to deliver +10 dBm into 50 ohm from a 1.4 to 1.6 V supply, and to wake
from power-down in under 500 ns, so that the node can send short bursts between sensor reads.

- A cross-coupled sg13_hv NMOS pair oscillates on the output balun.
- A parallel sg13_hv pair, driven by the input carrier, pulls it into lock: the output frequency is
  the input frequency, and -3 dBm of input is enough.
- A cascode current mirror carries the 50 uA bench reference to the switched tail and to the
  injection bias.
- Switches at the sources enable the tail and the injection; power-down grounds the bias nodes.
- A SystemVerilog sequencer on the 32 MHz clock steps bias, injection, then tail on, raises `ready`,
  and steps them back in the reverse order at the end of a burst.

```
          50 ohm                                                               50 ohm
 rf_in ---[balun_in Q10]--- inp/inn -----+                  +--- outp/outn ---[balun_out Q10]--- load
          (bench fixture)  (inj. gates)  |                  |    (drains)      (bench fixture, ct = vdd)
                 ct ^                    v                  v
                    |      +-------------------------------------------------+
                    |      |  pa_core                                        |
                    |      |   M1/M2 cross-coupled pair (oscillator)         |
                    |      |   M3/M4 injection pair + source switches S3/S4  |
                    |      |   CN3/CN4 neutralisation, RT gate termination   |
                    |      |   M5 tail (mirror output) + source switch S5    |
                    |      |   drivers: tail on = tail_en AND inj_en         |
                    |      +------^-------------------^----------------------+
                    | vbinj       | vgt               | tail_en, inj_en
                 +--+-------------+--+                |
  iref 50 uA --->| pa_bias           |<-- bias_en     |
                 | cascode mirror,   |                |
                 | injection replica,|                |
                 | rppd/cmim filters,|                |
                 | power-down sw.    |                |
                 +-------------------+                |
  clk 32 MHz, rst_n ----> burst_seq --> bias_en, inj_en, tail_en; ready out
  en, burst_req           synchronisers, kit clock gate, counted delays 6 / 1 / 3
```

## Blocks and ports

One block a file. The sign-off configuration lists the leaf blocks; the top level and the baluns are
included by the benches.

| block | file | ports, in order | contents |
|---|---|---|---|
| pa_core | cells/pa_core.spice | outp outn inp inn vgt vt tail_en inj_en vdd vss vsst | M1/M2 cross-coupled pair (drains outp/outn, sources vt, a port so that the bias block can copy it); M3/M4 injection pair, gates inp/inn, each with a series source switch (S3/S4) on inj_en; M5 thin-oxide tail, gate on vgt, with series source switch S5, whose sources are the tail's own ground pin vsst (the benches read the tail current there); hv CMOS drivers: S5 on only while tail_en and inj_en are both high; CN3/CN4 neutralisation (inp to outn, inn to outp); RT rppd gate termination. Every device written as drawn: one cell's w and ng, m cells. Drawn. |
| pa_bias | cells/pa_bias.spice | iref vgt vbinj vts bias_en inj_en vdd vss | input diode and pmos mirror; tail reference (8 fingers of M5 over 8 of S5) whose cascode holds it at the tail node vts; injection-bias replica; rppd/cap_cmim filters on vgt and vbinj; power-down switches. inj_en is unused (no charge boost, see Bias block). Schematic only. |
| purl_lock | cells/purl_lock.spice | vdd vss inp inn vbinj outp outn iref bias_en inj_en tail_en vsst | top level: pa_core and pa_bias, with one estimated wire load on vgt (marked "wire load"). Not listed in the configuration. The benches tie vsst to ground through a 0 V source, VTG. |
| balun_in | benches/baluns.spice | rf inp inn ct | input balun, bench fixture; ct to vbinj. Never drawn. |
| balun_out | benches/baluns.spice | outp outn ct rf | output tank and balun, bench fixture; ct to vdd. Never drawn. |
| burst_seq | rtl/burst_seq.sv | clk rst_n en burst_req; bias_en inj_en tail_en ready | the wake-up sequencer (see Burst sequencer). |
| burst_seq_cosim | tb/burst_seq_cosim.sv | ins[3:0] = {clk, rst_n, en, burst_req}; outs[3:0] = {bias_en, inj_en, tail_en, ready} | the top module that ngspice's d_cosim runs in Icarus. |
| purl_lock_model | model/purl_lock_model.sv | in_dbm, in_hz, in_phase (real); bias_en inj_en tail_en; out_dbm, out_phase, out_hz (real); locked; idd_a (real) | real-number model (see Model); phases in degrees. Parameters per corner in model/params/CORNER.svh. |

Devices and supply:
- One rail, 1.4 to 1.6 V. Analog devices are sg13_hv: Vth 0.63 to 0.77 V at 27 C, about 0.1 V more at
  -40 C on slow process. nmos L >= 0.45 um, pmos L >= 0.40 um; fingers are multiples of 10 nm.
- The kit's models bound |Vds|, |Vgd| and |Vgs| at 3.0 V (SOA). Budget: 3.0 V on every device at
  every corner, transients included. Design runs (commit b76f691): 2.59 V Vds at ss_cold_1v6, 2.20 V Vgd
  at ff_hot (rf, 2.44 GHz).
- Netlisted as drawn: a device drawn as several cells is one instance of one cell's w and ng with m
  cells, in the schematic and in the merged extraction, since the kit's PSP models charge the gate,
  bulk and well resistances once per instance (doc/failures.md, note 32). The schematic leaves the
  junction areas to the kit, which computes them from w and ng; the extracted netlist takes one
  cell's areas from Magic.
- The sequencer is built from the kit's sg13g2 cells at 1.5 V and drives the core's enables
  directly. Liberty views: typ 1.50 V 25 C, slow 1.35 V 125 C, fast 1.65 V -40 C.

## Output network and tank

The baluns are lumped coupled-inductor transformers with k = 0.8. Every inductor and capacitor has
the series resistance that gives Q = 10 at 2.44 GHz: R = 2 pi f0 L / 10, and R = 1 / (2 pi f0 C 10).
With such parts the balun passes roughly 1 - Q_L/Q_U of the drain power, so the tank runs at a low
loaded Q. The loaded Q is set against the spread of f_free (Frequency plan): the hv gate oxide moves
+-4 % between the slow and fast corners, and the share of the tank that is device capacitance moves
f_free with it.

balun_out (present values): primary halves 0.799 nH, secondary 1.422 nH, 1.15 pF across the
secondary and 0.60 pF across the drains, each capacitor with its Q-10 resistor. The inductors were
15 % lower than before and the fixed capacitors larger, so that the devices are a smaller share of
the tank and their process, supply and temperature terms move f_free less (doc/failures.md, note
33). The fixed capacitors are balun parts, fixture values with no process spread; the datasheet
says so. A cap_cmim in the core would move with the cap corners (+-10 %) and carry them into f_free.

Design runs: `signoff sim signoff/purl_lock.toml rf|freerun --corner tt,ss_hot,ss_cold_1v6,ff_hot_1v4,ff_hot`
on the extracted core at commit b76f691 (rf at 2.40, 2.44 and 2.4835 GHz).

| quantity | budget | design runs, commit b76f691 |
|---|---|---|
| balun loss (rf prints it) | <= 1.5 dB | 1.29 to 1.31 dB |
| differential drain swing, locked, fundamental (vd1_v) | set by the tail | 1.76 V (ff_hot_1v4) to 1.93 V (ss_cold_1v6) at 2.44 GHz |
| free-running swing (swing_diff_v, peak) | - | 1.48 to 1.53 V |
| Pout, 2.44 GHz, -3 dBm in | >= 10.2 dBm at ss_hot and ff_hot_1v4, >= 10.7 dBm at tt | 10.61 (ff_hot_1v4), 10.75 (ss_hot), 11.09 (tt) to 11.44 dBm |
| PAE, 2.44 GHz | >= 20 % | 22.9 % (ff_hot) to 26.7 % (ss_hot) |
| supply current at tt (tail, injection, bias) | <= 31 mA | 31.5 mA: 0.5 mA over; Pdc leaves 2.8 mW of the 50 mW limit |
| DC power at tt | <= 50 mW | 47.2 mW |

A current-switched pair bounds PAE at about (1 - balun loss) x (I_T / I_dd) x V_diff / (pi x vdd): at
a fixed tail it falls as 1/vdd, which is why ff_hot (1.6 V, 85 C) is the worst corner for PAE.

balun_in: a 4.7 nH primary and two 23 nH secondary halves, which match 50 ohm to the gates (RT's
~3 kohm, the gates' capacitance and the pair's large-signal input admittance). The halves were first
38.5 nH, sized by nodal analysis at tt (doc/failures.md, note 2); rf runs at 38.5, 37.5, 36.5, 34, 32,
29, 26, 23 and 20 nH at tt and ff_hot_1v4 (schematic, both band edges) put the best S11 at 23 nH
(-12.1 dB at ff_hot_1v4, 2.4835 GHz, against -6.7 dB at 38.5 nH), and the larger gate swing raised
Pout and PAE (note 33).

## Tail and headroom

The tail must hold its current at every corner; otherwise the swing, the device capacitance and f_free
follow the corner (design review R12). No hv tail stays saturated at 1.4 V: PSP's saturation voltage of
a wide hv M5 at 25 to 28 mA is 0.20 to 0.33 V, while the cross-coupled pair pulls the tail node to 0.10
to 0.2 V at ss_hot to pass its current (doc/failures.md, notes 10 and 11). So the tail is a regulated
current instead:

- M5 is thin oxide (sg13_lv_nmos), 120 cells of 2 fingers of 3 um / 0.3 um, so that it carries the tail in triode
  with vgt at most ~1.05 V. Its terminal voltages are held to 1.32 V, 1.1 x its 1.2 V rating (rows
  m5_rating_rf, m5_rating_wake and m5_rating_pdown; design review R31).
- The reference in pa_bias is 8 fingers of M5 (MR, 4 of its cells) over 8 fingers of S5 (XSR); one
  finger gave a tail sigma of 2.2 % over mismatch (design review R27). Its cascode MC holds
  MR's drain at the tail node's mean: MB, at MC's current density, takes its source from the tail node
  through RF/CF, so vc = v(vt) + Vgs(MB) and x = vc - Vgs(MC) = v(vt). MR then sees M5's gate, source
  and drain voltages, and the tail is 30 times MR's current, saturated or not. MS sinks MB's current,
  so RF carries none.
- This is a loop: raising vgt lowers the tail node, which lowers MR's drain. Its DC gain is below one
  (the tail node moves less than vgt), and the step bench shows it settles without overshoot at every
  corner (tailstep below).

| quantity | budget | design runs, commit b76f691 (rf at 2.44 GHz) |
|---|---|---|
| tail current at 2.44 GHz | 25.2 mA at tt, within +-4 % at every corner (row tail_current) | 25.09 (ss_cold_1v6) to 25.68 mA (ff_hot) |
| tail loop: overshoot after a 10 % reference step | <= 10 % (row tail_loop_overshoot) | see the sign-off run |
| drain trough (trough_v) | >= 0.5 V at 1.4 V | 0.51 V (ss_hot) to 0.71 V (ff_hot) |
| M5's largest terminal voltage (m5_vmax_v) | <= 1.32 V | 0.56 to 1.05 V (rf); power-down in the sign-off run |
| bias block current | ~1.3 mA (the 8-finger reference, 0.84 mA) | - |

S5 is 120 cells of 2 x 15 um, ~0.9 ohm on, about 25 mV at 25 mA. The tail's DC path from vt through
M5 and S5 to the vsst pin is drawn within the metal's current limits (Layout, Current density).

## Frequency plan

The band is 2.40 to 2.4835 GHz and there is no trim, so f_free must sit inside the band, and well
inside the lock range, at every corner and over mismatch. The balun's inductors centre it; its spread
comes from the devices.

| quantity | budget | design runs, commit b76f691 |
|---|---|---|
| f_free at tt | 2.442 GHz | 2.4424 GHz |
| f_free, corners | inside 2.40 to 2.4835 GHz, aiming at 2.442 +- 38 MHz | 2.4097 (ff_hot_1v4) to 2.4720 GHz (ss_cold_1v6): -32.5 / +29.8 MHz |
| f_free over 10 mismatch samples at ss_cold_1v6 and ff_hot_1v4 | inside the band | 2.4071 to 2.4775 GHz |

On the schematic as drawn (commit a8574b7 and before, freerun at tt with one condition changed):
f_free moved +54 MHz/V with vdd (2.4149 to 2.4257 GHz over 1.4 to 1.6 V) and -0.106 MHz/C with
temperature (2.4282 to 2.4149 GHz over -40 to 85 C), so supply and temperature give about +-12 MHz
at the two ends; process with its passive corner gives about +-23 MHz. The first re-centring, with
the devices ~70 % of the tank, spread f_free over 75 MHz at the five corners and 87.5 MHz with
mismatch (doc/failures.md, note 33). Three levers brought it to 62.3 MHz at the corners and 70.4 MHz
with mismatch: balun_out's inductors 15 % down with its fixed capacitors up (the devices' share
smaller: 69.7 to 59.7 MHz on the schematic), an 8-finger tail reference (the tail's mismatch had
moved f_free ~5 MHz per sigma through the swing, -2.4 MHz per per cent of tail), and balun_out's CF
set on the extracted core (0.59 to 0.60 pF moved the centre from 2.4493 to 2.4409 GHz). The supply
and temperature terms are not cancelled by design. Worked by hand, not simulated: a tail that tracks
vdd through a resistor takes (vdd - Vgs)/R, whose Vgs term lowers the tail at ss and at -40 C, the
high end of f_free, and raises it at ff and 85 C, against the cancellation; a varactor on a PTAT
control would add devices to the drawn core. Both stay open; make grid records every crossing
(doc/records.md).

## Injection and lock range

M3/M4 (5 cells of 2 x 10 um each) sit in parallel with the cross-coupled pair. Their gates are driven by balun_in
and biased at vbinj through its centre tap; series source switches S3/S4 close with inj_en. By Adler's
equation the lock half-range is

    df_L = f0 / (2 Q_L) x K / sqrt(1 - K^2),   K = I_inj,1 / I_osc

| quantity | budget | design runs, commit b76f691 |
|---|---|---|
| lock at the band edges | drift <= 36 deg at 2.40 and 2.4835 GHz | 0.0002 to 4.24 deg at every corner (most at ss_hot) |
| lock half-range | >= 2 x the larger band-edge offset from f_free | make lockrange on the extracted core (doc/records.md): met at tt, ss_hot and ss_cold_1v6; ff_hot_1v4's upper half 130.2 to 140.3 MHz against 147.5 (missed); ff_hot's 133.2 to 138.2 against 133.3 (at the edge) |
| S11, large signal | <= -9 dB budget (limit -7 dB) | -10.15 (ff_hot_1v4, 2.4835 GHz) to -18.0 dB |

S11: M3/M4's Cgd feeds the drain swing back to the gates with the lock phase, which moves across the
band. CN3/CN4 (~33 fF cap_cmim, about M3/M4's Cgd) neutralise it, and RT (~3 kohm rppd across the
gates) sets the input conductance that balun_in matches. S3/S4 are 200 um each, ~17 ohm on, separate
so that the two sources stay independent.

## Bias block

```
iref --> MN0 (input diode) --MN1 (4 x)--> MP0 (pmos diode, pg, 200 uA) --+-- MP1 838 uA --> g --RG--> vgt
   |                                                       +-- MP2 9.6 uA --> vc (MB, level shift)
   +--> MS (sinks 9.6 uA at y)                             +-- MP3 225 uA --> vj --RJ--> vbinj
g: MC (cascode, gate vc) over MR (8 fingers of M5) over XSR (8 fingers of S5)
y: MB's source, tied to the core's tail node vt through RF (0.7 kohm) and CF (3 pF)
```

- Tail reference: see Tail and headroom. 30 x 838 uA = 25.1 mA. MN1 copies iref 4 times into MP0,
  so that pg, ~22 pF of pmos gates, slews within the bias step.
- Injection bias: MJ is two 10 um fingers of M3 with a fifth of S3, at 225 uA, so vbinj tracks M3's
  threshold over process and temperature.
- Filters: RG (~2 kohm) and CG (~0.5 pF) at g; M5's gate lies beyond RG. RF/CF keep the tail node's
  2 f0 ripple off y. RJ (~1 kohm) and CJ (~3 pF) hold balun_in's centre tap at inj_en.
- Power-down (bias_en low): pg pulled to vdd, every pmos off, the dummy switches off, and vgt, vbinj
  and vc grounded. With iref at 0 no branch conducts (pdown 0.02 to 0.07 uA at 85 C).
- No charge boost: a switched copy of iref disturbed the mirror (doc/failures.md, note 7).

| quantity | budget | measured |
|---|---|---|
| iref pin | >= 0.35 V below vdd | iref_headroom_v 0.56 V (ss_hot) to 0.86 V (design runs, commit b76f691) |
| block current | ~1.3 mA, the 8-finger reference included | - |
| wake: settle and ready at every corner | <= 500 ns, ready not early | see Wake-up sequence |

## Wake-up sequence and timing budget

Times run from the burst-request edge, at 32 MHz (31.25 ns a count). The enables act at the sources,
so vgt and vbinj charge once, during N_BIAS, and no switch discharges them after it.

| step | counts | budget |
|---|---|---|
| synchronisers, clock-gate release | <= 3 | <= 94 ns |
| bias_en: vgt and vbinj within 2 % (N_BIAS) | 6 | 188 ns: (C_M5 + C_dec + C_gates) x V / I_charge + 4 tau at ss_cold |
| inj_en: injection current on (N_INJ) | 1 | 31 ns |
| tail_en: locked and within 1 dB at all three fin (N_TAIL) | 3 | 94 ns |
| ready | <= 13 | <= 406 ns, with >= 90 ns to 500 ns |

run 10: settle 326.1 to 339.2 ns at every corner and fin (worst ss_hot, 2.40 GHz), ready 406.1 ns,
margin 66.95 ns or more (run 5, before the core was netlisted as drawn: settle up to 355.4 ns). vgt
droops when S5 closes (46 to 50 % at ss_hot and tt, schematic design runs at 2.40 GHz; 25 to 39 % in
run 5), as the tail loop's reference follows the tail node from its idle value, and recovers inside
the tail step.

## Burst sequencer

rtl/burst_seq.sv, one module on the 32 MHz clock, parameters N_BIAS = 6, N_INJ = 1, N_TAIL = 3, each
at least one count.

**Forward.** With en and burst_req both seen high, bias_en rises, then inj_en N_BIAS counts later,
tail_en N_INJ counts after that, and ready N_TAIL counts after that.

**Step back.** With en or burst_req seen low, from any state, mid-sequence included, ready, tail_en,
inj_en and bias_en drop in that order, one count apart.

**Re-request.** A request seen during the step back goes forward again from the present step. Each
enable already dropped rises again after the counted delay that precedes it in the forward order,
counted from the count at which the request is seen; enables still high are kept. Each count of the
step back presets the counter to the delay of the step below, so a request seen at the next count
waits that whole delay before raising again what was dropped.

**State.** The outputs are the state: a thermometer code, bias_en >= inj_en >= tail_en >= ready, of
which one flop changes per count. So tail_en is never high while inj_en is low, in any state or
transition. The next state is decoded from the run of ones starting at bias_en, so even an
unreachable code returns to a thermometer code within one count. A counter holds the counts left at
the present step.

**Latency.** Counts of clk from the burst_req edge; E1 is the first clock edge after it.

| event | edge | counts after the request edge |
|---|---|---|
| first synchroniser stage | E1 | 0 to 1 |
| second synchroniser stage | E2 | 1 to 2 |
| request seen, bias_en | E3 | 2 to 3 |
| inj_en | E3 + N_BIAS = E9 | 8 to 9 |
| tail_en | E9 + N_INJ = E10 | 9 to 10 |
| ready | E10 + N_TAIL = E13 | 12 to 13, <= 406.25 ns |

A re-request during the step back is seen at E3 too, with at most N_BIAS + N_INJ + N_TAIL = 10 counts
of delay left, so ready comes at most 13 counts after any burst_req edge. seq-smoke (`make
seq-smoke`, the request edge 0.7 ns after a clock edge): bias_en 2.98, inj_en 8.98, tail_en 9.98,
ready 12.98 counts (405.6 ns); after a re-request before bias_en dropped, ready at 12.66 counts.

**Clock gating.** Every flop, the synchronisers included, runs on a gated clock from the kit's clock
gate sg13g2_lgcp_1. Its enable is en, or either stage of en's synchroniser, or any enable high: with
en low and the sequencer idle the gated clock stops, and only the clock gate itself sees the 32 MHz
clock (its power-down current, below). en is the one pin that reaches the gate, so that en's rise
restarts the clock; burst_req is seen only while en is. All four enables and en's synchroniser count
in the gate, so no state can stop its own clock: after en falls, the clock runs until the synchroniser
has flushed en's low and the step back has ended.

The gate's latch is transparent while clk is low. en rising in the low phase passes at once and the
first gated edge is the next rising edge; en rising in the high phase waits for the low phase, and the
first gated edge is again the next rising edge. So the first gated edge is E1, as on a free clock, and
the latency below is unchanged. en rising within the latch's aperture at a rising edge can leave the
latch metastable; it resolves inside the 15.6 ns high phase, so the worst case is a first gated pulse
that starts late. At that edge every flop but the two first synchroniser stages holds its own value
(en_s1 and en_s2 are 0, so no request is seen and the state and counter have nothing to load): a
short first pulse can upset only the flops built to go metastable. The request and the state change
just after a rising edge, while the latch is closed, so the gated clock has no glitch when the flops
open or close the gate.

**Reset.** rst_n, active low, clears every flop asynchronously, outputs included. Its release needs no
synchroniser: with all flops at 0 the gated flops get no request until en has passed both stages; at
the first edge after release only the first synchroniser stages may change, and they are the flops
built to resolve metastability.

**In ngspice.** d_cosim runs tb/burst_seq_cosim.sv in Icarus (simulation="ivlng"). The shim takes
the ports of the single top module in declaration order, one input vector and one output vector
(Verilator's vlnggen reorders separate ports), and maps the XSPICE instance's pins onto each vector
from its most significant bit: in

    adut [clk rst_n en burst_req] [bias_en inj_en tail_en ready] seq_model

clk is ins[3] and bias_en is outs[3]. The shim's tick is Icarus's finest time precision, 1 ps. The
benches' bridges switch at vdd/2 with 10 ps delays (XSPICE's default is 1 ns); their output levels are
the 1.5 V logic's.

**Build and lint** (mk/seq.mk). `make seq` builds build/seq/burst_seq_cosim.vvp, the image that d_cosim
loads. The kit's sg13g2_lgcp_1 model is copied verbatim from the kit's cell file into the build
folder: Icarus stops on other cells of that file (edge paths with ifnone), and one cell keeps the
wrapper the image's only top module. Icarus runs with -gno-specify, as the cell's specify block holds
only zero delays and timing checks. `make seq-lint` runs Icarus, Verilator -Wall and Yosys (read_slang,
synthesis on the kit's typical Liberty, with a check that exactly one sg13g2_lgcp_1 is kept).
rtl/burst_seq.vlt waives lint only for the kit's cell models, read with the RTL so that the clock gate
is checked as the kit draws it: a specify block that Verilator ignores, a UDP table it reads as
blocking assignments, and an undriven timing-check notifier. burst_seq.sv and the wrapper are linted
with no waiver.

**Synthesised netlist** (`make seq-netlist`, mk/seq.mk). Yosys reads the RTL with read_slang and maps
it onto the kit's typical 1.5 V Liberty (dfflibmap, abc, tie cells; the same netlist each run):
54 cells, 11 sg13g2_dfrbpq_1, the sg13g2_lgcp_1 kept as instantiated, 943 um2. It writes
build/seq/burst_seq_syn.json and, renamed burst_seq_gates, build/seq/burst_seq_gates.v.
scripts/seq_spice.py writes build/seq/burst_seq.spice: the subcircuit

    burst_seq clk rst_n en burst_req bias_en inj_en tail_en ready vdd vss

with each cell's pins in the order of the kit's own `.subckt` line (it stops on a cell whose pins
differ from that line, on a constant on a pin, or on a cell the kit's SPICE lacks), followed by those
cells' subcircuits copied from the kit's sg13g2_stdcell.spice. The pdown bench simulates it. A
scratch run of it alone at tt, 27 C (request edge 0.7 ns after a clock edge, dropped 450 ns later)
counts as the RTL does: bias_en 2.99, inj_en 8.99, tail_en 9.99, ready 12.99 counts; on the drop,
ready, tail_en, inj_en, bias_en at 2.59, 3.59, 4.59, 5.59 counts (7 min for 800 ns).

**Reset test** (tb/burst_seq_reset.sv, `make seq-bench`, the `seq` bench). Eighty cases, each the RTL
and the synthesised netlist side by side on the kit's cell models: clk running, or held at 0, 1, x
or z; en and burst_req each at 0, 1, x and z. Every flop starts unknown (checked: all 80 cases enter
with every output x); rst_n falls before the first clock edge with the inputs under test, is held for
four counts, and is released on the running clock with en and burst_req low. Each output of each view
is looked at 1 ns into reset, at every count of it and at the four counts after release; an output
that reads x or z at any of them counts once in unknown_outputs, and one that reads 1 in
reset_high_outputs. The cell models come from the kit's Verilog less its ifnone edge paths, which
Icarus can't read (build/seq/sg13g2_cells.v; every path of the kit is a zero delay). Checked by hand:
the RTL's ready left out of the reset, or one netlist flop's RESET_B tied high, reads 80.

**Self-checking bench** (tb/burst_seq_tb.sv, `make seq-bench`, the `seq` bench). burst_seq drives
the real-number model (Model) on the 32 MHz clock, and the bench checks, whatever the stimulus:

- order: at every change the outputs are a thermometer code, bias_en >= inj_en >= tail_en >= ready,
  never unknown, so the tail is never on without injection;
- the count rule, at every clock edge, from the pins alone: a request is seen at edge n when en and
  burst_req were both high at edge n - 2 (two-flop synchronisers). Seen low, the highest enable
  drops; seen high from idle, bias_en rises; enable k + 1 rises at the first edge that is its
  counted delay (N_BIAS, N_INJ, N_TAIL) after the later of the edge at which enable k rose and the
  first edge of the present run of seen requests; ready holds. An asynchronous reset clears every
  output at once;
- ready high 13 counts after any request edge with the request held;
- the model at ready: locked, and its output within 1 dB of its final value, read just before a long
  burst ends, for the whole time ready is high, and never unlocked while ready is high;
- a -20 dBm carrier at the band edge far from the corner's f_free, and a -100 dBm one at 2.44 GHz,
  are never reported locked (doc/design_review.rst, second review, case 3).

The cases: wakes at 2.40, 2.44 and 2.4835 GHz with en and burst_req rising together; requests with en
already high; burst_req dropped at every count of the wake; en dropped at every count of the wake and
of the burst; a re-request at every count from 0 to 9 after the request fell (the whole step back and
past it); pulses of 5, 15 and 25 ns, shorter than a count, on burst_req, en and rst_n, from idle, mid-
wake and ready; the weak carriers; reset in every state. Every input edge is tried in four phases of
the clock (0.6 ns after a rising edge, 8 ns, 20 ns, and 0.65 ns before the next), never on an edge.
It runs the RTL on each corner's model parameters (model/params, five runs) and the synthesised
netlist at tt, and prints checks and failures for each run and failures summed (row seq_bench). The
model checks of ready are not what catches a ready one count early: the model settles within two
counts of tail_en at every corner; the count rule does (planted fault, ready_early).
`make seq-train` (outside CI) runs a long train of bursts at tt from a fixed seed: random holds,
requests dropped mid-wake, re-requests during the step back, random carrier frequency and phases.

**Flow** (flow/run.sh with flow/config.mk, flow/constraint.sdc, flow/make_tracks.tcl,
flow/fastroute.tcl; the `flow` bench). The stock OpenROAD flow in $FLOW_HOME, platform ihp-sg13g2, to
`finish` in build/flow/ on two cores; flow/figures.py reads its own reports.

| setting | value | why |
|---|---|---|
| synthesis | SYNTH_HDL_FRONTEND slang, typ 1.50 V 25 C Liberty, repeatable build | the RTL's SystemVerilog; the sg13g2_lgcp_1 instance is kept (the flow checks one in 6_final.v) |
| corners | CORNERS = slow fast: slow 1.35 V 125 C, fast 1.65 V -40 C | the kit's 1.5 V views; the flow repairs both |
| clock | 31.25 ns; uncertainty 0.25 ns setup, 0.05 ns hold | 32 MHz |
| derate | set_timing_derate -early 0.95, -late 1.05 | 5 % on every delay |
| inputs | en, burst_req false paths; rst_n 20 % of the period, from sg13g2_buf_1 | en and burst_req are asynchronous, into the synchronisers, and en into the clock gate's latch; rst_n released in the clock's domain |
| outputs | 20 % of the period, 20 fF | into the core's hv drivers |
| HOLD_SLACK_MARGIN | 0.1 ns | repair past zero at both corners |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty's fanout limit of 8 binds the tree |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3, Metal2 to Metal5 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| floorplan | CORE_UTILIZATION 25 %, PLACE_DENSITY 0.60 | |

The flow's `make lvs` is not used: it fails as installed. figures.py prints route_violations (the
router's count after detailed routing, which must equal the entries of 5_route_drc.rpt),
setup_slack_ns and hold_slack_ns (finish__timing__setup__ws and __hold__ws of 6_report.json: after
routing, on extracted parasitics, the worst over both corners; 6_finish.rpt must hold both corners).
A missing or unread report exits non-zero.

Sequencer with its synchronisers behind the clock gate (`bash flow/run.sh`, 87 s): route_violations
0, setup_slack_ns 24.03 (the inj_en output path at the slow corner, its 20 % output budget included),
hold_slack_ns 0.106 (cnt[2] into itself at the fast corner). The routed block: 11 flip-flops, the
clock gate, 2 hold buffers (sg13g2_dlygate4sd3_1) and the clock tree's buffers. The first version,
synchronisers on the free clock (commit ecf070c, `signoff sim signoff/purl_lock.toml flow`, 68 s):
0, 23.90 and 0.103 ns, with 5 hold buffers.

**Power-down current of the logic.** With en low and the sequencer idle only the clock gate sees the
32 MHz clock. The first version kept the synchronisers' four flops on the free clock; at transistor
level (pdown bench, 85 C) they drew far more than the ~0.7 uA first estimated (doc/design_review.rst,
R18; doc/failures.md, note 26). The sequencer alone, scratch runs at 85 C of that first netlist with
the clock running and stopped:

| | leakage, clock stopped | clock running: supply | clock pin | logic in all |
|---|---|---|---|---|
| tt, 1.5 V | 0.09 uA | 3.19 uA | 1.01 uA | 4.20 uA |
| ff, 1.6 V | 0.58 uA | 4.32 uA | 1.13 uA | 5.44 uA |

About 65 fF switched each count in the five clocked cells (their internal clock inverters) and 21 fF
at the clock pins: C V f, not leakage. With the synchronisers behind the gate (Clock gating), the whole
circuit's pdown figure fell to 0.824 uA at tt and 1.453 uA at ff_hot on run 9's circuit, and reads
0.50 and 1.23 uA in run 10 (How each row is measured, pdown).

## Model

model/purl_lock_model.sv, one module, `purl_lock_model`, with real ports (phases in degrees). Its
parameters are localparams in an include file, model/params/CORNER.svh, chosen by the define
PURL_PARAMS (default model/params/tt.svh):

    iverilog -g2012 -DPURL_PARAMS='"model/params/ss_hot.svh"' ... model/purl_lock_model.sv

scripts/model_fit.py writes these files from the model bench's block runs at the same corner (`make
model-params`: the bench at all five corners, then the fit on each run folder).

**Equations.** One explicit Euler step every DT = 0.1 ns. With a = 10^((in_dbm + 3) / 20), the
carrier's amplitude against -3 dBm, b the bias state, and tail_on = tail_en AND inj_en, as in the core:

| quantity | equation |
|---|---|
| lock strength | w_L = W_L x a x b while inj_en, else 0 |
| injection against oscillator current | K = K_INJ x a while inj_en, else 0 |
| phase (Adler) | dphi/dt = 2 pi (f_in - f_free) - w_L sin(phi) while tail_on; phi = 0 with the tail off, as the drains then follow the carrier |
| bias | db/dt = (bias_en - b) / tau_bias |
| envelope | dA/dt = (A_ss - A) / tau_osc; A_ss = b A_osc (1 + K cos phi) with the tail on, b A_osc K with injection alone |
| out_dbm | 10 log10(A^2 / (2 R_d) x 10^(-L/10) / 1 mW) |
| out_phase | in_phase + PH_REF - phi, wrapped to (-180, 180] |
| out_hz | f_in while \|dw\| <= w_L; else f_in - sign(dw) sqrt(dw^2 - w_L^2) / 2 pi, the mean beat, with dw = 2 pi (f_in - f_free); f_in with injection alone; 0 with inj_en low |
| idd_a | I_PD + b [(I_BIAS - I_PD) + inj_en (I_INJ - I_BIAS) + tail_on (I_LOCK - I_INJ)] |

- phi is the injection current's phase against the oscillator's. The pair's current is in phase
  with the drains, so out_phase is the differential drain voltage's phase against the carrier at the
  source, as rfpost's lock_phase_deg measures it; PH_REF is that phase locked at f_in = f_free, the
  baluns' constant part.
- A is the differential drain swing's fundamental. The drain current is I_osc,1 + I_inj,1 e^(j phi).
  On the tank, whose magnitude off resonance is R_d cos psi (tan psi = K sin phi / (1 + K cos phi)),
  the swing is R_d |I_osc,1 + I_inj,1 e^(j phi)| cos psi = R_d (I_osc,1 + I_inj,1 cos phi): the
  injection's in-phase part adds K cos phi of the oscillator's swing.
- The wake-up delay comes from the equations: bias_en starts b; inj_en closes the injection; with
  tail_on the envelope rises with tau_osc from the injection's own swing.
- The step: on Adler's equation explicit Euler is stable while w_L DT < 2 and free of overshoot while
  w_L DT < 1. The fit refuses w_L DT > 0.25 at -3 dBm, which keeps it under 1 up to +9 dBm. The
  fitted w_L DT is 0.053 (ss_hot) to 0.075 (ff_cold). At 300 MHz from f_free the integrated phase's
  mean beat is within 0.01 % of the formula (model_check).

**Lock rule.** `locked` is high while the tail is on, |dw| <= w_L with the bias settled, phi is within
20 deg of its locked value asin(dw / w_L), and A is within 1 dB of its locked value A_osc (1 + K cos
phi_lock), both with the bias settled. These are the wake bench's settle bounds (+-20 deg, 1 dB),
applied to the model's own state.

**Parameters** (model/params/tt.svh; model bench, commit 154181a). None comes from the runs the bench
compares with.

| parameter | meaning | block run | how | tt |
|---|---|---|---|---|
| F_FREE_HZ | f_free | freerun (benches/freerun.sp) | its fosc_ghz | 2.44341 GHz |
| A_OSC_V | oscillator swing | freerun | the drains' fundamental, over each period of the last 40 ns | 1.574 V |
| TAU_OSC_S | envelope time constant | freerun | 50 % to 90 % of the final swing, over ln 5 | 6.44 ns |
| PH_REF_DEG | baluns' phase | rf at f_in = f_free | lock_phase_deg | 108.6 deg |
| K_INJ | injection's in-phase swing | rf at 2.40 GHz | (vd1_v / A_OSC_V - 1) / cos(phi) | 0.160 |
| W_L_RAD_S | lock strength at -3 dBm | rf at 2.40 GHz | 2 pi (f_in - f_free) / sin(phi), phi = -(lock_phase_deg - PH_REF), on the stable branch | 2 pi x 99.0 MHz |
| LOSS_DB | balun loss | rf at 2.40 GHz | balun_loss_db | 1.314 dB |
| R_D_OHM | drain load, differential | freerun, and L from rf at 2.40 GHz | A_OSC_V^2 / 2 over the load power x 10^(L/10) | 102.3 ohm |
| TAU_BIAS_S | bias settling | biasstep (benches/biasstep.sp) | the slower of vgt and vbinj to within 2 % of its settled value, over ln 50 | 15.9 ns |
| I_PD_A | power-down current | pdown (benches/pdown.sp) at 85 C, as the pdown row, with the carrier off | ipd_ua | see model/params |
| I_BIAS_A | bias only, the reference included | biasstep | supply current, 41 to 1 ns before inj_en | 0.448 mA |
| I_INJ_A | bias and injection, no carrier | biasstep | supply current, last 40 ns | 2.88 mA |
| I_LOCK_A | locked | rf at 2.40 GHz | idd_ma | 32.18 mA |

biasstep is the rf bench's circuit with no carrier and the tail off: bias_en at 20 ns, inj_en at
620 ns, to 720 ns. The fit refuses a block run that is not locked (drift_deg over 36), a lock phase off
Adler's stable branch or of the wrong sign for its offset, K outside 0 to 1, a bias node still moving
100 ns before inj_en, and currents out of the order I_PD < I_BIAS < I_INJ < I_LOCK. pdown's transient
reads zero within about 0.03 uA below 85 C (ss_cold -0.012, ff_cold +0.021 uA), so the fit takes a
reading above -0.1 uA as it stands.

The fitted parameters at each corner (`make model-params J=3`, model bench at commit b76f691's
circuit, on the core as drawn; the files model/params/CORNER.svh). w_L / 2 pi is the model's lock
half-range at -3 dBm.

| corner | f_free GHz | A_osc V | K | w_L / 2 pi MHz | tau_osc ns | tau_bias ns | R_d ohm | model Pout, 2.44 GHz | model phase, 2.4835 GHz | model wake ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.4424 | 1.535 | 0.239 | 103.5 | 2.93 | 35.1 | 99.9 | 11.28 dBm | 92.7 deg | 224.6 |
| ss_hot | 2.4377 | 1.518 | 0.207 | 83.2 | 5.06 | 32.4 | 100.2 | 10.94 dBm | 86.9 deg | 229.0 |
| ss_cold_1v6 | 2.4720 | 1.554 | 0.301 | 113.2 | 2.00 | 37.1 | 99.5 | 11.75 dBm | 111.9 deg | 222.6 |
| ff_hot_1v4 | 2.4097 | 1.515 | 0.188 | 93.6 | 4.87 | 32.1 | 100.2 | 10.71 dBm | 62.4 deg | 228.6 |
| ff_hot | 2.4168 | 1.519 | 0.214 | 97.3 | 3.72 | 34.1 | 100.2 | 10.96 dBm | 74.8 deg | 226.2 |

model wake: from bias_en to `locked`, with the sequencer's counts (inj_en 6 counts after bias_en,
tail_en 1 count later). At ff_hot_1v4 f_free sits 9.7 MHz above 2.40 GHz, so its w_L rests on a
lock phase of a few degrees. The transistors lock further than w_L says: at ff_hot_1v4 the schematic
held 2.54 GHz, 129 MHz above f_free, against the model's 93.6 MHz (doc/records.md).

**The comparison** (model bench, every corner; judged at tt). The model runs in Icarus
(tb/model_point.sv), woken with the sequencer's counts, to 2 us, at 2.44 and 2.4835 GHz with -3 dBm;
rf runs of the transistors at the same two points, made before the fit and never read by it, give
Pout at 2.44 GHz and the lock phase at 2.4835 GHz. pout_err_db = |model - transistors| Pout;
phase_err_deg = |model - transistors| drain phase against the carrier, both absolute (the model's
carries PH_REF from its own block run). The rows judge them at tt, as the specification compares the
model there; the other corners' are printed. K comes from the 2.40 GHz run's swing at its own lock
phase, so at tt, where f_free sits 3.4 MHz from 2.44 GHz, the Pout comparison tests the swing that
K predicts 40 MHz away; the phase at 2.4835 GHz, 40 MHz from f_free on the side the fit did not use,
is the test of w_L (design review R10).

| figure (tt, make model-params on b76f691's circuit) | model | transistors | error | row |
|---|---|---|---|---|
| Pout, 2.44 GHz | 11.282 dBm | 11.085 dBm | 0.198 dB | model_agrees, <= 0.5 dB |
| drain phase, 2.4835 GHz | 92.69 deg | 94.25 deg | 1.56 deg | model_phase, <= 10 deg |

At the other corners the Pout error reads 0.099 (ff_hot_1v4) to 0.316 dB (ss_cold_1v6), and the phase
error 0.17 (ss_cold_1v6) to 8.26 deg (ff_hot_1v4, where 2.4835 GHz lies 74 MHz from f_free).

With K taken from the f_free run's swing instead (commit 3b5b1e1), the Pout error at tt read 0.013 dB:
that run sits beside the compared point, so the figure said little.

**Tests.** tests/cases/model_check.sv runs seven copies of the model on round parameters
(tests/cases/model_params.svh: f_free 2.44 GHz, w_L 2 pi x 100 MHz) and checks 25 known answers: the
beat 300 MHz above and below f_free, in out_hz and in the integrated phase, with its sign; out_hz =
f_in, phi = 30 deg, out_phase and out_dbm 50 MHz inside; inj_en low gives w_L = 0, no lock, out_hz 0;
w_L at -20 dBm is 10^(-17/20) of -3 dBm's, and 50 MHz off does not lock; -9 dBm locks 45 MHz off and
not 55; b one tau_bias after bias_en; the supply current in each state. measure-test runs it (`make
model-test` alone, with a Verilator -Wall lint of the model), and runs the model at each corner's fit
with -20 dBm at both band edges: locked exactly where the edge lies within w_L 10^(-17/20) of f_free.
Only two such cases lock, both a band edge within 7 MHz of f_free: ss_cold at 2.4835 GHz (half-range
14.9 MHz at -20 dBm) and ff_hot at 2.40 GHz (12.9 MHz); the other eight are not locked. model_fit.py
and model_sweep.py have known-answer and refusal tests in measure-test (model_fit_*, model_sweep_*).

## How each row is measured

Every bench is a plain ngspice deck, one thread a run, printing `name = number`; a Python post script
reads what the deck wrote and prints more. A run that can't be judged fails: the post scripts exit
non-zero on a missing, short or garbled input or a missing event, and freerun prints a message in
place of a figure whose event is missing.

| row | figure | at | limit |
|---|---|---|---|
| pout, pout_mismatch | rf.pout_dbm | 2.44 GHz | >= 10 dBm |
| pae | rf.pae_pct | 2.44 GHz | >= 20 % (stretch 35 % at tt) |
| lock | rf.drift_deg | 2.40, 2.4835 GHz | <= 36 deg |
| s11 | rf.s11_db | 2.40, 2.44, 2.4835 GHz | <= -7 dB |
| pdc | rf.pdc_mw | 2.44 GHz, tt | <= 50 mW |
| hd3 (stretch) | rf.hd3_dbc | 2.44 GHz, tt | <= -35 dBc |
| wake, ready_in_time, ready_not_early | wake.settle_ns, ready_ns, ready_margin_ns | 2.40, 2.44, 2.4835 GHz | <= 500, <= 500, >= 0 ns |
| pdown | pdown.ipd_ua | 85 C | <= 5 uA |
| startup | freerun.startup_ns | - | <= 100 ns |
| fosc, fosc_mismatch | freerun.fosc_ghz | - | 2.40 to 2.4835 GHz |
| model_agrees | model.pout_err_db | tt | <= 0.5 dB |
| seq_bench, seq_reset | seq.failures, seq.unknown_outputs | once | 0 |
| flow_route, flow_setup, flow_hold | flow.route_violations, setup_slack_ns, hold_slack_ns | once | 0, >= 0, >= 0 ns |

Project rows, not locked: typical_pout, typical_lock, typical_wake (tt); stress_vds and stress_vgd (rf,
<= 3.0 V); iref_headroom (rf, >= 0.35 V); tail_current (rf, 26.5 to 28.8 mA: +-4 % of tt);
tail_loop_overshoot (tailstep, <= 10 %); unlocked_case (rf at 1.90 GHz, >= 360 deg); rereq_wake,
rereq_ready, rereq_ready_not_early (wake_rereq, tt); model_pout (model, >= 10 dBm at every corner: the
model's own Pout, the row a tail-ratio fault must move); model_phase (model, tt, <= 10 deg: design
review R10).

**rf** (benches/rf.sp, post benches/rfpost.py; param fin). -3 dBm available from a 50 ohm source
through balun_in; balun_out into 50 ohm; iref 50 uA; every enable high from t = 0. The deck writes the
waveforms (rf_run.txt, the whole run; rf_win.txt, the window) and rfpost computes every figure: a
window of floor(200 ns x fin) whole input periods ending at 300 ns, trapezoidal integrals on the
simulator's own time points.
- pout_dbm: mean of v(rfo)^2 / 50, harmonics included. pdc_mw: -mean(i(vdd)) x vdd, bias included.
- pae_pct: (Pout - Pav) / Pdc, with Pav the available -3 dBm (0.501 mW).
- s11_db: a = v(rfi) + 50 i and b = v(rfi) - 50 i at the source port, i = (v(src) - v(rfi)) / 50,
  projected on the fundamental; 20 log |B1 / A1|.
- hd3_dbc: 20 log |V3 / V1| of v(rfo).
- balun_loss_db: power into balun_out at its drain ports against the power in the load.
- drift_deg: the n-th rising crossing of the differential output paired with the n-th of the input.
  The input's window ends a quarter period before an input crossing; the output's window is the same
  window shifted by the lag of the output crossing nearest the first input crossing, so that neither
  count depends on where the crossings sit against the window's edges. Unequal counts read 360 x the
  difference; else the largest excursion of the unwrapped phase. Never a difference of two wrapped
  phases.
- Design figures: vds_peak_v, vgd_peak_v, vgs_peak_v over the whole run; iref_headroom_v (vdd less the
  iref pin, least over the window); idd_ma; tail_ma (the mean of i(VTG), the current out of the core's
  vsst pin, the sources of S5: it reads alike on every netlist of the core, where a probe of M5's PSP
  instance exists only while M5 is one instance); trough_v (the lower of the two drains' mean
  per-period minimum). A tail current that does not read positive voids the run.
- m5_vmax_v: the largest of |Vds|, |Vgd| and |Vgs| of M5 over the whole run, from v(xpl.vt),
  v(xpl.vgt) and v(xpl.xcore.st); wake and pdown print it too, over their whole runs.
- For the model's fit: vd1_v, the differential drain swing's fundamental, and lock_phase_deg, its
  phase against the source's fundamental (v(src)), both over the window.

**tailstep** (benches/tailstep.sp, post benches/tailpost.py). The rf bench at 2.44 GHz with the
reference stepped from 50 to 55 uA at 200 ns (1 ns edge), run to 450 ns. tailpost averages the tail
current, i(VTG), over each input period: tail_before_ma is its mean in the 50 ns before the step,
tail_step_ma the step (the last 50 ns against the 50 ns before the
step), tail_step_overshoot_pct the largest excursion past the final value against the step, and
tail_step_settle_ns the last time it lies outside 10 % of the step. The loop's stability is the row
tail_loop_overshoot (at most 10 %).

**freerun** (benches/freerun.sp). No carrier: balun_in terminated in its 50 ohm source at 0 V. Bias and
injection enables high from t = 0; tail_en rises at 250 ns, with a 6 uA, 1 ns kick (~1 mV) across the
drains.
- fosc_ghz: from 60 whole periods after 380 ns.
- startup_ns: tail enable to 90 % of the final differential swing (its peak over 400 to 420 ns).
- swing_diff_v, and the stress peaks over the whole run, start-up included.

**wake** (benches/wake.sp, post benches/wakepost.py; param fin). burst_seq in d_cosim on the bench's
clock: no stand-in sources for its outputs. Carrier on at fin and iref on throughout.

| time | event |
|---|---|
| 0 | power-down: rst_n, en and burst_req low |
| 5 ns | rst_n released |
| 15.75 ns | en and burst_req rise together, 0.125 ns after a clock edge (the slow phase) |
| 595.75 ns | burst_req falls: the step back |
| 762 ns | end |

- wakepost takes, for each whole input period from the request edge, the output's fundamental
  (amplitude, and phase against the input); the final values are the means over the 80 ns before the
  burst end.
- settle_ns: end of the last period whose envelope is outside +-1 dB of its final value, or whose
  phase is outside +-20 deg of its final phase. A run that never settles reads as its whole burst
  (580 ns).
- ready_ns: ready's rising crossing of vdd/2. ready_margin_ns: ready_ns less settle_ns.
- vgt_droop_pct: vgt's largest fall in the 100 ns after tail_en, against its value just before.
- tail_without_inj_ns: time S5's gate is above vdd/2 while S3/S4's is below it, whole run (0 by design).
- The deck prints the stress peaks over the whole run: wake, burst and step back, and M5's m5_vmax_v.

**wake_rereq** (tests/cases/wake_rereq.sp). The wake bench with the request dropped at 465.75 ns,
after ready; the step back starts at 546.9 ns; the request returns at 559.5 ns, three counts after it
fell. By the time it is seen (640.6 ns) tail and injection have dropped, so the forward sequence is
counted again from the bias step (bias_en stays high), the longest case. The request is held to
1139.5 ns. Figures are taken from the re-request edge and held to the same 500 ns.

**rf_unlocked** (tests/cases/rf_unlocked.sp). The rf bench at 1.90 GHz, about 540 MHz below f_free at
tt (run 5: 2.443 GHz), more than twice the lock half-range (records): drift_deg must read at least
360.

**pdown** (benches/pdown.sp). en low, the reference at 0, the carrier on at 2.44 GHz and -3 dBm, the
clock running into the sequencer, which holds every enable low. The sequencer is its synthesised
netlist of the kit's cells at transistor level (build/seq/burst_seq.spice, `make seq-netlist`), on
the same vdd as the core, in place of d_cosim: rst_n released at 20 ns, en and burst_req at 0 V.
ipd_ua is the supply current averaged over six whole clock periods (100 to 287.5 ns) of a
transient, never an operating point, plus the clock pin's current: the mean of the current that the
clock source drives into clk while it is positive, the charge of each rising edge, as a driver on
vdd would draw it (printed apart as ipd_clk_ua). enable_max_v is the highest of the four outputs.
m5_vmax_v is M5's largest terminal voltage over the run: disabled, vt floats up while vgt is at 0.

At 85 C (`signoff sim signoff/purl_lock.toml pdown --corner C --at temp=85`), with the
synchronisers behind the clock gate: run 10 reads 0.50 uA at tt and 1.23 uA at ff_hot (0.23 to 1.23
uA over the five corners); on run 9's circuit, tt 0.824 uA (clock pin 0.271 uA) and ff_hot 1.453 uA
(0.306 uA), each run about 10 minutes. The first netlist, synchronisers on the free clock (commit ecf070c): tt
4.146 uA (1.005 uA), ff_hot 5.398 uA (1.131 uA), over the limit at ff_hot. With the sequencer in
d_cosim, which draws nothing (commit b5f4061): tt 0.057 uA, ff_hot 0.080 uA.

**model** (scripts/model_bench.py, a command bench with cell = pa_core, pa_bias). At each corner it
writes its block decks in $SIGNOFF_DIR from the project's deck texts, each on $SIGNOFF_HEADER (the
corner's model libraries, options, temperature and vdd) and $SIGNOFF_NETLIST (the extracted pa_core and
pa_bias), and runs ngspice on them one after another, one thread each: freerun.sp (with its waveform
written), rf.sp at f_in = f_free and at 2.40 GHz (rfpost on each), biasstep.sp and pdown.sp. Then
scripts/model_fit.py writes CORNER.svh into $SIGNOFF_DIR, Icarus runs the model on it at 2.44 and
2.4835 GHz with -3 dBm (tb/model_point.sv), and the bench prints model.pout_dbm (the model's own Pout
at 2.44 GHz, row model_pout at every corner), the fitted figures, the model's phase at 2.4835 GHz and
its wake time. At tt only it also runs rf at 2.44 and 2.4835 GHz and prints pout_err_db (row
model_agrees) and phase_err_deg (row model_phase): see Model. It exits non-zero when a deck ends in an
ngspice error, a post script or the fit refuses its input, or Icarus fails. With no locked phase to
compare at 2.4835 GHz (the transistors' drift over 36 deg, or the model not locked) it prints
phase_err_deg = 180 with the reason.

**model-sweep** (`make model-sweep`, outside CI). The model alone (tb/model_sweep.sv) at each corner's
fit, -3, -10 and -20 dBm, f_in over +-300 MHz of f_free in 1 MHz steps, every enable high: each point
400 ns to settle from the last, then locked at every ns of 100 ns. scripts/model_sweep.py prints the
unbroken locked run around f_free (edges and half-ranges, and whether each band edge lies in it) and
writes build/model_sweep.csv. doc/records.md has the table.

**seq** (command bench `make -s seq-bench`, no corners). The reset test of Burst sequencer:
unknown_outputs and reset_high_outputs over 80 input cases, RTL and synthesised netlist; then the
self-checking bench around the model (Burst sequencer, Self-checking bench), six runs, each printing
checks_RUN and failures_RUN, and failures, their sum (row seq_bench). A run that ends in error or
prints no count fails the bench.

**flow** (command bench `bash flow/run.sh`, no corners). The kit's stock OpenROAD flow of burst_seq
at 1.5 V, slow and fast corners with a 5 % derate (Burst sequencer, Flow): route_violations,
setup_slack_ns, hold_slack_ns from the flow's own reports.

**lockrange** (`make lockrange CORNER=C`, default tt, outside CI). rf at one corner from 2.20 to
2.70 GHz in 20 MHz steps and at 2.4835 GHz, and freerun there. scripts/lockrange.py reads the run
folders: locked is drift_deg <= 36, the locked interval is the unbroken run of locked fin around
f_free (a slip ends it), and it prints the half-ranges against twice the larger band-edge offset.
`make lockrange-table` prints every corner already run.

**grid** (`make grid`, tests/cases/grid.toml, outside CI). The specification's range: the 27 crossings
of tt, ss, ff MOS, 1.4, 1.5, 1.6 V and -40, 27, 85 C, corners named PROCESS_VDD_TEMP (ss_1v4_m40) beside
the lock's five; ss MOS with res, cap, hbt at bcs and ff MOS at wcs, the ends of f_free's spread, tt at
the default. The configuration includes signoff/purl_lock.toml and adds only corners. At each: freerun;
rf at 2.40, 2.44 and 2.4835 GHz; wake at 2.44 GHz; J runs at once, one --out folder a bench under
build/grid/. `scripts/runfigs.py grid` prints a row a crossing (fosc_ghz, startup_ns; pout_dbm,
pae_pct, s11_db at the three fin; drift_deg at the band edges; tail_ma, iref_headroom_v, settle_ns,
ready_ns at 2.44 GHz) and writes build/grid.csv. GRID and GRID_BENCHES run a part; CORE=schematic runs
the core's schematic (--schematic) where the drawn core lags it. One crossing, all three benches, took
5.3 min on one core (schematic).

**fixture** (`make fixture`, outside CI; design review R28, R37). The lock (rf drift_deg) at 2.40 and
2.4835 GHz at tt, ss_cold_1v6 and ff_hot_1v4 with every L and C of balun_out and balun_in at 0.98 and
1.02 of its value: benches/baluns.spice scales them by the global parameter fx (default 1), which
`--at fx=...` sets; each Q-10 resistor follows its scaled part, so Q stays 10. FX, FX_FIN and FX_CORNERS
run a part; the table is a row a corner, a column a fin and fx, and build/fixture.csv.

**runfigs** (scripts/runfigs.py). Reads a saved `signoff sim` output: a line a run, "BENCH CORNER
NAME=VALUE...: name=value, ...", or signoff's reason where the run gave no figures. `runfigs.py FILE
RUNS FIGURE...` prints a row a run; `runfigs.py grid` a row a corner from several outputs, each column
BENCH.FIGURE@NAME=VALUE,... matching one run's conditions. A missing figure reads [n] in the table and
"missing: reason" in the CSV, with the reason: the run's fault, not printed, printed as no number
("none"), or no run listed; it never reads blank or zero, and the script exits 1. A line that is not a
run, a row or signoff's closing line, or a figure that is not name=number, stops it with the line's
number.

**fsens** (`make fsens`, outside CI). freerun at tt with the reference at 45, 50 and 55 uA (the deck's
iref_dc).

**seq-smoke** (`make seq-smoke`, tests/cases/seq_cosim_smoke.sp). burst_seq alone in d_cosim, driven by
1.5 V sources, the wake edge 0.7 ns after a clock edge. Wake at 110 ns; burst_req falls at 650 ns; it
returns at 745 ns, before bias_en drops; it falls at 1200 ns for a full step back. Prints each edge in
counts of 31.25 ns from its burst_req edge; every measure is preset to -1, so a missing event reads
-1.

Run time of one run at tt on this 8-core machine, with the configuration's options, each measured once
on the schematic of run 2; the merged extracted core runs about as fast (freerun at tt: 48 s). The
whole of run 2 (62 transient runs, 8 at a time) took 1166 s in its spec check; run 5 (67 runs and the
fault's 5, extracted core) took 1708 s beside other runs, and run 7 1545 s alone.

| bench | time | conditions |
|---|---|---|
| rf | 43 s | 6 runs sharing the machine |
| freerun | 39 s | 6 runs sharing the machine |
| wake | 188 s | alone; 243 s with 6 runs sharing |
| pdown | 57 s | alone, the sequencer in d_cosim |
| pdown | 586 s (tt), 606 s (ff_hot) | the sequencer at transistor level; two runs side by side (sequencer, commit ecf070c) |
| seq | 1 s for the reset test; 236 s with the self-checking bench's six runs | built already, alone |
| flow | 68 to 112 s | two cores |
| rf_unlocked | 36 s | alone |
| wake_rereq | 302 s | alone |
| model | about 12 min a corner with pdown at 85 C (the sequencer at transistor level, about 10 min) beside the other block runs (4 to 6 min); the bench now runs them one after another, one thread | three model benches at once, commit 154181a |

## Corners and mismatch

| corner | process | vdd | temp | res, cap, hbt |
|---|---|---|---|---|
| tt | tt | 1.5 V | 27 C | default |
| ss_hot | ss | 1.4 V | 85 C | wcs |
| ss_cold_1v6 | ss | 1.6 V | -40 C | bcs |
| ff_hot_1v4 | ff | 1.4 V | 85 C | wcs |
| ff_hot | ff | 1.6 V | 85 C | bcs |

- These are the lock's corners: ss_hot has the least headroom and the slowest start-up and wake;
  ss_cold_1v6 the highest f_free, ff_hot_1v4 the lowest f_free and Pout; ff_hot the least PAE and the
  most leakage. The other crossings of the range are recorded by make grid (doc/records.md).
- Every binding row holds at every corner unless it names its own: pdc at tt; pdown at 85 C at each
  corner; model_agrees, seq and flow rows once, at tt; stretch rows at tt.
- Mismatch: 10 fixed-seed samples: pout_mismatch at tt and ff_hot_1v4, fosc_mismatch at tt,
  ss_cold_1v6 and ff_hot_1v4. Devices that must mismatch independently (the two halves of each
  pair, S3 and S4) are separate instances; the kit scales each instance's Vth and mobility mismatch
  by 1/sqrt(m w l), so one instance of m cells has the whole device's mismatch, one draw for all its
  cells, as matched cells drawn interleaved would.
- Simulator options: gear integration, reltol 1e-4 (the kit's hv MOS otherwise stops with "timestep
  too small"), trtol 20. At tt, trtol 20 against 7 ran rf 32 % faster and moved Pout by 0.01 dB and
  S11 by 0.1 dB.

## Layout

layout/pa_core.py (klayout.db, the kit's PCells; `make layout` writes build/pa_core.gds and the
current-density table build/pa_core_dc.md, and stops with no GDS written where a piece is over its
limit; `make layout-png` the picture doc/pa_core_layout.png) draws the core, 105.7 x 232.7 um:
- outp and outn leave on the top edge on TopMetal1 trunks, with CN3/CN4 between them and the inp/inn
  trunks;
- the M1/M2 row, interleaved finger by finger (ABBA, the right half mirroring the left with A and B
  exchanged): M1's drains rise on Metal2 straps to the outp bus above the row, M2's fall to the outn
  bus below it, each unit's gate lands on the other drain's bus, and vt is collected by a Metal3 to
  Metal5 bus across the middle of the fingers;
- then RT, the M3/M4 row interleaved likewise (drains up to its own outp and outn buses, gates on inn
  and inp lines above them), and S3/S4 below it, the two rows sharing the s3 and s4 buses between them;
- then the tail rows: M5 units (3 um fingers, thin oxide) alternating with S5 units (15 um fingers),
  with a vsst source between every M5 unit; S5's sources on the vsst lines and TopMetal1 trunks to the
  vsst pins on the bottom edge, apart from vss (ties, S3/S4, drivers, every bulk);
- then the switch drivers, the pmos in their own well with a 1 um ntap1;
- a ptap1 row under the M1/M2 row's outn bus, under S3/S4 and under every tail row; every port
  labelled on metal in the top cell.

The baluns stay outside and are reattached in the benches. `signoff run signoff/pa_core.toml` checks
DRC (the kit's KLayout deck, zero errors), LVS (Magic and netgen) and one row on the core alone
(core_startup, benches/core.sp: the core on balun_out with ideal vgt and vbinj).

**The extracted core that the whole circuit simulates.** Magic extracts one device a finger: about
650 devices for the core's 18, which made each bench 10 to 13 times slower (freerun 10 min 44 s at tt
on the earlier layout), past CI's time. `make extracted` runs `signoff extract` and then
scripts/merge_fingers.py, which writes build/extracted/pa_core_merged.spice: each device as the
schematic draws it, one cell's w (the extracted width over m), the schematic's ng and m, and one cell's
drain and source areas and perimeters (Magic's per-finger values summed, over m), with every wiring
capacitor Magic extracted. Fingers are matched to the schematic's device by model, gate, bulk and the
two other nets; the script stops where the fingers are not ng x m, the width is more than 1 % off
w x m, or l differs. Both configurations simulate it (`extracted` key); signoff checks that it matches
the schematic and holds Magic's capacitance.

**Netlisted as drawn.** The kit's PSP models charge the gate resistance (rgo 35 ohm, rshg) and the
bulk and well resistances once per instance: NF fingers of one instance get NF x RGO. Run 9's
schematic and merge wrote M1 and M2 as one instance of 26 fingers, 36.4 ohm of gate resistance each,
which the 13 drawn cells of 2 fingers do not have (doc/failures.md, note 32). f_free at tt through
`signoff sim ... freerun` on run 9's circuit, pa_bias as its schematic:

| netlist of the core | f_free, tt |
|---|---|
| merged, as run 9 signed off: one instance of 26 fingers | 2.4434 GHz |
| Magic's own: one device a finger | 2.6195 GHz |
| one instance per drawn cell: w=20u ng=2 m=13 with one cell's areas | 2.6146 GHz |
| merged, the kit's gate resistance removed | 2.6545 GHz |
| that, with 36.4 ohm put back in series with M1/M2's gates | 2.4455 GHz |
| schematic as then committed / with only M1, M2 written w=20u ng=2 m=13 | 2.4498 / 2.5956 GHz |

The junction and overlap capacitances were the same in every form (M1's drain junction 34.7 fF
simulated, 34.6 fF by hand from the drawn strips). The schematic and the merged netlist are now
written as drawn, m cells of one cell, and the tank was re-centred on them (Frequency plan). `make perfinger` (outside CI,
tests/cases/perfinger.toml: signoff/purl_lock.toml's cells, benches and options without `extracted`)
runs freerun and rf at 2.40, 2.44 and 2.4835 GHz at tt on both netlists and prints f_free, Pout,
drift, S11 and the tail current side by side (scripts/perfinger.py); it fails beyond 10 MHz of f_free
or 0.2 dB of Pout.

### Current density

Every DC path of the core is sized for the largest currents, 30 mA in the tail and 7 mA in the
injection pair, against the SG13G2 process specification's limits (section 2.15, 11 years at 105 C):
Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um; a contact 0.3 mA, Via1 to Via4 0.4 mA,
TopVia1 1.4 mA. The table is the one `make layout` writes (build/pa_core_dc.md): widths and via counts
are those drawn, and each piece carries the current of what it collects where it sits:
- a finger strap carries its unit's drain current, or one finger's source current, at its end;
  Metal1 and Metal2 side by side share it by sheet resistance (110 and 88 mohm, Magic's), so the
  Metal1 stripe is the one near its limit;
- a bus carries the largest current along it with its taps at one potential; a via array at a tap
  carries the tap's whole share; a trunk carries the sum of the rows it collects;
- a tail stripe's Metal1 carries the part of its finger beyond its line; its contacts and Via1 carry
  the whole stripe;
- the pieces of one half are the worst of that half; mirrored pieces share a line.

A stacked bus counts each metal at its share; a tap counts all of its current through each of its
via levels. vdd feeds only the drivers, static CMOS, and carries no DC current.

| net | piece | metal (stack), width um | vias | current mA | density / limit | of limit |
|---|---|---|---|---|---|---|
| vt | row A source stripes, in the fingers | M1 0.51 | 29 Cont, 6 V1 | 0.58 | M1 0.40 / 1 mA/um; V1 0.096 / 0.4 mA | 40% |
| vt | row A source pad under its bus | M2 0.70 | 6 V2 | 1.15 | V2 0.192 / 0.4 mA | 48% |
| outp, outn | row A drain strap, narrow end | M1 0.30 + M2 0.36 | - | 0.64 | M1 0.85 / 1 mA/um | 85% |
| outp, outn | row A drain strap, in the fingers | M1 0.30 + M2 0.90 | 29 Cont, 21 V1 | 1.15 | M1 0.81 / 1 mA/um; V1 0.055 / 0.4 mA | 81% |
| outp, outn | row A drain strap, to its bus | M2 0.90 | - | 1.15 | M2 1.28 / 2 mA/um | 64% |
| s3, s4 | row B source stripes, in the fingers | M1 0.51 | 29 Cont, 3 V1 | 0.35 | M1 0.58 / 1 mA/um; V1 0.117 / 0.4 mA | 58% |
| s3, s4 | row B source strap, to its bus | M2 0.70 | 3 V2 | 0.70 | M2 1.00 / 2 mA/um; V2 0.233 / 0.4 mA | 58% |
| outp, outn | row B drain strap, narrow end | M1 0.30 + M2 0.36 | - | 0.64 | M1 0.85 / 1 mA/um | 85% |
| outp, outn | row B drain strap, in the fingers | M1 0.30 + M2 0.60 | 29 Cont, 21 V1 | 0.70 | M1 0.67 / 1 mA/um; V1 0.033 / 0.4 mA | 67% |
| outp | row B drain strap, to its bus | M2 0.60 | - | 0.70 | M2 1.17 / 2 mA/um | 58% |
| outn | row B drain strap, to its bus | M2 0.60 | 3 V2 | 0.70 | M2 1.17 / 2 mA/um; V2 0.233 / 0.4 mA | 58% |
| vss | row C source stripes, in the fingers | M1 0.51 | 29 Cont, 3 V1 | 0.17 | M1 0.29 / 1 mA/um; V1 0.058 / 0.4 mA | 29% |
| vss | row C source strap, to its bus | M2 0.70 | - | 0.35 | M2 0.50 / 2 mA/um | 25% |
| s3, s4 | row C drain strap, narrow end | M1 0.30 + M2 0.36 | - | 0.35 | M1 0.47 / 1 mA/um | 47% |
| s3, s4 | row C drain strap, in the fingers | M1 0.30 + M2 0.50 | 29 Cont, 21 V1 | 0.35 | M1 0.38 / 1 mA/um; V1 0.017 / 0.4 mA | 38% |
| s3, s4 | row C drain strap, to its bus | M2 0.50 | 3 V2 | 0.35 | M2 0.70 / 2 mA/um; V2 0.117 / 0.4 mA | 35% |
| st | tail M5 source stripe, beyond its line | M1 0.16 | 8 Cont, 11 V1 | 0.12 | M1 0.78 / 1 mA/um; Cont 0.016 / 0.3 mA | 78% |
| vt | tail M5 drain stripe, beyond its line | M1 0.16 | 8 Cont, 4 V1 | 0.25 | M1 0.21 / 1 mA/um; V1 0.062 / 0.4 mA | 21% |
| vsst | tail S5 source stripe, beyond its line | M1 0.16 | 44 Cont, 11 V1 | 0.12 | M1 0.48 / 1 mA/um; V1 0.011 / 0.4 mA | 48% |
| st | tail S5 drain stripe, beyond its line | M1 0.16 | 44 Cont, 11 V1 | 0.25 | M1 0.65 / 1 mA/um; V1 0.023 / 0.4 mA | 65% |
| outp, outn | trunk, pin to row A | TM1 2.60 | - | 18.50 | TM1 7.12 / 15 mA/um | 47% |
| outp, outn | trunk, row A to row B | TM1 2.60 | - | 3.50 | TM1 1.35 / 15 mA/um | 9% |
| outp, outn | row A bus | M2 2.50 + M3 2.50 + M4 2.50 + M5 2.50 | - | 9.23 | M2 0.92 / 2 mA/um | 46% |
| outp, outn | row A bus, tap to its trunk | TM1 5.20 | 55 V2, 55 V3, 55 V4, 15 TV1 | 15.00 | TM1 2.88 / 15 mA/um; TV1 1.000 / 1.4 mA | 71% |
| outp | row B bus | M2 1.50 + M3 1.50 + M4 1.50 + M5 1.50 | - | 2.80 | M2 0.47 / 2 mA/um | 23% |
| outp | row B bus, tap to its trunk | TM1 5.20 | 33 V2, 33 V3, 33 V4, 10 TV1 | 3.50 | TM1 0.67 / 15 mA/um; V4 0.106 / 0.4 mA | 27% |
| vt | row A bus | M3 3.00 + M4 3.00 + M5 3.00 | - | 8.65 | M3 0.96 / 2 mA/um | 48% |
| vt | row A bus, tap to its trunk | TM1 5.20 | 72 V3, 72 V4, 15 TV1 | 15.00 | TM1 2.88 / 15 mA/um; TV1 1.000 / 1.4 mA | 71% |
| outn | row B bus | M3 1.50 + M4 1.50 + M5 1.50 | - | 2.80 | M3 0.62 / 2 mA/um | 31% |
| outn | row B bus, tap to its trunk | TM1 5.20 | 33 V3, 33 V4, 10 TV1 | 3.50 | TM1 0.67 / 15 mA/um; V4 0.106 / 0.4 mA | 27% |
| vss | row C bus | M2 1.50 + M3 1.50 | - | 3.50 | M2 1.17 / 2 mA/um | 58% |
| vss | row C bus, tap to its trunk | M3 2.50 | 15 V2 | 3.50 | M3 1.40 / 2 mA/um; V2 0.233 / 0.4 mA | 70% |
| vss | trunk, row C to pin | M3 2.50 | - | 3.50 | M3 1.40 / 2 mA/um | 70% |
| s3, s4 | bus between rows B and C | M3 1.50 + M4 1.50 + M5 1.50 | - | 1.05 | M3 0.23 / 2 mA/um | 12% |
| vt | tail row line | M2 2.20 | - | 1.75 | M2 0.80 / 2 mA/um | 40% |
| vt | tail row stack onto its trunk | M3 2.60 + M4 2.60 + M5 2.60 | 20 V2, 25 V3, 25 V4, 6 TV1 | 2.56 | M3 0.33 / 2 mA/um; V2 0.128 / 0.4 mA | 32% |
| vt | trunk, row A down to the tail rows | TM1 2.60 | - | 15.00 | TM1 5.77 / 15 mA/um | 38% |
| vsst | tail row line | M2 5.30 | - | 1.69 | M2 0.32 / 2 mA/um | 16% |
| vsst | tail row stack onto its trunk | M3 2.60 + M4 2.60 + M5 2.60 | 55 V2, 55 V3, 55 V4, 12 TV1 | 2.56 | M3 0.33 / 2 mA/um; TV1 0.213 / 1.4 mA | 16% |
| vsst | trunk, tail rows down to the pin | TM1 2.60 | - | 15.35 | TM1 5.91 / 15 mA/um | 39% |
| st | tail row line | M2 5.30 | - | 0.25 | M2 0.05 / 2 mA/um | 2% |
| vdd | drivers' trunk and lines (no static current) | M3 2.00 | - | 0.00 | M3 0.00 / 2 mA/um | 0% |

The previous drawing carried the tail on one 2 um Metal3 trunk a side (6.9 mA/um at 27.6 mA), and its
M1/M2 drains reached horizontal Metal2 bands through bare 0.16 um Metal1 stripes (about 5 mA/um).

**Wiring capacitance on the drains** (Magic, build/extracted/pa_core.spice, all of a net's wiring
capacitors):

| net | previous drawing, fF | this drawing, fF | of which to vt / vss / the other drain |
|---|---|---|---|
| outp | 105.6 | 128.9 | 44.0 / 38.8 / 27.7 (was 39.1 / 27.9 / 21.0) |
| outn | 106.8 | 128.0 | 46.0 / 36.8 / 27.7 (was 37.9 / 29.4 / 21.0) |

In the differential tank the coupling between the drains counts twice: about 157 fF a side against
127 fF before. Most of the coupling between the drains is in the M1/M2 row, whose drain wiring lies
over the cross-coupled gates: 21.6 fF there against 19.0 fF in the previous drawing's row. The drain
straps are full width only where their current needs it, and the outp and outn buses lie on opposite
sides of the row. The core
bench (signoff/pa_core.toml) reads f_free 2.2988 GHz at tt on the core alone on balun_out
(2.2753 GHz at ss_hot, 2.3010 at ff_cold), start-up 5.05 ns at tt and 9.09 ns at ss_hot.

## Planted faults

Each is a patch in tests/faults/ whose first lines say it is a deliberate test bug, with a `[[fault]]`
entry, and comes with the part it tests.

| fault | part | caught by | state |
|---|---|---|---|
| cross-coupled gates tied to their own drains (tests/faults/cross_coupled_gates.patch, schematic and layout script alike, rebuilt by `make extracted`) | pa_core | spec:startup (signoff/purl_lock.toml) | built |
| one tail finger's drain contact dropped in the layout script (tests/faults/tail_drain_contact.patch, `make layout`) | layout | lvs (signoff/pa_core.toml) | built |
| tail mirror ratio cut by a finger-count slip: MP1 at 265 fingers for 335 (tests/faults/tail_ratio.patch, `make extracted`) | pa_bias | spec:model_pout (signoff/purl_lock.toml) | built |
| ready raised one count early (tests/faults/ready_early.patch: the tail step waits N_TAIL - 1; `make seq-smoke` reads ready at 11.98 counts against 12.98) | burst_seq | spec:seq_bench (signoff/purl_lock.toml; by hand at tt: 256 failures; the 25 printed are each the count rule at ready) | built |

The planted unlocked case, tests/cases/rf_unlocked.sp, is a test input for the lock figure, not a fault.

The tail-ratio slip as it now is (MP1 at 265 fingers for 335), checked by hand on a patched copy of
the tree with rf on the schematic (`signoff sim ... rf --schematic`): the tail falls from 25.1 to
19.9 mA and Pout at 2.44 GHz to 9.58 dBm at tt, 9.14 dBm at ff_hot_1v4 and 9.90 dBm at ss_cold_1v6,
each still locked at 2.40 GHz (drift under 0.06 deg), so the fit's block runs stand and the model's
own Pout, which follows the transistors within the model_agrees error, falls under 10 dBm. The first
version of the slip (MP1 at 36 fingers for 46, one reference finger) read model.pout_dbm 8.92 dBm at
tt (commit a96971e) while model_agrees and model_phase held: the model is fitted to the faulty
transistors and follows them, so its own Pout is the row that catches the slip.

## Interface condition

The carrier is present from the burst-request edge until the sequencer is idle again. Within that
window the core never drives the load unlocked: the tail switch's driver is on only while both tail_en
and inj_en are high, and the sequencer drops the tail one count before the injection. A carrier
detector that gates the tail is the first mode to add once the specification is built. The datasheet
states the condition.

## Datasheet

doc/datasheet.md holds hand-written parts (what the IP is, pins, default conditions, the interface
condition, the tank, how each figure is measured, the plots' captions) and tables between two marker
lines that scripts/datasheet.py writes: `make datasheet DS_RUN='run N, commit C, date'` reads DS_VALUES
(default build/signoff/purl_lock/spec/values.csv, which `signoff run` leaves) and writes the tables
with the run's name.
- It reads the configuration and the limits file it includes for rows, units, corners and limits,
  and signoff/pending for the reason of a row with no value. Such a row is printed "not run" with its
  reason, never left out.
- Each row, at each of its `at` points: min, tt and max over the corners the row names, the limit and
  whether every corner meets it; a missing corner is named. Mismatch rows: min, mean and max over the
  samples. Specification rows, mismatch rows and project rows are three tables.
- It fails on a values.csv it can't read: another header, a `where` it can't parse, a value that is not
  a finite number, a row the configuration lacks, a unit other than the row's, a value at a corner
  the row does not name. tests/measure_test.py holds its known-answer tests (datasheet_*).

The source of each row is taken from the configuration. The row's bench deck is read with the
project's own includes, and the [[cell]] blocks it reaches are what it simulates; a cell with an
`extracted` netlist (or a layout with parasitics) is simulated extracted.
- **extracted (core)**: some cells extracted, here pa_core as drawn, extracted by Magic and merged one
  instance a device with its wiring capacitance (Layout), with pa_bias and the baluns as schematics.
  Every bench of signoff/purl_lock.toml reaches both through cells/purl_lock.spice.
- **extracted**: every cell the bench reaches is extracted; **schematic**: none is.
- **model**: the bench named model, the real-number model's command bench.
- the sequencer's benches: seq reads "model, driven by the RTL and its netlist (Icarus)" and flow
  "extracted (routed sequencer, stock flow)". Another command bench takes its `cell`'s view; one the
  script cannot place stops it.

values.csv's netlist column reads "schematic" on every row, and signoff's table.md "met on the
schematic", even where the run simulated the extracted core (run 5: pa_core's `extracted` key, whose
netlist signoff matches against the schematic). The datasheet does not use that column.

The plots are records, not CI runs: scripts/plots.py with matplotlib (`make plots LR=... WAKE=...`).
- band: Pout and PAE at 2.40, 2.42, 2.44, 2.46, 2.48 and 2.4835 GHz at the five corners, from the rf
  runs that `make lockrange` leaves in LR (each must be locked);
- wake: one wake run at tt and 2.44 GHz (`make wake-record WAKE=...`), from what the deck writes for
  wakepost (wake_wave.txt: output, vgt, tail_en, the switch drivers' inj_on and tail_on, ready);
- lockmodel (`make plot-lockmodel SWEEP=...`): the model's lock-range sweep, a CSV of corner,
  level_dbm, f_in and locked (0/1), against the lock-range runs' points; for when the model is built.

Each caption in the datasheet names the run its plot comes from.

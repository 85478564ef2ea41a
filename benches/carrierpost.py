#!/usr/bin/env python3
"""carrierpost: the carrier detector's thresholds, hysteresis and timing from carrier.sp's waveforms."""
import os

import numpy as np

from waves import crossings, fail, read_wrdata, run_log_values

WHO = "carrierpost"
# the carrier the specification locks to, dBm available
P_CARRIER = -3.0
# -30 dBm into 50 ohm, peak volts
V_OUT_OFF = np.sqrt(2 * 50 * 1e-3 * 10 ** (-30 / 10))


def first(tc, t0, t1, what):
    """The first of the times tc within [t0, t1]; a missing event fails."""
    tc = tc[(tc >= t0) & (tc <= t1)]
    if len(tc) == 0:
        fail(WHO, f"no {what} between {t0 * 1e9:.4g} and {t1 * 1e9:.4g} ns")
    return float(tc[0])


def peak_before(t, v, tc, span):
    """Largest |v| over the span before tc: the differential amplitude there."""
    m = (t > tc - span) & (t <= tc)
    if m.sum() < 10:
        fail(WHO, f"too few points before {tc * 1e9:.4g} ns")
    return float(np.max(np.abs(v[m])))


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    (t_on, t_off, t_tenl, t_r0, t_end, t_max, fin, vsup) = run_log_values(d, "carrier_times", WHO, 8)
    (ft_v,) = run_log_values(d, "ft_v", WHO, 1)
    if not (0 < t_on < t_off < t_tenl <= t_r0 < t_end <= t_max):
        fail(WHO, "the timeline in run.log is out of order")
    if not (ft_v > 0 and fin > 0 and vsup > 0):
        fail(WHO, "ft_v, fin and vsup must be positive")
    t, (vp, vn, car, rfo, pw) = read_wrdata(os.path.join(d, "carrier_wave.txt"), 5, WHO, paired=False)
    if t[0] > 0 or t[-1] < t_end * (1 - 1e-5):  # t_end as echo prints it, 6 digits
        fail(WHO, "the waveforms do not cover the timeline")
    vd = vp - vn
    per = 1.0 / fin
    half = vsup / 2
    up = crossings(t, car, half, rising=True)
    dn = crossings(t, car, half, rising=False)

    # no carrier before the step: carrier stays low
    idle = float(np.max(car[t < t_on]))
    # -3 dBm step on, bias settled, tail_en high: the core locks once carrier rises
    t_rise = first(up, t_on, t_off, "rising edge of carrier after the carrier's step on")
    # the carrier lost while locked: carrier falls, the tail stops, the output dies
    t_fall = first(dn, t_off, t_tenl, "falling edge of carrier after the carrier's loss")
    if len(up[(up > t_rise) & (up < t_off)]) or len(dn[(dn > t_on) & (dn < t_off)]):
        fail(WHO, "carrier chattered while the -3 dBm carrier was on")
    loud = t[(t > t_off) & (t <= t_tenl) & (np.abs(rfo) > V_OUT_OFF)]
    t_quiet = float(loud[-1]) if len(loud) else t_off
    if t_quiet > t_tenl - 5 * per:
        fail(WHO, "the output never fell below -30 dBm after the carrier's loss")

    # the ramp in dB: up to its turn, then down, one edge each
    ramp = t >= t_r0
    k_top = int(np.flatnonzero(ramp)[0] + np.argmax(pw[ramp]))
    t_top = float(t[k_top])
    if not (t_r0 < t_top < t_end):
        fail(WHO, "the ramp has no turn between its start and the run's end")
    t_det = first(up, t_r0, t_top, "rising edge of carrier on the ramp up")
    t_rel = first(dn, t_top, t_end, "falling edge of carrier on the ramp down")
    if len(up[up > t_r0]) != 1 or len(dn[dn > t_r0]) != 1:
        fail(WHO, "carrier chattered on the ramps")
    p_det = float(np.interp(t_det, t, pw))
    p_rel = float(np.interp(t_rel, t, pw))
    if not (pw[np.flatnonzero(ramp)[0]] < p_det and pw[-1] < p_rel):
        fail(WHO, "the ramp does not pass the turn-on from below and the release to below")
    v_det = peak_before(t, vd, t_det, per)
    v_rel = peak_before(t, vd, t_rel, per)

    print(f"det_idle_max_v = {idle:.4g}")
    print(f"det_rise_ns = {(t_rise - t_on) * 1e9:.4g}")
    print(f"det_fall_ns = {(t_fall - t_off) * 1e9:.4g}")
    print(f"out_off_ns = {(t_quiet - t_off) * 1e9:.4g}")
    print(f"det_on_dbm = {p_det:.4g}")
    print(f"det_on_margin_db = {P_CARRIER - p_det:.4g}")
    print(f"det_off_dbm = {p_rel:.4g}")
    print(f"det_hyst_db = {p_det - p_rel:.4g}")
    print(f"det_on_v = {v_det:.4g}")
    print(f"det_off_v = {v_rel:.4g}")
    print(f"release_margin_db = {20 * np.log10(v_rel / ft_v):.4g}")


if __name__ == "__main__":
    main()

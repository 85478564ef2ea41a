#!/usr/bin/env python3
"""wakepost: settle, ready, margin, vgt droop and tail without injection, from wake.sp's waveforms."""
import os
import sys

import numpy as np

from waves import crossings, fail, read_wrdata, run_log_values, window

WHO = "wakepost"
P_WIN = 20e-9  # the load power's window
P_OFF_DBM = -30.0  # an output below this is off
Z_LOAD = 50.0


def fundamental(t, v, t0, t1, f):
    """Complex amplitude of v's component at f over [t0, t1]."""
    tt, vv = window(t, v, t0, t1)
    e = vv * np.exp(-2j * np.pi * f * tt)
    return 2.0 * np.trapezoid(e, tt) / (t1 - t0)


def window_power(t, rfo, step):
    """Start times of every P_WIN window of the run, step apart, and the load power in each, W."""
    e = np.concatenate(([0.0], np.cumsum(0.5 * (rfo[1:] ** 2 + rfo[:-1] ** 2) * np.diff(t)))) / Z_LOAD
    ts = np.arange(t[0], t[-1] - P_WIN + step / 2, step)
    if len(ts) == 0:
        fail(WHO, "the run is shorter than one power window")
    return ts, (np.interp(ts + P_WIN, t, e) - np.interp(ts, t, e)) / P_WIN


def dbm(p):
    return 10 * np.log10(max(p, 1e-23) / 1e-3)


def phasors(t, vdo, vin, t0, t1):
    """Each input period in [t0, t1]: its end, and the output's fundamental, amplitude and phase to the input."""
    tin = crossings(t, vin, 0.0, rising=True)
    tin = tin[(tin >= t0) & (tin <= t1)]
    if len(tin) < 100:
        fail(WHO, "too few input periods")
    fin = (len(tin) - 1) / (tin[-1] - tin[0])
    amp = np.empty(len(tin) - 1)
    ph = np.empty(len(tin) - 1)
    for k in range(len(tin) - 1):
        c_out = fundamental(t, vdo, tin[k], tin[k + 1], fin)
        c_in = fundamental(t, vin, tin[k], tin[k + 1], fin)
        amp[k] = abs(c_out)
        ph[k] = np.degrees(np.angle(c_out / c_in)) if abs(c_out) > 0 else 0.0
    return tin[1:], amp, ph


def outside(amp, ph, a_ref, p_ref):
    """Periods outside +-1 dB of a_ref or +-20 deg of p_ref."""
    dev = (ph - p_ref + 180.0) % 360.0 - 180.0
    env_db = 20 * np.log10(np.maximum(amp, 1e-12) / a_ref)
    return (np.abs(env_db) > 1.0) | (np.abs(dev) > 20.0)


def settle_ready(t, vdo, vin, rdy, t_ref, t_end, vhalf):
    """Settle and ready from t_ref: the output's last period outside its final band, ready's rise."""
    tk, amp, ph = phasors(t, vdo, vin, t_ref, t_end)
    fin_win = tk >= t_end - 80e-9
    a_fin = float(np.mean(amp[fin_win]))
    # final phase: circular mean
    p_fin = float(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(ph[fin_win]))))))
    bad = outside(amp, ph, a_fin, p_fin)
    if not np.any(bad):
        fail(WHO, "the output was never outside its final band (no wake-up seen)")
    if bad[fin_win].any():
        # the output is still moving in the final window: it never settled
        settle = t_end - t_ref
    else:
        settle = tk[np.nonzero(bad)[0][-1]] - t_ref
    tr = crossings(t, rdy, vhalf, rising=True)
    tr = tr[tr >= t_ref]
    if len(tr) == 0:
        fail(WHO, "no rising edge of ready after the request and the carrier")
    return settle, tr[0] - t_ref, a_fin, p_fin


def gap(t, vdo, vin, rdy, ton, t_g0, t_g1, t_coff, a_ref, p_ref, vhalf):
    """A gap in the carrier: ready's fall after the tail's stop, and ready high again after the output is back."""
    ts = crossings(t, ton, vhalf, rising=False)
    ts = ts[(ts >= t_g0) & (ts < t_coff)]
    if len(ts) == 0:
        fail(WHO, "the tail did not stop in the carrier's gap")
    t_stop = ts[0]
    rf = crossings(t, rdy, vhalf, rising=False)
    rf = rf[(rf >= t_g0) & (rf < t_coff)]
    if len(rf) == 0:
        # ready held through the gap: high at the tail's stop, its lag at least the span to the loss
        print(f"{WHO}: ready did not fall between the gap and the carrier's loss", file=sys.stderr)
        lag, t_high = t_coff - t_stop, t_stop
    else:
        rr = crossings(t, rdy, vhalf, rising=True)
        rr = rr[(rr > rf[0]) & (rr < t_coff)]
        if len(rr) == 0:
            fail(WHO, "ready did not rise again before the carrier's loss")
        lag, t_high = rf[0] - t_stop, rr[0]
    # back within 1 dB and 20 deg of the swing and phase before the gap
    tk, amp, ph = phasors(t, vdo, vin, t_g1, t_coff)
    bad = outside(amp, ph, a_ref, p_ref)
    t_back = tk[np.nonzero(bad)[0][-1]] if bad.any() else t_g1
    return [("gap_tail_stop_ns", (t_stop - t_g0) * 1e9), ("gap_ready_lag_ns", lag * 1e9),
            ("gap_back_ns", (t_back - t_g1) * 1e9), ("gap_ready_margin_ns", (t_high - t_back) * 1e9)]


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    t_req, t_end = run_log_values(d, "wake_times", WHO, 2)
    t_con, t_coff, t_stop, f_in, vsup = run_log_values(d, "wake_carrier", WHO, 5)
    t_g0, t_g1 = run_log_values(d, "wake_gap", WHO, 2)
    t, (vdo, vin, rdy, ton, ion, vgt, ten, rfo, car) = read_wrdata(os.path.join(d, "wake_wave.txt"), 9, WHO)
    vhalf = vsup / 2
    if not t[-1] >= t_stop * (1 - 1e-6):
        fail(WHO, f"the waveforms end at {t[-1]:.6g} s, before the run's {t_stop:.6g} s")
    ts, pw = window_power(t, rfo, 0.25 / f_in)
    rises = len(crossings(t, rdy, vhalf, rising=True))

    if t_con >= t_stop:
        # no carrier: the load and ready over the whole run
        print(f"pmax_dbm = {dbm(float(np.max(pw))):.4g}")
        print(f"ready_rises = {rises}")
        return

    has_gap = t_g0 < min(t_coff, t_stop)
    if has_gap and not t_con < t_g0 < t_g1:
        fail(WHO, "the carrier's gap is not after its arrival")
    t_ref = max(t_req, t_con)  # counted from the carrier when it comes late
    t_burst = min(t_end, t_coff, t_g0)  # the burst's end: the request's, the carrier's or its gap
    settle, ready, a_fin, p_fin = settle_ready(t, vdo, vin, rdy, t_ref, t_burst, vhalf)
    figs = [("settle_ns", settle * 1e9), ("ready_ns", ready * 1e9), ("ready_margin_ns", (ready - settle) * 1e9),
            ("final_amp_v", a_fin)]
    if has_gap:
        figs += gap(t, vdo, vin, rdy, ton, t_g0, t_g1, min(t_coff, t_stop), a_fin, p_fin, vhalf)

    if t_coff < t_stop:
        # carrier lost mid-burst: the detector's fall, ready's fall after it, the output's end
        if np.interp(t_coff, t, rdy) < vhalf:
            fail(WHO, "ready was not high when the carrier was lost")
        cf = crossings(t, car, vhalf, rising=False)
        cf = cf[cf >= t_coff]
        if len(cf) == 0:
            fail(WHO, "the detector's output did not fall after the carrier was lost")
        rf = crossings(t, rdy, vhalf, rising=False)
        rf = rf[rf >= t_coff]
        if len(rf) == 0:
            fail(WHO, "ready did not fall after the carrier was lost")
        on = np.nonzero((pw > 1e-3 * 10 ** (P_OFF_DBM / 10)) & (ts >= t_coff - P_WIN))[0]
        if len(on) == 0:
            fail(WHO, "no output above the off level around the carrier's loss")
        if on[-1] == len(ts) - 1:
            fail(WHO, "the output is still on at the end of the run")
        figs += [("det_fall_ns", (cf[0] - t_coff) * 1e9), ("ready_lag_ns", (rf[0] - cf[0]) * 1e9),
                 ("off_ns", (ts[on[-1]] - t_coff) * 1e9)]
    else:
        figs += droop_and_order(t, ten, vgt, ton, ion, t_req, vhalf)
    for k, v in figs:
        print(f"{k} = {v:.4g}")


def droop_and_order(t, ten, vgt, ton, ion, t_req, vhalf):
    """vgt's droop as the tail switch closes, and the time the tail runs without injection."""
    tte = crossings(t, ten, vhalf, rising=True)
    tte = tte[tte >= t_req]
    if len(tte) == 0:
        fail(WHO, "no rising edge of tail_en after the request")
    v0 = np.interp(tte[0] - 1e-9, t, vgt)
    w = (t >= tte[0]) & (t <= tte[0] + 100e-9)
    if not w.any():
        fail(WHO, "no points in the 100 ns after tail_en rose")
    droop = (v0 - float(np.min(vgt[w]))) / v0 * 100.0

    bad_on = ((ton > vhalf) & (ion < vhalf)).astype(float)
    tail_wo_inj = float(np.trapezoid(bad_on, t))
    return [("vgt_droop_pct", droop), ("tail_without_inj_ns", tail_wo_inj * 1e9)]


if __name__ == "__main__":
    main()

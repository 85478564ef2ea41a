#!/usr/bin/env python3
"""wakepost: settle, ready, margin, vgt droop and tail without injection, from wake.sp's waveforms."""
import os

import numpy as np

from waves import crossings, fail, read_wrdata, run_log_values, window

WHO = "wakepost"


def fundamental(t, v, t0, t1, f):
    """Complex amplitude of v's component at f over [t0, t1]."""
    tt, vv = window(t, v, t0, t1)
    e = vv * np.exp(-2j * np.pi * f * tt)
    return 2.0 * np.trapezoid(e, tt) / (t1 - t0)


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    t_req, t_end = run_log_values(d, "wake_times", WHO, 2)
    t, (vdo, vin, rdy, ton, ion, vgt, ten) = read_wrdata(os.path.join(d, "wake_wave.txt"), 7, WHO)
    vhalf = 0.5 * float(np.max(rdy)) if np.max(rdy) > 0.5 else None
    if vhalf is None:
        fail(WHO, "ready never rose")
    vsup = 2 * vhalf

    # input periods from the request edge to the burst end
    tin = crossings(t, vin, 0.0, rising=True)
    tin = tin[(tin >= t_req) & (tin <= t_end)]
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
    tk = tin[1:]  # end of each period
    fin_win = tk >= t_end - 80e-9
    a_fin = float(np.mean(amp[fin_win]))
    # final phase: circular mean; deviation wrapped to (-180, 180]
    p_fin = float(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(ph[fin_win]))))))
    dev = (ph - p_fin + 180.0) % 360.0 - 180.0
    env_db = 20 * np.log10(np.maximum(amp, 1e-12) / a_fin)
    bad = (np.abs(env_db) > 1.0) | (np.abs(dev) > 20.0)
    if not np.any(bad):
        fail(WHO, "the output was never outside its final band (no wake-up seen)")
    if bad[fin_win].any():
        # the output is still moving in the final window: it never settled
        settle = t_end - t_req
    else:
        settle = tk[np.nonzero(bad)[0][-1]] - t_req

    tr = crossings(t, rdy, vhalf, rising=True)
    tr = tr[tr >= t_req]
    if len(tr) == 0:
        fail(WHO, "no rising edge of ready after the request")
    ready = tr[0] - t_req

    tte = crossings(t, ten, vhalf, rising=True)
    tte = tte[tte >= t_req]
    if len(tte) == 0:
        fail(WHO, "no rising edge of tail_en after the request")
    v0 = np.interp(tte[0] - 1e-9, t, vgt)
    w = (t >= tte[0]) & (t <= tte[0] + 100e-9)
    if not w.any():
        fail(WHO, "no points in the 100 ns after tail_en rose")
    droop = (v0 - float(np.min(vgt[w]))) / v0 * 100.0

    bad_on = ((ton > vsup / 2) & (ion < vsup / 2)).astype(float)
    tail_wo_inj = float(np.trapezoid(bad_on, t))

    print(f"settle_ns = {settle * 1e9:.4g}")
    print(f"ready_ns = {ready * 1e9:.4g}")
    print(f"ready_margin_ns = {(ready - settle) * 1e9:.4g}")
    print(f"final_amp_v = {a_fin:.4g}")
    print(f"vgt_droop_pct = {droop:.4g}")
    print(f"tail_without_inj_ns = {tail_wo_inj * 1e9:.4g}")


if __name__ == "__main__":
    main()

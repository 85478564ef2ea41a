#!/usr/bin/env python3
"""tailpost: step response of the tail current, averaged over each input period."""
import os

import numpy as np

from waves import crossings, fail, read_wrdata, run_log_values, window

WHO = "tailpost"
SPAN = 50e-9


def period_means(t, src, itail):
    """Mean of the tail current over each whole input period, at each period's end."""
    tc = crossings(t, src, 0.0, rising=True)
    if len(tc) < 20:
        fail(WHO, "the input has too few crossings")
    ends, means = [], []
    for a, b in zip(tc[:-1], tc[1:]):
        tt, vv = window(t, itail, a, b)
        ends.append(b)
        means.append(np.trapezoid(vv, tt) / (b - a))
    return np.array(ends), np.array(means)


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    t_step, t_end = run_log_values(d, "tailstep_times", WHO, 2)
    t, (src, itail) = read_wrdata(os.path.join(d, "tailstep.txt"), 2, WHO, paired=False)
    tk, ik = period_means(t, src, itail)
    before = (tk > t_step - SPAN) & (tk <= t_step)
    after = tk > t_step
    final = tk > t_end - SPAN
    if before.sum() < 10 or final.sum() < 10 or after.sum() < 2 * final.sum():
        fail(WHO, "too few periods before the step or at its end")
    i0, i1 = ik[before].mean(), ik[final].mean()
    if not (i0 > 0 and i1 > 0):
        fail(WHO, f"the tail current through VTG reads {i0 * 1e3:.4g} and {i1 * 1e3:.4g} mA, not positive")
    step = i1 - i0
    if abs(step) < 1e-3 * abs(i0):
        fail(WHO, "the tail current did not move")
    rel = (ik[after] - i1) / step
    overshoot = max(0.0, float(np.max(rel)) * 100.0)
    out = np.nonzero(np.abs(rel) > 0.1)[0]
    settle = (tk[after][out[-1]] - t_step) if len(out) else 0.0
    print(f"tail_before_ma = {i0 * 1e3:.4g}")
    print(f"tail_step_ma = {step * 1e3:.4g}")
    print(f"tail_step_overshoot_pct = {overshoot:.4g}")
    print(f"tail_step_settle_ns = {settle * 1e9:.4g}")


if __name__ == "__main__":
    main()

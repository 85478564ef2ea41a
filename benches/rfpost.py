#!/usr/bin/env python3
"""rfpost: drift_deg of the rf bench (architecture, How each row is measured: rf; design review R4).

Reads rf_cross.txt (time, v(outp)-v(outn), time, v(src)) and the line 'rf_window = N t1' (N whole
input periods ending at t1) that rf.sp wrote in $SIGNOFF_DIR, and fin from the first input period.
The window is moved a quarter period earlier so that no input crossing falls on its edges. Pairs the n-th rising zero crossing of the differential output with
the n-th rising crossing of the input from the window start. If the counts differ it prints 360 x the
difference; else the largest excursion (max - min) of the unwrapped output-to-input phase, which pairing
by index keeps unwrapped. Never a difference of two wrapped phases. Exits non-zero if anything is
missing, so that a run that can't be judged fails.
"""
import os
import sys

from waves import crossings, read_wrdata, run_log_values


def rising(t, v, t0, t1):
    """Times of rising zero crossings in [t0, t1), linearly interpolated."""
    tc = crossings(t, v, 0.0, rising=True)
    return tc[(tc >= t0) & (tc < t1)]


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    nwin, t1 = run_log_values(d, "rf_window", "rfpost")[:2]
    nwin = int(round(nwin))
    a = read_wrdata(os.path.join(d, "rf_cross.txt"), 4, "rfpost")
    if a.shape[0] < 100:
        sys.exit("rfpost: rf_cross.txt has too few points")
    t = a[:, 0]
    tin = rising(t, a[:, 3], 0.0, t[-1])
    if len(tin) < 20:
        sys.exit("rfpost: the input has too few crossings")
    fin = (len(tin) - 1) / (tin[-1] - tin[0])
    per = 1.0 / fin
    t1 = t1 - per / 4
    t0 = t1 - nwin * per
    to = rising(t, a[:, 1], t0, t1)
    ti = rising(t, a[:, 3], t0, t1)
    if len(ti) < 10:
        sys.exit("rfpost: fewer than 10 input crossings in the window")
    if len(to) != len(ti):
        drift = 360.0 * abs(len(to) - len(ti))
    else:
        ph = (to - ti) * fin * 360.0
        drift = float(ph.max() - ph.min())
    print(f"drift_deg = {drift:.4g}")
    print(f"rf_cycles = {len(ti)}")


if __name__ == "__main__":
    main()

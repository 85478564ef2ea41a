"""waves: wrdata and run.log readers, crossings and window integrals for the benches' post scripts."""
import os
import re
import sys

import numpy as np


def fail(who, why):
    sys.exit(f"{who}: {why}")


def read_wrdata(path, nvec, who, paired=True):
    """Time and nvec value columns of a wrdata file (paired or single scale); exits on bad data."""
    if not os.path.isfile(path):
        fail(who, f"{path} is missing")
    ncol = 2 * nvec if paired else nvec + 1
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            w = line.split()
            if not w:
                continue
            if len(w) != ncol:
                fail(who, f"{path} line {n} has {len(w)} columns, not {ncol}")
            try:
                rows.append([float(x) for x in w])
            except ValueError:
                fail(who, f"{path} line {n} holds a number that does not parse")
    if len(rows) < 2:
        fail(who, f"{path} has no usable data")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        fail(who, f"{path} holds a value that is not finite")
    t = a[:, 0]
    if paired:
        if np.any(a[:, 0::2] != t[:, None]):
            fail(who, f"{path}: the time columns differ")
        vals = a[:, 1::2]
    else:
        vals = a[:, 1:]
    if np.any(np.diff(t) < 0):
        fail(who, f"{path}: time runs backwards")
    return t, [vals[:, k] for k in range(nvec)]


def run_log_values(d, name, who, count):
    """The count numbers of the line 'NAME = a b ...' that the deck echoed into run.log in folder d."""
    path = os.path.join(d, "run.log")
    if not os.path.isfile(path):
        fail(who, f"{path} is missing")
    m = re.search(rf"^{name} = (.+?)\s*$", open(path).read(), re.M)
    if not m:
        fail(who, f"no '{name}' line in run.log")
    w = m.group(1).split()
    try:
        v = [float(x) for x in w]
    except ValueError:
        fail(who, f"the '{name}' line in run.log does not parse")
    if len(v) != count or not all(np.isfinite(v)):
        fail(who, f"the '{name}' line in run.log holds {len(v)} numbers, not {count} finite ones")
    return v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), linearly interpolated."""
    s = v > level
    idx = np.nonzero((~s[:-1] & s[1:]) if rising else (s[:-1] & ~s[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def window(t, v, t0, t1):
    """The points of v within [t0, t1], with its values at t0 and t1 interpolated as end points."""
    if not t[0] <= t0 < t1 <= t[-1]:
        fail("waves", f"the window {t0:.6g} to {t1:.6g} s is not within the data, "
                      f"{t[0]:.6g} to {t[-1]:.6g} s")
    i0, i1 = np.searchsorted(t, t0, "right"), np.searchsorted(t, t1, "left")
    tt = np.concatenate(([t0], t[i0:i1], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[i0:i1], [np.interp(t1, t, v)]))
    return tt, vv


def integral(t, v, t0, t1):
    """Trapezoidal integral of v over [t0, t1] on the simulator's own points."""
    tt, vv = window(t, v, t0, t1)
    return float(np.trapezoid(vv, tt))


def mean(t, v, t0, t1):
    """Time average of v over [t0, t1]."""
    return integral(t, v, t0, t1) / (t1 - t0)

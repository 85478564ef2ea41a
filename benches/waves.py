"""waves: reading ngspice's wrdata files and finding crossings, for the benches' post scripts."""
import os
import re
import sys

import numpy as np


def read_wrdata(path, min_cols, who):
    """The columns of a wrdata file (pairs of time and value) as one 2-D array; exits on bad data."""
    raw = open(path).read().split("\n")
    ncol = len(raw[0].split()) if raw else 0
    if ncol < min_cols:
        sys.exit(f"{who}: {path} has no usable data")
    a = np.array(" ".join(raw).split(), dtype=float)
    if a.size % ncol:
        sys.exit(f"{who}: {path} has a short line")
    return a.reshape(-1, ncol)


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), linearly interpolated."""
    s = v > level
    idx = np.nonzero((~s[:-1] & s[1:]) if rising else (s[:-1] & ~s[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def run_log_values(d, name, who):
    """The numbers of the line 'NAME = a b ...' that the deck echoed into run.log in folder d."""
    text = open(os.path.join(d, "run.log")).read()
    m = re.search(rf"^{name} = (.+?)\s*$", text, re.M)
    if not m:
        sys.exit(f"{who}: no '{name}' line in run.log")
    return [float(x) for x in m.group(1).split()]

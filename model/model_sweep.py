#!/usr/bin/env python3
"""model_sweep: lock range of the model at each corner and level, from tb/model_sweep.sv's output."""
import argparse
import math
import os
import re
import sys

LINE = re.compile(r"^point (\S+) (\S+) ([01]) (\S+) (\S+)$")
FREE = re.compile(r"^sweep_f_free = (\S+)$")
BAND = (2.40e9, 2.4835e9)


class Bad(Exception):
    pass


def read(path):
    """f_free and {level: [(fin, locked, out_hz, out_dbm)]} from one corner's sweep output."""
    if not os.path.isfile(path):
        raise Bad(f"{path} is missing")
    f_free, pts = None, {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.strip()
            m = FREE.match(line)
            if m:
                f_free = float(m.group(1))
                continue
            if not line.startswith("point"):
                continue
            m = LINE.match(line)
            if not m:
                raise Bad(f"{path} line {n} does not parse: {line}")
            try:
                lev, fin, lk, fo, po = (float(m.group(1)), float(m.group(2)), int(m.group(3)),
                                        float(m.group(4)), float(m.group(5)))
            except ValueError:
                raise Bad(f"{path} line {n} holds a number that does not parse")
            if not all(math.isfinite(x) for x in (lev, fin, fo, po)):
                raise Bad(f"{path} line {n} is not finite")
            pts.setdefault(lev, []).append((fin, lk, fo, po))
    if f_free is None or not pts:
        raise Bad(f"{path}: no sweep_f_free line or no points")
    return f_free, pts


def lock_range(f_free, pts, step):
    """The unbroken run of locked points around f_free: (low, high) in Hz, or None."""
    pts = sorted(pts)
    fins = [p[0] for p in pts]
    if any(abs(b - a - step) > 1.0 for a, b in zip(fins, fins[1:])):
        raise Bad("the sweep's points are not on a regular grid: a point is missing")
    k = min(range(len(pts)), key=lambda i: abs(fins[i] - f_free))
    if not pts[k][1]:
        return None
    lo = hi = k
    while lo > 0 and pts[lo - 1][1]:
        lo -= 1
    while hi < len(pts) - 1 and pts[hi + 1][1]:
        hi += 1
    return fins[lo], fins[hi]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--step", type=float, default=1e6)
    ap.add_argument("--csv", required=True)
    ap.add_argument("runs", nargs="+", help="CORNER=PATH of each corner's sweep output")
    a = ap.parse_args()
    rows, csv = [], ["corner,in_dbm,f_in_hz,locked,out_hz,out_dbm"]
    try:
        for r in a.runs:
            corner, _, path = r.partition("=")
            if not path:
                raise Bad(f"'{r}' is not CORNER=PATH")
            f_free, pts = read(path)
            for lev in sorted(pts, reverse=True):
                rng = lock_range(f_free, pts[lev], a.step)
                rows.append((corner, lev, f_free, rng))
                csv += [f"{corner},{lev:g},{p[0]:.1f},{p[1]},{p[2]:.1f},{p[3]:.4f}" for p in sorted(pts[lev])]
    except Bad as e:
        sys.exit(f"model_sweep: {e}")
    os.makedirs(os.path.dirname(os.path.abspath(a.csv)), exist_ok=True)
    with open(a.csv, "w") as f:
        f.write("\n".join(csv) + "\n")
    print(f"{'corner':8} {'in_dbm':>6} {'f_free':>7} {'low':>7} {'high':>7} {'below':>6} {'above':>6} "
          f"{'2.40':>6} {'2.4835':>6}")
    print(f"{'':8} {'dBm':>6} {'GHz':>7} {'GHz':>7} {'GHz':>7} {'MHz':>6} {'MHz':>6} {'':>6} {'':>6}")
    for corner, lev, f_free, rng in rows:
        if rng is None:
            print(f"{corner:8} {lev:6.0f} {f_free / 1e9:7.4f} {'none':>7} {'none':>7} {0.0:6.1f} {0.0:6.1f} "
                  f"{'no':>6} {'no':>6}")
            continue
        lo, hi = rng
        band = ["yes" if lo <= e <= hi else "no" for e in BAND]
        print(f"{corner:8} {lev:6.0f} {f_free / 1e9:7.4f} {lo / 1e9:7.4f} {hi / 1e9:7.4f} "
              f"{(f_free - lo) / 1e6:6.1f} {(hi - f_free) / 1e6:6.1f} {band[0]:>6} {band[1]:>6}")
    print(f"model_sweep: {len(csv) - 1} points in {a.csv}")


if __name__ == "__main__":
    main()

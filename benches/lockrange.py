#!/usr/bin/env python3
"""Lock range, f_free and half-ranges of each corner from the run folders of make lockrange."""
import argparse
import glob
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "purl_lock.limits.toml")
RUN = re.compile(r"^(\w+?)_fin_([0-9.eE+-]+)$")
NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class Bad(Exception):
    pass


def lock_row():
    """The lock row's limit (deg) and its band edges (Hz), from the locked limits."""
    with open(LIMITS, "rb") as f:
        rows = [r for r in tomllib.load(f).get("spec", []) if r.get("name") == "lock"]
    if len(rows) != 1 or "max" not in rows[0] or len(rows[0].get("at", {}).get("fin", [])) != 2:
        sys.exit(f"lockrange: no lock row with a max and two fin in {LIMITS}")
    return float(rows[0]["max"]), sorted(float(x) for x in rows[0]["at"]["fin"])


def figure(path, name, count=1):
    """The count numbers of the line 'name = ...' in path; Bad if missing or unparsed."""
    if not os.path.isfile(path):
        raise Bad(f"{path} is missing")
    with open(path, errors="replace") as f:
        lines = [ln for ln in f.read().splitlines() if re.match(rf"^{name}\s*=", ln)]
    if len(lines) != 1:
        raise Bad(f"{path}: {len(lines)} '{name}' lines, not 1")
    m = re.match(rf"^{name}\s*=\s*" + r"\s+".join([NUM] * count) + r"\s*$", lines[0])
    if not m:
        raise Bad(f"{path}: '{lines[0]}' does not parse")
    v = [float(x) for x in m.groups()]
    if not all(math.isfinite(x) for x in v):
        raise Bad(f"{path}: '{lines[0]}' is not finite")
    return v


def read_corner(d, fins):
    """Corner name, f_free (Hz) and [(fin, drift_deg)] sorted by fin, from corner folder d."""
    runs = sorted(glob.glob(os.path.join(d, "rf", "spec", "rf", "*", "")))
    if not runs:
        raise Bad(f"no rf runs under {d}/rf/spec/rf")
    names, pts = set(), []
    for r in runs:
        m = RUN.match(os.path.basename(os.path.dirname(r)))
        if not m:
            raise Bad(f"{r}: not a CORNER_fin_F run folder")
        names.add(m.group(1))
        fin = figure(os.path.join(r, "run.log"), "rf_bench", 4)[0]
        if abs(fin - float(m.group(2))) > 1e3:
            raise Bad(f"{r}: run.log's fin {fin:.6g} is not the folder's")
        drift = figure(os.path.join(r, "post.log"), "drift_deg")[0]
        if drift < 0:
            raise Bad(f"{r}: drift_deg {drift} is negative")
        pts.append((fin, drift))
    if len(names) != 1:
        raise Bad(f"rf runs of several corners: {sorted(names)}")
    corner = names.pop()
    pts.sort()
    got = [p[0] for p in pts]
    for f in fins:
        if sum(abs(g - f) <= 1e3 for g in got) != 1:
            raise Bad(f"{corner}: {sum(abs(g - f) <= 1e3 for g in got)} rf runs at fin {f:.6g}, not 1")
    if len(got) != len(fins):
        raise Bad(f"{corner}: {len(got)} rf runs, not the sweep's {len(fins)}")
    fr = glob.glob(os.path.join(d, "freerun", "spec", "freerun", "*", ""))
    if len(fr) != 1 or os.path.basename(os.path.dirname(fr[0])) != corner:
        raise Bad(f"{corner}: not one freerun run of that corner under {d}/freerun/spec/freerun")
    f_free = figure(os.path.join(fr[0], "run.log"), "fosc_ghz")[0] * 1e9
    return corner, f_free, pts


def measure(f_free, pts, limit, band):
    """Locked interval around f_free (a slip ends it), half-ranges, offset budget."""
    ok = [d <= limit for _, d in pts]
    fs = [f for f, _ in pts]
    below = [i for i, f in enumerate(fs) if f <= f_free]
    above = [i for i, f in enumerate(fs) if f >= f_free]
    lo = hi = None
    if below and above and ok[below[-1]] and ok[above[0]]:
        lo, hi = below[-1], above[0]
        while lo > 0 and ok[lo - 1]:
            lo -= 1
        while hi < len(fs) - 1 and ok[hi + 1]:
            hi += 1
    offset = max(abs(f_free - e) for e in band)
    r = {"f_free": f_free, "offset": offset, "need": 2 * offset}
    if lo is None:
        r.update(lo=None, hi=None, below=0.0, above=0.0, open_lo=False, open_hi=False)
    else:
        r.update(lo=fs[lo], hi=fs[hi], below=f_free - fs[lo], above=fs[hi] - f_free,
                 open_lo=lo == 0, open_hi=hi == len(fs) - 1)
    r["met"] = min(r["below"], r["above"]) >= r["need"]
    runs, start = [], None
    for i, good in enumerate(ok + [False]):
        if good and start is None:
            start = i
        if not good and start is not None:
            runs.append(f"{fs[start] / 1e9:.4g}" if start == i - 1
                        else f"{fs[start] / 1e9:.4g}-{fs[i - 1] / 1e9:.4g}")
            start = None
    r["locked_at"] = ", ".join(runs) if runs else "none"
    return r


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--fin", required=True, help="the sweep's fin, in Hz, with commas")
    ap.add_argument("dirs", nargs="+", help="one folder a corner, holding rf/ and freerun/")
    a = ap.parse_args()
    limit, band = lock_row()
    try:
        fins = [float(x) for x in a.fin.split(",")]
    except ValueError:
        sys.exit(f"lockrange: --fin {a.fin} does not parse")
    for e in band:
        if not any(abs(f - e) <= 1e3 for f in fins):
            sys.exit(f"lockrange: the sweep lacks the band edge {e:.6g}")
    print(f"locked: drift_deg <= {limit:g}; band {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz; "
          f"budget: both half-ranges >= 2 x the larger band-edge offset from f_free")
    print(f"{'corner':<10} {'f_free':>7} {'from':>7} {'to':>7} {'below':>6} {'above':>6} "
          f"{'offset':>6} {'need':>6}  budget  locked at (GHz)")
    print(f"{'':<10} {'GHz':>7} {'GHz':>7} {'GHz':>7} {'MHz':>6} {'MHz':>6} {'MHz':>6} {'MHz':>6}")
    bad = 0
    for d in a.dirs:
        try:
            corner, f_free, pts = read_corner(d, fins)
        except Bad as e:
            print(f"lockrange: {d}: {e}", file=sys.stderr)
            bad += 1
            continue
        r = measure(f_free, pts, limit, band)
        lo = "none" if r["lo"] is None else ("<=" if r["open_lo"] else "") + f"{r['lo'] / 1e9:.4f}"
        hi = "none" if r["hi"] is None else (">=" if r["open_hi"] else "") + f"{r['hi'] / 1e9:.4f}"
        print(f"{corner:<10} {f_free / 1e9:>7.4f} {lo:>7} {hi:>7} {r['below'] / 1e6:>6.1f} "
              f"{r['above'] / 1e6:>6.1f} {r['offset'] / 1e6:>6.1f} {r['need'] / 1e6:>6.1f}  "
              f"{'met' if r['met'] else 'missed':<6}  {r['locked_at']}")
    if bad:
        sys.exit(f"lockrange: {bad} of {len(a.dirs)} corners could not be read")


if __name__ == "__main__":
    main()

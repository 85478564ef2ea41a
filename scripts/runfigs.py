#!/usr/bin/env python3
"""Table of some figures of each run that a saved `signoff sim` output lists."""
import argparse
import re
import sys

RUN = re.compile(r"^(\w+) ([^:]+): (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("file", help="the saved output of signoff sim")
    ap.add_argument("runs", type=int, help="how many runs it must list")
    ap.add_argument("figures", nargs="+")
    a = ap.parse_args()
    rows, bad = [], []
    with open(a.file) as f:
        for line in f:
            m = RUN.match(line.rstrip("\n"))
            if not m or m.group(1) == "row":
                continue
            figs = {}
            for p in m.group(3).split(", "):
                q = PAIR.match(p)
                if q:
                    figs[q.group(1)] = q.group(2)
            if not figs:
                continue
            lack = [n for n in a.figures if n not in figs]
            if lack:
                bad.append(f"{m.group(1)} {m.group(2)}: no {', '.join(lack)}")
            rows.append([f"{m.group(1)} {m.group(2)}"] + [figs.get(n, "-") for n in a.figures])
    if len(rows) != a.runs:
        bad.append(f"{len(rows)} runs listed, not {a.runs}")
    w = [max(len(r[k]) for r in rows + [["run"] + a.figures]) for k in range(len(a.figures) + 1)]
    for r in [["run"] + a.figures] + rows:
        print("  ".join(x.ljust(w[k]) for k, x in enumerate(r)).rstrip())
    if bad:
        sys.exit("runfigs: " + "; ".join(bad))


if __name__ == "__main__":
    main()

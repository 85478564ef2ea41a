#!/usr/bin/env python3
"""Table of results at typical from the saved `signoff sim` outputs in DIR."""
import glob
import os
import re
import sys

ROW = re.compile(r"^row (\S+), (met|missed) on the (\S+): (\S+) ?(\S*) \((at (?:least|most) [^)]*|[^)]*)\) at (.*)$")


def main():
    d = sys.argv[1]
    rows = []
    for f in sorted(glob.glob(os.path.join(d, "*.txt"))):
        bench = os.path.splitext(os.path.basename(f))[0]
        for line in open(f):
            line = line.rstrip("\n")
            if not line.startswith("row "):
                continue
            m = ROW.match(line)
            if not m:
                rows.append((bench, line, "", "", "", "unparsed"))
                continue
            name, status, view, value, unit, limit, where = m.groups()
            if " mismatch" in where or "sample" in where:
                continue
            rows.append((bench, name, f"{value} {unit}".strip(), limit, where, status))
    if not rows:
        sys.exit("typical_table: no rows found in " + d)
    w = max(len(r[1]) for r in rows)
    print(f"{'row'.ljust(w)}  {'value at tt':>18}  {'limit':<16}  {'status':<7} bench, where")
    for bench, name, value, limit, where, status in rows:
        print(f"{name.ljust(w)}  {value:>18}  {limit:<16}  {status:<7} {bench}, {where}")
    if any(r[5] == "unparsed" for r in rows):
        sys.exit("typical_table: a row line it could not read is shown as unparsed")


if __name__ == "__main__":
    main()

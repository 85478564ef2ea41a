#!/usr/bin/env python3
"""Tables of the figures of each run that saved `signoff sim` outputs list (doc/design.md, Records)."""
import argparse
import csv
import math
import re
import sys

RUN = re.compile(r"^(\w+) (\w+)((?: [^\s:]+)*): (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")
MORE = re.compile(r"^(.*) and (\d+) more$")
RANGE = re.compile(r"^(\S+?)\.\.(\S+?)(?:\(sigma \S+\))?$")
SKIP = ("row ", "Not a sign-off.")


class Garbled(Exception):
    pass


def number(text):
    try:
        x = float(text)
    except ValueError:
        return None
    return x if math.isfinite(x) else None


def read_runs(path, benches=None):
    """Each run line of a saved signoff sim output: (bench, corner, conditions, figures, fault).

    figures maps a name to its value as printed, or to None with the reason in missing[name];
    fault is signoff's reason where the run gave no figures. benches: the only benches it may list.
    """
    runs = []
    with open(path) as f:
        for k, raw in enumerate(f, 1):
            line = raw.rstrip("\n")
            if not line.strip() or line.startswith(SKIP):
                continue
            m = RUN.match(line)
            if not m:
                raise Garbled(f"{path} line {k}: not a run: {line!r}")
            bench, corner, rest, body = m.groups()
            if benches is not None and bench not in benches:
                raise Garbled(f"{path} line {k}: not a run of {', '.join(sorted(benches))}: {line!r}")
            cond, other = {}, []
            for word in rest.split():
                q = PAIR.match(word)
                if q:
                    if q.group(1) in cond:
                        raise Garbled(f"{path} line {k}: {q.group(1)} twice in the run's conditions")
                    cond[q.group(1)] = q.group(2)
                else:
                    other.append(word)
            run = {"bench": bench, "corner": corner, "cond": cond, "other": " ".join(other),
                   "label": f"{bench} {corner}{rest}", "figs": {}, "why": {}, "fault": "", "more": 0,
                   "where": f"{path} line {k}"}
            parts = body.split(", ")
            last = MORE.match(parts[-1])
            if last:
                parts[-1] = last.group(1)
            if not PAIR.match(parts[0]):
                run["fault"] = body
                runs.append(run)
                continue
            run["more"] = int(last.group(2)) if last else 0
            for p in parts:
                q = PAIR.match(p)
                if not q:
                    raise Garbled(f"{path} line {k}: not a figure: {p!r}")
                name, value = q.groups()
                if name in run["figs"] or name in run["why"]:
                    raise Garbled(f"{path} line {k}: {name} twice")
                r = RANGE.match(value)
                if value == "none":
                    run["why"][name] = "printed, but not a number"
                elif r and number(r.group(1)) is not None and number(r.group(2)) is not None:
                    run["why"][name] = f"printed more than once, {r.group(1)} to {r.group(2)}"
                elif number(value) is None:
                    raise Garbled(f"{path} line {k}: {name}={value} is not a number")
                else:
                    run["figs"][name] = value
            runs.append(run)
    return runs


def value_or_reason(run, name):
    """The figure as printed, or None and why it is missing."""
    if run is None:
        return None, "no run listed"
    if run["fault"]:
        return None, "no figures: " + run["fault"]
    if name in run["figs"]:
        return run["figs"][name], ""
    if name in run["why"]:
        return None, run["why"][name]
    if run["more"]:
        return None, f"not among the figures shown ({run['more']} more were left out)"
    return None, "not printed by the run"


def print_table(head, rows):
    w = [max(len(r[k]) for r in [head] + rows) for k in range(len(head))]
    for r in [head] + rows:
        print("  ".join(x.ljust(w[k]) for k, x in enumerate(r)).rstrip())


def cell(value, why, notes, what):
    if value is not None:
        return value
    notes.append(f"{what}: {why}")
    return f"[{len(notes)}]"


def table(argv):
    ap = argparse.ArgumentParser(description="a row a run")
    ap.add_argument("file", help="the saved output of signoff sim")
    ap.add_argument("runs", type=int, help="how many runs it must list")
    ap.add_argument("figures", nargs="+")
    a = ap.parse_args(argv)
    try:
        runs = read_runs(a.file)
    except (Garbled, OSError) as e:
        sys.exit(f"runfigs: {e}")
    rows, notes, bad = [], [], []
    for run in runs:
        row = [run["label"]]
        for n in a.figures:
            v, why = value_or_reason(run, n)
            if v is None:
                bad.append(f"{run['label']}: no {n}")
            row.append(cell(v, why, notes, f"{run['label']}, {n}"))
        rows.append(row)
    if len(rows) != a.runs:
        bad.append(f"{len(rows)} runs listed, not {a.runs}")
    print_table(["run"] + a.figures, rows)
    for k, n in enumerate(notes, 1):
        print(f"[{k}] {n}")
    if bad:
        sys.exit("runfigs: " + "; ".join(bad))


def column(text):
    """BENCH.FIGURE[@NAME=VALUE,...]: (bench, figure, {name: number}, heading)."""
    m = re.match(r"^(\w+)\.(\w+)(?:@(.+))?$", text)
    if not m:
        raise argparse.ArgumentTypeError(f"{text!r} is not BENCH.FIGURE[@NAME=VALUE,...]")
    cond, shown = {}, []
    for p in (m.group(3) or "").split(",") if m.group(3) else []:
        q = PAIR.match(p)
        if not q or number(q.group(2)) is None:
            raise argparse.ArgumentTypeError(f"{text!r}: {p!r} is not NAME=NUMBER")
        cond[q.group(1)] = number(q.group(2))
        shown.append(q.group(2))
    return m.group(1), m.group(2), cond, m.group(2) + ("@" + ",".join(shown) if shown else "")


def same(cond, want):
    if cond.keys() != want.keys():
        return False
    for k, x in want.items():
        y = number(cond[k])
        if y is None or abs(y - x) > 1e-9 * max(abs(x), abs(y)):
            return False
    return True


def grid(argv):
    ap = argparse.ArgumentParser(prog="runfigs.py grid", description="a row a corner")
    ap.add_argument("--corners", required=True, help="the corners, with commas between them")
    ap.add_argument("--col", type=column, action="append", required=True, metavar="BENCH.FIGURE[@NAME=VALUE,...]")
    ap.add_argument("--csv", help="write the table here too")
    ap.add_argument("files", nargs="+", help="saved outputs of signoff sim")
    a = ap.parse_args(argv)
    corners = a.corners.split(",")
    try:
        runs = [r for path in a.files for r in read_runs(path, {c[0] for c in a.col})]
    except (Garbled, OSError) as e:
        sys.exit(f"runfigs: {e}")
    head = ["corner"] + [c[3] for c in a.col]
    rows, csv_rows, notes = [], [], []
    for corner in corners:
        row, crow = [corner], [corner]
        for bench, fig, cond, heading in a.col:
            found = [r for r in runs if r["bench"] == bench and r["corner"] == corner and not r["other"]
                     and same(r["cond"], cond)]
            if len(found) > 1:
                sys.exit(f"runfigs: {bench} at {corner} {heading} is listed {len(found)} times: "
                         + "; ".join(r["where"] for r in found))
            v, why = value_or_reason(found[0] if found else None, fig)
            row.append(cell(v, why, notes, f"{corner}, {bench}.{heading}"))
            crow.append(v if v is not None else "missing: " + why)
        rows.append(row)
        csv_rows.append(crow)
    print_table(head, rows)
    for k, n in enumerate(notes, 1):
        print(f"[{k}] {n}")
    if a.csv:
        with open(a.csv, "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(["corner"] + [f"{c[0]}.{c[3]}" for c in a.col])
            w.writerows(csv_rows)
    if notes:
        sys.exit(f"runfigs: {len(notes)} figures missing")


def main():
    if sys.argv[1:2] == ["grid"]:
        grid(sys.argv[2:])
    else:
        table(sys.argv[1:])


if __name__ == "__main__":
    main()

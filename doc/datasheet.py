#!/usr/bin/env python3
"""Tables of doc/datasheet.md from a signoff run's spec/values.csv, the configuration and its limits."""
import argparse
import csv
import math
import os
import re
import sys
import tomllib

BEGIN = "<!-- datasheet.py: generated part begins -->"
END = "<!-- datasheet.py: generated part ends -->"
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(\w+)((?: \w+=\S+)*)(?: sample (\d+))?$")


class Bad(Exception):
    pass


# ---- configuration ----

def load_config(root, path):
    """The configuration with its included files: corners, benches, cells, rows (limits first)."""
    seen, order = set(), []

    def visit(p):
        full = os.path.join(root, p)
        if full in seen:
            return
        seen.add(full)
        if not os.path.isfile(full):
            raise Bad(f"{p}: no such file")
        with open(full, "rb") as f:
            try:
                t = tomllib.load(f)
            except tomllib.TOMLDecodeError as e:
                raise Bad(f"{p}: {e}")
        inc = t.get("include", [])
        for q in [inc] if isinstance(inc, str) else inc:
            visit(q)
        order.append((p, t))

    visit(path)
    cfg = {"corner": [], "bench": [], "cell": [], "spec": []}
    for p, t in order:
        for k in cfg:
            for item in t.get(k, []):
                cfg[k].append(dict(item, _file=p))
    cfg["name"] = os.path.splitext(os.path.basename(path))[0]
    if not cfg["corner"]:
        raise Bad(f"{path}: no [[corner]]")
    if not cfg["spec"]:
        raise Bad(f"{path}: no [[spec]] row")
    return cfg


# ---- which netlist a bench simulates ----

def deck_text(root, path, depth=0):
    """Lines of a deck with the project's own .include files read in place."""
    if depth > 8:
        raise Bad(f"{path}: includes nested too deep")
    full = path if os.path.isabs(path) else os.path.join(root, path)
    if not os.path.isfile(full):
        raise Bad(f"{path}: no such file")
    out = []
    for line in open(full, errors="replace").read().splitlines():
        m = re.match(r"^\s*\.inc(?:lude)?\s+\"?([^\s\"]+)", line, re.I)
        if m and m.group(1).startswith("$ROOT/"):
            out += deck_text(root, m.group(1)[len("$ROOT/"):], depth + 1)
        elif m and not os.path.isabs(m.group(1)) and "$" not in m.group(1):
            out += deck_text(root, os.path.join(os.path.dirname(path), m.group(1)), depth + 1)
        else:
            out.append(line)
    return out


def netlist_graph(lines):
    """Subcircuit definitions {name: set of instantiated names} and the top level's instances."""
    subs, top, cur = {}, set(), None
    for line in lines:
        s = line.strip()
        if not s or s[0] in "*$;":
            continue
        w = s.split()
        if w[0].lower() == ".subckt" and len(w) > 1:
            cur = w[1]
            subs.setdefault(cur, set())
        elif w[0].lower() == ".ends":
            cur = None
        elif w[0][0] in "xX":
            names = [x for x in w[1:] if "=" not in x]
            if names:
                (subs[cur] if cur else top).add(names[-1])
    return subs, top


def cell_view(cell):
    """extracted or schematic: what a signoff run simulates for a [[cell]]."""
    if cell.get("extracted") or (cell.get("layout") and cell.get("parasitics")):
        return "extracted"
    return "schematic"


def short(name):
    return name[3:] if name.startswith("pa_") else name


# the sequencer's command benches: what each simulates
LOGIC_MARKS = {
    "seq": "model, driven by the RTL and its netlist (Icarus)",
    "flow": "extracted (routed sequencer, stock flow)",
}


def bench_sources(root, cfg):
    """{bench: mark}: model, schematic, extracted, or extracted (CELLS) where only some cells are."""
    cells = {c["name"]: c for c in cfg["cell"]}
    marks = {}
    for b in cfg["bench"]:
        name = b["name"]
        if name == "model":
            marks[name] = "model"
            continue
        if name in LOGIC_MARKS and "deck" not in b:
            marks[name] = LOGIC_MARKS[name]
            continue
        if "deck" not in b:
            c = b.get("cell")
            if c in cells:
                marks[name] = cell_view(cells[c])
                continue
            raise Bad(f"bench {name}: a command bench whose source can't be told "
                      f"(not the model bench, and its cell {c!r} is no [[cell]])")
        lines = deck_text(root, b["deck"])
        subs, top = netlist_graph(lines)
        for c in cells.values():
            if "schematic" in c:
                s2, _ = netlist_graph(deck_text(root, c["schematic"]))
                for k, v in s2.items():
                    subs.setdefault(k, set()).update(v)
        reached, todo = set(), list(top)
        while todo:
            n = todo.pop()
            if n in reached:
                continue
            reached.add(n)
            todo += sorted(subs.get(n, ()))
        used = sorted(n for n in reached if n in cells)
        if not used:
            raise Bad(f"bench {name}: its deck {b['deck']} simulates no cell of the configuration")
        ext = [n for n in used if cell_view(cells[n]) == "extracted"]
        if not ext:
            marks[name] = "schematic"
        elif len(ext) == len(used):
            marks[name] = "extracted"
        else:
            marks[name] = "extracted (" + ", ".join(short(n) for n in ext) + ")"
    return marks


# ---- values ----

def num(s, what):
    try:
        v = float(s)
    except ValueError:
        raise Bad(f"{what}: '{s}' is not a number")
    if not math.isfinite(v):
        raise Bad(f"{what}: '{s}' is not finite")
    return v


def read_values(path):
    """{row: [(corner, at, sample, value, unit)]} from values.csv; Bad on anything unread."""
    if not os.path.isfile(path):
        raise Bad(f"{path}: no such file")
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows or rows[0] != HEADER:
        raise Bad(f"{path}: header {rows[0] if rows else None}, not {HEADER}")
    out, seen = {}, set()
    for k, r in enumerate(rows[1:], start=2):
        if not r:
            continue
        if len(r) != len(HEADER):
            raise Bad(f"{path}:{k}: {len(r)} columns, not {len(HEADER)}")
        row, where, value, unit, _ = r
        m = WHERE.match(where.strip())
        if not m:
            raise Bad(f"{path}:{k}: where '{where}' does not parse")
        at = tuple((a.split("=")[0], num(a.split("=")[1], f"{path}:{k}"))
                   for a in m.group(2).split())
        sample = int(m.group(3)) if m.group(3) else None
        key = (row, m.group(1), at, sample)
        if key in seen:
            raise Bad(f"{path}:{k}: {row} at '{where}' twice")
        seen.add(key)
        out.setdefault(row, []).append((m.group(1), at, sample, num(value, f"{path}:{k}"), unit))
    return out


def pending_reasons(path, name):
    """{row: reason} from NAME:spec:ROW lines of the pending list."""
    reasons = {}
    if path and os.path.isfile(path):
        for line in open(path):
            m = re.match(rf"^{re.escape(name)}:spec:(\S+)\s+(.*)$", line.rstrip("\n"))
            if m:
                reasons[m.group(1)] = m.group(2)
    return reasons


# ---- formatting ----

def fmt(v, unit=""):
    """Four significant digits; GHz to 0.1 MHz."""
    if v is None:
        return "-"
    if unit == "GHz":
        return f"{v:.4f}"
    if v == 0:
        return "0"
    a = abs(v)
    if a >= 1000:
        return f"{v:.0f}"
    digits = max(0, 3 - int(math.floor(math.log10(a))))
    return f"{v:.{min(digits, 6)}f}"


def fmt_at(at):
    out = []
    for k, v in at:
        if k == "fin":
            out.append(f"{v / 1e9:g} GHz")
        elif k == "temp":
            out.append(f"{v:g} C")
        else:
            out.append(f"{k} {v:g}")
    return ", ".join(out) if out else "-"


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    if hi is not None:
        return f"<= {hi:g}"
    return "-"


def holds(spec, v):
    lo, hi = spec.get("min"), spec.get("max")
    return (lo is None or v >= lo) and (hi is None or v <= hi)


def cell(s):
    return str(s).replace("|", "\\|")


# ---- tables ----

def row_lines(spec, vals, corners, source, reason):
    """Table lines of one row: one for each at-point, or one 'not run' line."""
    name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
    unit = spec.get("unit", "")
    lim = limit_text(spec)
    want = spec.get("corners") or corners
    if not vals:
        return [[name, "-", "-", "not run", "-", lim, unit, source, f"not run: {reason}"]]
    units = {u for _, _, _, _, u in vals}
    if unit and units != {unit}:
        raise Bad(f"row {spec['name']}: values in {sorted(units)}, the row in {unit}")
    lines = []
    for at in sorted({a for _, a, _, _, _ in vals}):
        pts = {c: v for c, a, s, v, _ in vals if a == at and s is None}
        lacking = [c for c in want if c not in pts]
        extra = [c for c in pts if c not in want]
        if extra:
            raise Bad(f"row {spec['name']}: values at corners it does not name: {extra}")
        vs = [pts[c] for c in want if c in pts]
        lo = min(vs) if vs else None
        hi = max(vs) if vs else None
        typ = pts.get("tt")
        bad = [c for c in want if c in pts and not holds(spec, pts[c])]
        if bad:
            status = "**missed** at " + ", ".join(f"{c} ({fmt(pts[c], unit)})" for c in bad)
            if spec.get("stretch"):
                status = "missed (stretch)"
        else:
            status = "met"
        if lacking:
            status += "; not run at " + ", ".join(lacking)
        if want == ["tt"]:
            lo_s = hi_s = "(tt only)"
        else:
            lo_s, hi_s = fmt(lo, unit), fmt(hi, unit)
        lines.append([name, fmt_at(at), lo_s, fmt(typ, unit), hi_s, lim, unit, source, status])
    return lines


def mismatch_lines(spec, vals, source, reason):
    name = spec["name"]
    unit = spec.get("unit", "")
    lim = limit_text(spec)
    n = int(spec["samples"])
    if not vals:
        return [[name, "-", "-", "-", "-", "0", lim, unit, source, f"not run: {reason}"]]
    lines = []
    for at in sorted({a for _, a, _, _, _ in vals}):
        for corner in sorted({c for c, a, _, _, _ in vals if a == at}):
            vs = [v for c, a, s, v, _ in vals if a == at and c == corner and s is not None]
            nominal = [v for c, a, s, v, _ in vals if a == at and c == corner and s is None]
            if nominal and not vs:
                raise Bad(f"row {name}: a mismatch row with no sample values at {corner}")
            bad = sum(not holds(spec, v) for v in vs)
            status = "met" if not bad else f"**missed** by {bad} of {len(vs)} samples"
            if len(vs) != n:
                status += f"; {len(vs)} samples, not {n}"
            where = corner if fmt_at(at) == "-" else f"{fmt_at(at)}, {corner}"
            lines.append([name, where, fmt(min(vs), unit), fmt(sum(vs) / len(vs), unit), fmt(max(vs), unit),
                          str(len(vs)), lim, unit, source, status])
    return lines


def table(head, lines):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(cell(x) for x in r) + " |" for r in lines]
    return out


def generate(root, config, values, run, pending):
    cfg = load_config(root, config)
    marks = bench_sources(root, cfg)
    vals = read_values(values)
    reasons = pending_reasons(pending, cfg["name"])
    corners = [c["name"] for c in cfg["corner"]]
    names = [s["name"] for s in cfg["spec"]]
    unknown = sorted(set(vals) - set(names))
    if unknown:
        raise Bad(f"{values}: rows the configuration does not have: {unknown}")
    limits_file = cfg["spec"][0]["_file"]
    groups = {"spec": [], "project": [], "mismatch": []}
    for s in cfg["spec"]:
        if "figure" not in s or "." not in s["figure"]:
            raise Bad(f"row {s['name']}: no BENCH.NAME figure")
        bench = s["figure"].split(".")[0]
        source = marks.get(bench, "-")
        v = vals.get(s["name"], [])
        if bench not in marks:
            reason = f"its bench '{bench}' is not in the configuration"
        else:
            reason = "no value in the run's values.csv"
        if s["name"] in reasons:
            reason = reasons[s["name"]]
        if s.get("samples"):
            groups["mismatch"] += mismatch_lines(s, v, source, reason)
        else:
            g = "spec" if s["_file"] == limits_file else "project"
            groups[g] += row_lines(s, v, corners, source, reason)
    corner_lines = []
    for c in cfg["corner"]:
        rc = [c[k] for k in ("res", "cap", "hbt") if k in c]
        rc = "default" if not rc else rc[0] if len(set(rc)) == 1 else ", ".join(rc)
        corner_lines.append([c["name"], c.get("process", "-"), f"{c.get('vdd', '-')} V",
                             f"{c.get('temp', '-')} C", rc])
    used = sorted(set(marks.values()))
    head = ["row", "at", "min", "typ (tt)", "max", "limit", "unit", "source", "status"]
    out = [BEGIN,
           f"Generated by doc/datasheet.py (`make datasheet`) from {run}: its spec/values.csv, "
           f"with {config} and {limits_file}. Do not edit by hand between these markers.",
           "",
           "Corners:",
           ""]
    out += table(["corner", "MOS", "vdd", "temp", "res, cap, hbt"], corner_lines)
    out += ["", "Rows of the specification (min and max over the corners each row names):", ""]
    out += table(head, groups["spec"])
    out += ["", "Mismatch rows (fixed-seed samples at each corner the row names):", ""]
    out += table(["row", "at, corner", "min", "mean", "max", "samples", "limit", "unit", "source", "status"],
                 groups["mismatch"])
    out += ["", "Project rows:", ""]
    out += table(head, groups["project"])
    out += ["", "Sources of this run's benches: " +
            "; ".join(f"{b} {m}" for b, m in sorted(marks.items())) +
            f" (marks used: {', '.join(used)}).", END]
    return out


def splice(doc, block):
    """doc's text with the lines between the markers replaced by block."""
    if not os.path.isfile(doc):
        raise Bad(f"{doc}: no such file")
    lines = open(doc).read().splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise Bad(f"{doc}: not one pair of marker lines")
    i, j = lines.index(BEGIN), lines.index(END)
    if j < i:
        raise Bad(f"{doc}: end marker before begin marker")
    return "\n".join(lines[:i] + block + lines[j + 1:]) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--values", required=True, help="a signoff run's spec/values.csv")
    ap.add_argument("--run", required=True, help="the run's name, as the datasheet cites it")
    ap.add_argument("--config", default="signoff/purl_lock.toml")
    ap.add_argument("--pending", default="signoff/pending", help="reasons of rows not run")
    ap.add_argument("--root", default=".", help="the project's root")
    ap.add_argument("doc", help="the datasheet, with its two marker lines")
    a = ap.parse_args()
    try:
        block = generate(a.root, a.config, a.values, a.run, os.path.join(a.root, a.pending))
        text = splice(a.doc, block)
    except Bad as e:
        sys.exit(f"datasheet: {e}")
    with open(a.doc, "w") as f:
        f.write(text)
    print(f"datasheet: {a.doc} written from {a.values} ({a.run})")


if __name__ == "__main__":
    main()

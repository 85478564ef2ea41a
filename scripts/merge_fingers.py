#!/usr/bin/env python3
"""merge_fingers: one instance for each multi-finger device of an extracted netlist, named as in the schematic."""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\s+(.*)$")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def num(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SI[m.group(2)]


def params(text):
    p = {}
    for w in text.split():
        k, _, v = w.partition("=")
        if not v:
            raise ValueError(w)
        p[k] = v
    return p


def schematic_names(lines):
    """Instance name of each schematic device, by model, gate, bulk and its two other nets."""
    names = {}
    for line in lines:
        m = MOS.match(line)
        if m:
            name, d, g, s, b, model, _ = m.groups()
            key = (model, g, b, frozenset((d, s)))
            if key in names:
                raise ValueError(f"schematic devices {names[key]} and {name} share their nets")
            names[key] = name
    if not names:
        raise ValueError("no device in the schematic")
    return names


def merge(lines, names=None):
    """Lines of a flat extracted subcircuit in, merged lines out."""
    out, groups = [], OrderedDict()
    for line in lines:
        m = MOS.match(line)
        if not m:
            if re.match(r"^[XM]\S*\s.*\ssg13_", line):
                raise ValueError(f"device line not understood: {line}")
            out.append(("line", line))
            continue
        name, d, g, s, b, model, rest = m.groups()
        p = params(rest)
        w, l = num(p["w"]), num(p["l"])
        ng = int(p.get("ng", "1"))
        key = (model, p["l"], round(w / ng * 1e9), g, b, frozenset((d, s)))
        if key not in groups:
            groups[key] = {"d": d, "s": s, "w": 0.0, "ng": 0, "a": {}, "p": {}}
            out.append(("dev", key))
        grp = groups[key]
        grp["w"] += w
        grp["ng"] += ng
        for net, a, pr in ((d, "ad", "pd"), (s, "as", "ps")):
            grp["a"][net] = grp["a"].get(net, 0.0) + num(p.get(a, "0"))
            grp["p"][net] = grp["p"].get(net, 0.0) + num(p.get(pr, "0"))
    text, k, used = [], 0, set()
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        model, l, _, g, b, nets = item
        grp = groups[item]
        d, s = grp["d"], grp["s"]
        name = f"XF{k}"
        if names is not None:
            name = names.get((model, g, b, nets))
            if name is None or name in used:
                raise ValueError(f"no schematic device, or two extracted ones, for {model} {d} {g} {s} {b}")
            used.add(name)
        text.append(f"{name} {d} {g} {s} {b} {model} w={grp['w'] * 1e6:.6g}u l={l} ng={grp['ng']} "
                    f"ad={grp['a'].get(d, 0) * 1e12:.6g}p as={grp['a'].get(s, 0) * 1e12:.6g}p "
                    f"pd={grp['p'].get(d, 0) * 1e6:.6g}u ps={grp['p'].get(s, 0) * 1e6:.6g}u pre_layout=0")
        k += 1
    return text


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: merge_fingers.py EXTRACTED SCHEMATIC OUT")
    try:
        lines = [ln.rstrip("\n") for ln in open(sys.argv[1])]
        names = schematic_names([ln.rstrip("\n") for ln in open(sys.argv[2])])
        text = merge(lines, names)
    except (OSError, ValueError, KeyError) as e:
        sys.exit(f"merge_fingers: {e}")
    if sum(1 for t in text if MOS.match(t)) != len(names):
        sys.exit("merge_fingers: the merged netlist does not hold every schematic device")
    with open(sys.argv[3], "w") as f:
        f.write("\n".join(text) + "\n")


if __name__ == "__main__":
    main()

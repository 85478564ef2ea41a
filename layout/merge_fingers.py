#!/usr/bin/env python3
"""merge_fingers: each device of an extracted netlist written as the schematic draws it, one cell's w, ng and areas with m cells."""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\s+(.*)$")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
W_TOL = 0.01


def num(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SI[m.group(2)]


def count(text, what):
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise ValueError(f"{what}={text} is not a whole number of at least 1")
    return int(text)


def params(text):
    p = {}
    for w in text.split():
        k, _, v = w.partition("=")
        if not v:
            raise ValueError(w)
        p[k] = v
    return p


def schematic_devices(lines):
    """Each schematic device by model, gate, bulk and its two other nets: name, nets, w, l, ng, m."""
    devs = {}
    for line in lines:
        m = MOS.match(line)
        if m:
            name, d, g, s, b, model, rest = m.groups()
            p = params(rest)
            key = (model, g, b, frozenset((d, s)))
            if key in devs:
                raise ValueError(f"schematic devices {devs[key]['name']} and {name} share their nets")
            devs[key] = {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model,
                         "w": num(p["w"]), "l": p["l"], "ng": count(p.get("ng", "1"), f"{name} ng"),
                         "m": count(p.get("m", "1"), f"{name} m")}
    if not devs:
        raise ValueError("no device in the schematic")
    return devs


def merge(lines, devs):
    """Lines of a flat extracted subcircuit in, lines with one instance a schematic device out."""
    out, groups = [], OrderedDict()
    for line in lines:
        m = MOS.match(line)
        if not m:
            if re.match(r"^[XM]\S*\s.*\ssg13_", line):
                raise ValueError(f"device line not understood: {line}")
            out.append(("line", line))
            continue
        _, d, g, s, b, model, rest = m.groups()
        key = (model, g, b, frozenset((d, s)))
        sch = devs.get(key)
        if sch is None:
            raise ValueError(f"no schematic device for the extracted {model} {d} {g} {s} {b}")
        p = params(rest)
        if abs(num(p["l"]) - num(sch["l"])) > 1e-6 * num(sch["l"]):
            raise ValueError(f"{sch['name']}: a finger of l={p['l']} where the schematic has l={sch['l']}")
        if key not in groups:
            groups[key] = {"w": 0.0, "ng": 0, "a": {}, "p": {}}
            out.append(("dev", key))
        grp = groups[key]
        grp["w"] += num(p["w"])
        grp["ng"] += count(p.get("ng", "1"), "ng")
        for net, a, pr in ((d, "ad", "pd"), (s, "as", "ps")):
            grp["a"][net] = grp["a"].get(net, 0.0) + num(p.get(a, "0"))
            grp["p"][net] = grp["p"].get(net, 0.0) + num(p.get(pr, "0"))
    missing = [sch["name"] for key, sch in devs.items() if key not in groups]
    if missing:
        raise ValueError(f"no extracted device for {', '.join(missing)}")
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        sch, grp = devs[item], groups[item]
        name, d, s, mult = sch["name"], sch["d"], sch["s"], sch["m"]
        if grp["ng"] != sch["ng"] * mult:
            raise ValueError(f"{name}: {grp['ng']} fingers extracted where the schematic has "
                             f"ng={sch['ng']} x m={mult}")
        if abs(grp["w"] - sch["w"] * mult) > W_TOL * sch["w"] * mult:
            raise ValueError(f"{name}: {grp['w'] * 1e6:.6g} um extracted where the schematic has "
                             f"w={sch['w'] * 1e6:.6g}u x m={mult}")
        # one cell's areas; a device with drain and source on one net shares them
        share = 2 if d == s else 1
        ad, pd = grp["a"][d] / mult / share, grp["p"][d] / mult / share
        as_, ps = grp["a"][s] / mult / share, grp["p"][s] / mult / share
        text.append(f"{name} {d} {sch['g']} {s} {sch['b']} {sch['model']} w={grp['w'] / mult * 1e6:.6g}u "
                    f"l={sch['l']} ng={sch['ng']}" + (f" m={mult}" if mult > 1 else "")
                    + f" ad={ad * 1e12:.6g}p as={as_ * 1e12:.6g}p pd={pd * 1e6:.6g}u ps={ps * 1e6:.6g}u"
                    + " pre_layout=0")
    return text


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: merge_fingers.py EXTRACTED SCHEMATIC OUT")
    try:
        lines = [ln.rstrip("\n") for ln in open(sys.argv[1])]
        devs = schematic_devices([ln.rstrip("\n") for ln in open(sys.argv[2])])
        text = merge(lines, devs)
    except (OSError, ValueError, KeyError) as e:
        sys.exit(f"merge_fingers: {e}")
    with open(sys.argv[3], "w") as f:
        f.write("\n".join(text) + "\n")


if __name__ == "__main__":
    main()

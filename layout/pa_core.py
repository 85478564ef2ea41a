import os
import sys

import pya

# ---- sizes (cells/pa_core.spice) ----
L_HV = 0.45               # sg13_hv_nmos
L_HVP = 0.40              # sg13_hv_pmos
FW_M12 = 10.0             # M1, M2: finger width, um
NF_M12 = 26               # fingers each
FW_M34 = 10.0             # M3, M4
NF_M34 = 10
FW_S34 = 10.0             # S3, S4
NF_S34 = 20
M5_PCELL = "nmos"         # sg13_lv_nmos
FW_M5 = 3.0               # tail
L_M5 = 0.30
NF_M5 = 240
FW_S5 = 15.0              # tail switch
NF_S5 = 240
CN_W = 4.7                # cap_cmim
CN_L = 4.7
RT_W = 1.0                # rppd
RT_L = 10.0
# drivers: name, pcell, w, l, ng, source, drain, gate
DRV_N = [("NI1", "nmosHV", 4, L_HV, 1, "vss", "ib", "inj_en"),
         ("NI2", "nmosHV", 10, L_HV, 2, "vss", "inj_on", "ib"),
         ("NA3", "nmosHV", 10, L_HV, 2, "vss", "nb", "carrier"),
         ("NA2", "nmosHV", 10, L_HV, 2, "nb", "na", "inj_en"),
         ("NA1", "nmosHV", 10, L_HV, 2, "na", "tn", "tail_en"),
         ("NT", "nmosHV", 50, L_HV, 10, "vss", "tail_on", "tn")]
DRV_P = [("PI1", "pmosHV", 8, L_HVP, 2, "vdd", "ib", "inj_en"),
         ("PI2", "pmosHV", 30, L_HVP, 6, "vdd", "inj_on", "ib"),
         ("PA3", "pmosHV", 10, L_HVP, 2, "vdd", "tn", "carrier"),
         ("PA2", "pmosHV", 10, L_HVP, 2, "vdd", "tn", "inj_en"),
         ("PA1", "pmosHV", 10, L_HVP, 2, "vdd", "tn", "tail_en"),
         ("PT", "pmosHV", 140, L_HVP, 28, "vdd", "tail_on", "tn")]

# ---- largest DC currents, mA ----
I_TAIL = 30.0             # tail at its top setting
I_INJ = 7.0               # injection pair
# ---- limits, process specification 2.15 (11 years at 105 C) ----
J_MAX = {"M1": 1.0, "M2": 2.0, "M3": 2.0, "M4": 2.0, "M5": 2.0, "TM1": 15.0}    # mA/um
I_VIA = {"Cont": 0.3, "V1": 0.4, "V2": 0.4, "V3": 0.4, "V4": 0.4, "TV1": 1.4}    # mA a cut
# sheet resistance, mohm: how stacked metals share a current
R_SH = {"M1": 110, "M2": 88, "M3": 88, "M4": 88, "M5": 88, "TM1": 18}

# ---- floorplan ----
TAIL_PER_ROW = 40         # tail units (2 fingers) a row
GAP = 0.8                 # between units
LW = 0.6                  # M2 line width
LS = 0.5                  # M2 line space
ROW_GAP = 1.0             # row to substrate tie
TIE = 1.0                 # ptap1 / ntap1 width
# M3 trunks of the tail and drivers: |x| of each slot, its width
SLOT = {"c": (0.0, 1.0), "a": (2.5, 1.5), "b": (5.0, 1.0), "v": (8.0, 2.0),
        "o": (11.5, 3.0), "t": (15.0, 2.0)}
# TopMetal1 trunks: |x|, width
X_IN, W_IN = 4.5, 1.64
X_OUT, W_OUT = 11.0, 2.6
X_VT, W_VT = 16.0, 2.6
X_VSST, W_VSST = 34.0, 2.6
PAD_X = 2.6               # a TopMetal1 tap pad reaches this far past its trunk
# vss from the pair block's rows, Metal3
X_VSS, W_VSS = 30.0, 2.5
# pair rows: drain straps (Metal1, Metal2), bus heights
W1D = 0.30
W2N = 0.36                # a drain strap's narrow end, over its own diffusion
STEP_USE = 0.85           # the narrow end carries up to this share of its limit
W2D = {"A": 0.90, "B": 0.60, "C": 0.50}
HB = {"A": 2.5, "B": 1.5, "C": 1.5}
VT_IN = (3.5, 6.5)        # row A's vt bus across the fingers, from their bottom
OVL = 1.5                 # a source's Metal2 reaches this far into the fingers
BUS_GAP = 0.5
GAP_OUT = 2.0             # row B's outp and outn buses
M2_SPACE = 0.25           # wide Metal2 to Metal5

OUT = globals().get("out", "build/pa_core.gds")
GRID = 0.005

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("pa_core")

LAY = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "V1": (19, 0),
       "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0),
       "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "pSD": (14, 0),
       "NWell": (31, 0), "TGO": (44, 0)}
PIN = {"M1": (8, 2), "M2": (10, 2), "M3": (30, 2), "M5": (67, 2), "TM1": (126, 2)}
TXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M5": (67, 25), "TM1": (126, 25)}
VIA = {"V1": (0.19, 0.29), "V2": (0.19, 0.29), "V3": (0.19, 0.29), "V4": (0.19, 0.29),
       "TV1": (0.42, 0.42), "Cont": (0.16, 0.20)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUT = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1"}
M3_5 = ["M3", "M4", "M5"]
M2_5 = ["M2", "M3", "M4", "M5"]


def li(name, table=LAY):
    return ly.layer(*table[name])


def snap(v):
    return round(v / GRID) * GRID


def dbox(x1, y1, x2, y2):
    return pya.Box(round(snap(x1) / ly.dbu), round(snap(y1) / ly.dbu),
                   round(snap(x2) / ly.dbu), round(snap(y2) / ly.dbu))


def rect(layer, x1, y1, x2, y2):
    top.shapes(li(layer)).insert(dbox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(layer, x1, y1, x2, y2):
    size, space = VIA[layer]
    nx = int((x2 - x1 + space) / (size + space) + 1e-6)
    ny = int((y2 - y1 + space) / (size + space) + 1e-6)
    assert nx > 0 and ny > 0, (layer, x1, y1, x2, y2)
    x0 = snap((x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2)
    y0 = snap((y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            rect(layer, x, y, x + size, y + size)
    return nx * ny


def count(layer, x1, y1, x2, y2):
    return sum(1 for _ in top.shapes(li(layer)).each_overlapping(dbox(x1, y1, x2, y2)))


def label(net, layer, x, y):
    top.shapes(li(layer, TXT)).insert(pya.Text(net, pya.Trans(round(snap(x) / ly.dbu),
                                                              round(snap(y) / ly.dbu))))
    top.shapes(li(layer, PIN)).insert(dbox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


# shapes of the wiring by layer, to refuse a short while drawing
claims = {}


def claim(layer, net, x1, y1, x2, y2):
    space = 1.64 if layer == "TM1" else M2_SPACE
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    for n, a1, b1, a2, b2 in claims.setdefault(layer, []):
        if n != net and a1 < x2 + space and x1 < a2 + space and b1 < y2 + space and y1 < b2 + space:
            raise ValueError("%s: %s at (%.2f %.2f %.2f %.2f) meets %s" % (layer, net, x1, y1, x2, y2, n))
    claims[layer].append((net, x1, y1, x2, y2))


def wire(layer, net, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2)
    claim(layer, net, x1, y1, x2, y2)


_cells = {}


def pcell(name, **p):
    key = (name, tuple(sorted(p.items())))
    if key not in _cells:
        _cells[key] = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in p.items()})
        assert _cells[key] is not None and not _cells[key].bbox().empty(), key
    return _cells[key]


def um(v):
    return "%gu" % v


def boxes(cell, layer):
    out = [s.box for s in cell.shapes(li(layer)).each() if s.is_box()]
    return [(b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu) for b in out]


def mos(kind, w, l, ng):
    c = pcell(kind, w=um(w), l=um(l), ng=ng)
    act = max(boxes(c, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    stripes = sorted(b for b in boxes(c, "M1") if b[3] - b[1] > 1.0)
    poly = sorted(boxes(c, "GatPoly"))
    cont = boxes(c, "Cont")
    return {"cell": c, "act": act, "stripes": stripes, "poly": poly, "cont": cont}


def contacts(d, x1, x2):
    return sum(1 for b in d["cont"] if b[0] >= x1 - 1e-6 and b[2] <= x2 + 1e-6)


# ---- current density: every DC piece as drawn ----
dc = []


def piece(net, what, layers, i, cuts=None, icut=None):
    """layers: [(metal, width)] side by side in parallel, sharing i by conductance; cuts: {via: n},
    carrying icut (default i)"""
    icut = i if icut is None else icut
    g = sum(w * 1000.0 / R_SH[m] for m, w in layers)
    dens = [(i * (w * 1000.0 / R_SH[m]) / g / w, m) for m, w in layers]
    worst = max(dens, key=lambda t: t[0] / J_MAX[t[1]])
    ratio = worst[0] / J_MAX[worst[1]]
    vtxt = ""
    if cuts:
        vtxt = ", ".join("%d %s" % (n, v) for v, n in cuts.items())
        ratio = max([ratio] + [icut / n / I_VIA[v] for v, n in cuts.items()])
    dc.append({"net": net, "what": what, "stack": " + ".join("%s %.2f" % (m, w) for m, w in layers),
               "i": max(i, icut if cuts else 0.0), "dens": worst, "cuts": vtxt, "ratio": ratio,
               "vi": max([(icut / n / I_VIA[v], v, icut / n) for v, n in (cuts or {}).items()],
                         default=None)})


def flow(inj, taps):
    """largest current along a line fed at inj [(x, i)], drained at taps (one potential); each tap's share"""
    xs = sorted(set([x for x, _ in inj] + list(taps)))
    mids = [(a + b) / 2 for a, b in zip(xs, xs[1:])]
    cur = [0.0] * len(mids)
    share = {t: 0.0 for t in taps}
    taps = sorted(taps)
    for p, i in inj:
        if not taps:
            parts = [(p, float("inf"), i)]
        elif p <= taps[0]:
            parts = [(p, taps[0], i)]
            share[taps[0]] += i
        elif p >= taps[-1]:
            parts = [(p, taps[-1], i)]
            share[taps[-1]] += i
        else:
            a = max(t for t in taps if t <= p)
            b = min(t for t in taps if t >= p)
            fa = (b - p) / (b - a) if b > a else 1.0
            parts = [(p, a, i * fa), (p, b, i * (1 - fa))]
            share[a] += i * fa
            share[b] += i * (1 - fa)
        for k, m in enumerate(mids):
            for s, e, ii in parts:
                if s < m < e:
                    cur[k] += ii
                elif e < m < s:
                    cur[k] -= ii
    return max([abs(c) for c in cur] + [0.0]), share


lines = []        # (net, x1, y1, x2, y2) on M2
trunks = []       # (net, x1, y1, x2, y2) on M3


def line(net, x1, y1, x2, y2):
    wire("M2", net, x1, y1, x2, y2)
    lines.append((net, x1, y1, x2, y2))


def row(y_top, units, sd_nets, g_nets, below=False, half=None, bands=None, g_below=()):
    devs = [(mos(*u[:4]), u[4], u[5], u[6], u[0].endswith("HV"), u[7] if len(u) > 7 else 0.0)
            for u in units]
    width = sum(d["act"][2] - d["act"][0] for d, *_ in devs) + GAP * (len(devs) - 1)
    half = max(half or 0, width / 2 + 1.0)
    ws = min(d["act"][3] - d["act"][1] for d, *_ in devs)
    wmax = max(d["act"][3] - d["act"][1] for d, *_ in devs)
    gl = [y_top - LW - k * (LW + LS) for k in range(len(g_nets))][::-1]
    y0 = snap(gl[0] - 0.8 - wmax) if gl else y_top - wmax
    for k, n in enumerate(g_nets):
        line(n, -half, gl[k], half, gl[k] + LW)
    # gate lines under the row, their contacts on a bar below the fingers
    assert not (below and g_below)
    glb = {n: y0 - 0.8 - LW - k * (LW + LS) for k, n in enumerate(g_below)}
    for n, y in glb.items():
        line(n, -half, y, half, y + LW)
    # S/D lines: net -> (bottom, height)
    if below:
        sdl = {n: (y0 - 0.8 - LW - k * (LW + LS), LW) for k, n in enumerate(sd_nets)}
    elif bands:
        sdl = {n: (y0 + bands[n][0], bands[n][1] - bands[n][0]) for n in sd_nets}
    else:
        bh = (ws - 0.8 - LS * (len(sd_nets) - 1)) / len(sd_nets)
        assert bh >= 0.4, "too many S/D nets for the finger width"
        sdl = {n: (y0 + 0.4 + k * (bh + LS), bh) for k, n in enumerate(sd_nets)}
    for n, (y, bh) in sdl.items():
        line(n, -half, y, half, y + bh)
    x = -width / 2
    all_hv = all(u[0].endswith("HV") for u in units)
    inj = {n: [] for n in sd_nets}
    for d, s, dr, g, hv, iu in devs:
        a = d["act"]
        ox = snap(x - a[0])
        top.insert(pya.CellInstArray(d["cell"].cell_index(),
                                     pya.Trans(round(ox / ly.dbu), round((y0 - a[1]) / ly.dbu))))
        h = a[3] - a[1]
        up = False
        for i, st in enumerate(d["stripes"]):
            net = s if i % 2 == 0 else dr
            cx = ox + (st[0] + st[2]) / 2
            y, bh = sdl[net]
            if below:
                rect("M1", cx - 0.13, y, cx + 0.13, y0)
                vias("V1", cx - 0.095, y + 0.1, cx + 0.095, y + LW - 0.1)
                continue
            if y + bh > y0 + h:
                # line above a short device: stripe drawn up to it
                assert y >= y0 + h + 0.5, (net, y, y0 + h)
                assert i % 2 == 0, "only sources go up, beside the gate contact"
                up = True
                rect("M1", cx - 0.105, y0 + h - 0.3, cx + 0.105, y + bh)
                seg = 1.0
            else:
                rect("M1", cx - 0.105, y, cx + 0.105, y + bh)
                seg = max(y - y0, y0 + h - (y + bh), 0.0) / h
            n1 = vias("V1", cx - 0.095, y + 0.06, cx + 0.095, y + bh - 0.06)
            if iu:
                # a drain stripe carries its unit, a source stripe one finger
                ist = iu if i % 2 else iu / 2
                inj[net].append((cx, -ist if i % 2 else ist))
                piece(net, "tail %s %s stripe, beyond its line" % ("S5" if hv else "M5",
                      "drain" if i % 2 else "source"), [("M1", st[2] - st[0])], ist * seg,
                      {"Cont": contacts(d, st[0], st[2]), "V1": n1}, ist)
        p = d["poly"]
        px1, px2 = ox + p[0][0], ox + p[-1][2]
        cx = (px1 + px2) / 2
        yb = y0 - 0.42 if g in glb else y0 + h + 0.12
        rect("GatPoly", px1, yb, px2, yb + 0.30)
        # gate contacts: along the bar, or at its middle between raised sources
        gx1, gx2 = (cx - 0.3, cx + 0.3) if up else (px1 + 0.02, px2 - 0.02)
        vias("Cont", gx1 + 0.05, yb + 0.07, gx2 - 0.05, yb + 0.23)
        rect("M1", gx1, yb + 0.07, gx2, yb + 0.23)
        if d["cell"].name.startswith("pmos"):
            rect("pSD", px1 - 0.3, min(yb - 0.3, y0 - 0.4), px2 + 0.3, max(yb + 0.6, y0 + h + 0.4))
        yg = glb[g] if g in glb else gl[g_nets.index(g)]
        rect("M1", cx - 0.15, min(yb + 0.23, yg), cx + 0.15, max(yb + 0.07, yg + LW))
        vias("V1", cx - 0.095, yg + 0.1, cx + 0.095, yg + LW - 0.1)
        if hv and not all_hv:
            rect("TGO", ox + a[0] - 0.4, y0 - 0.6, ox + a[2] + 0.4, yb + 0.9)
        x += a[2] - a[0] + GAP
    if all_hv:
        rect("TGO", -width / 2 - 0.6, y0 - (1.0 if glb else 0.6), width / 2 + 0.6, y0 + wmax + 1.0)
    bottom = min(y for y, _ in sdl.values()) if below else min([y0] + list(glb.values()))
    return {"y0": y0, "top": y0 + wmax, "bottom": bottom, "half": half, "lines": sdl, "inj": inj}


def tie(kind, y_top, half, net, strap=None):
    c = pcell(kind, w=um(2 * half), l=um(TIE))
    y = y_top - TIE
    top.insert(pya.CellInstArray(c.cell_index(),
                                 pya.Trans(round(-half / ly.dbu), round(y / ly.dbu))))
    hs = min(strap or half, half)
    line(net, -hs + 0.1, y + 0.1, hs - 0.1, y + TIE - 0.1)
    vias("V1", -hs + 0.2, y + 0.2, hs - 0.2, y + TIE - 0.2)
    return y


def trunk(net, slot, sign, y1, y2, stack=1):
    xc, w = SLOT[slot]
    xc *= sign
    return m3_trunk(net, xc, w, min(y1, y2), max(y1, y2), stack)


def m3_trunk(net, xc, w, y1, y2, stack=1):
    x1, x2 = xc - w / 2, xc + w / 2
    for n, a1, b1, a2, b2 in trunks:
        if n != net and a1 < x2 + 0.3 and x1 < a2 + 0.3 and b1 < y2 + 0.3 and y1 < b2 + 0.3:
            raise ValueError("trunk %s crosses %s" % (net, n))
    trunks.append((net, x1, y1, x2, y2))
    for k in range(stack):
        wire(["M3", "M4", "M5"][k], net, x1, y1, x2, y2)
        if k:
            vias(["V3", "V4"][k - 1], x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    for n, a1, b1, a2, b2 in lines:
        if n == net and a1 <= x1 and x2 <= a2 and y1 <= b1 and b2 <= y2:
            vias("V2", x1 + 0.06, b1 + 0.06, x2 - 0.06, b2 - 0.06)
    return xc


# ---- buses, straps and TopMetal1 trunks of the pair rows ----
buses = []


def bus(net, layers, x1, x2, y1, y2):
    for m in layers:
        wire(m, net, x1, y1, x2, y2)
    for m in layers[:-1]:
        vias(CUT[m], x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
    b = {"net": net, "layers": layers, "x1": x1, "x2": x2, "y1": y1, "y2": y2, "inj": []}
    buses.append(b)
    return b


def tm1(net, x, w, y1, y2):
    wire("TM1", net, x - w / 2, min(y1, y2), x + w / 2, max(y1, y2))


def tap(net, lo, x1, x2, y1, y2):
    """a stack from metal lo up to TopMetal1 over x1..x2, y1..y2; its cuts by level"""
    ms = METALS[METALS.index(lo):]
    e = 0.1 if lo == "M2" else 0.0
    for m in ms[1:-1]:
        wire(m, net, x1, y1 - e, x2, y2 + e)
    wire("TM1", net, x1, y1 - e - 0.32, x2, y2 + e + 0.32)
    n = {}
    for m in ms[:-1]:
        v = CUT[m]
        if v == "TV1":
            n[v] = vias(v, x1 + 0.42, y1 - e + 0.1, x2 - 0.42, y2 + e - 0.1)
        elif m == lo:
            n[v] = vias(v, x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
        else:
            n[v] = vias(v, x1 + 0.06, y1 - e + 0.06, x2 - 0.06, y2 + e - 0.06)
    return n


def tap_bus(b, x1, x2):
    """TopMetal1 onto a bus; with the bus's own cuts under the pad"""
    n = {CUT[m]: count(CUT[m], x1, b["y1"], x2, b["y2"]) for m in b["layers"][:-1]}
    n.update(tap(b["net"], b["layers"][-1], x1, x2, b["y1"], b["y2"]))
    return n


def place(units, y0):
    out = []
    devs = [mos(*u[:4]) for u in units]
    width = sum(d["act"][2] - d["act"][0] for d in devs) + GAP * (len(devs) - 1)
    x = -width / 2
    for u, d in zip(units, devs):
        a = d["act"]
        ox = snap(x - a[0])
        top.insert(pya.CellInstArray(d["cell"].cell_index(),
                                     pya.Trans(round(ox / ly.dbu), round((y0 - a[1]) / ly.dbu))))
        out.append({"u": u, "d": d, "ox": ox, "y0": y0, "h": a[3] - a[1],
                    "xs": [ox + (st[0] + st[2]) / 2 for st in d["stripes"]],
                    "st": [(ox + st[0], ox + st[2]) for st in d["stripes"]]})
        x += a[2] - a[0] + GAP
    return out, width / 2


def strap_row(tag, placed, own, targets):
    """drains on full-length Metal2 straps to their buses; sources on Metal1, Metal2 only to their bus"""
    y0, h = placed[0]["y0"], placed[0]["h"]
    groups = []
    for k, p in enumerate(placed):
        s, dr, iu = p["u"][4], p["u"][5], p["u"][7]
        for j, xc in enumerate(p["xs"]):
            drain = j % 2 == 1
            net = dr if drain else s
            cur = iu if drain else iu / 2
            nc = contacts(p["d"], p["st"][j][0] - p["ox"], p["st"][j][1] - p["ox"])
            g = groups[-1] if groups else None
            if (not drain and j == 0 and g and not g["drain"] and g["net"] == net
                    and g["k"] == k - 1 and g["j"] == len(placed[k - 1]["xs"]) - 1):
                g["xs"].append(xc)
                g["i"] += cur
                g["cont"] += nc
                g["k"], g["j"] = k, j
                continue
            groups.append({"net": net, "xs": [xc], "i": cur, "drain": drain, "k": k, "j": j,
                           "first": j == 0, "cont": nc, "ifinger": cur})
    for g in groups:
        b = own[g["net"]]
        xa, xb = g["xs"][0], g["xs"][-1]
        if g["drain"]:
            m1 = (xa - W1D / 2, xa + W1D / 2)
            m2 = (xa - W2D[tag] / 2, xa + W2D[tag] / 2)
        elif len(g["xs"]) > 1:
            # Metal2 kept off the drains beside it
            m1, m2 = (xa - 0.105, xb + 0.105), (xa + 0.2, xb - 0.2)
        else:
            # one source stripe: widened away from its own drain
            m1 = (xa - 0.405, xa + 0.105) if g["first"] else (xa - 0.105, xa + 0.405)
            m2 = (m1[0], m1[1] - 0.1) if g["first"] else (m1[0] + 0.1, m1[1])
        rect("M1", m1[0], y0, m1[1], y0 + h)
        above = b["y1"] > y0 + h
        inside = b["y1"] >= y0 and b["y2"] <= y0 + h
        if g["drain"]:
            ys = (y0, b["y2"]) if above else (b["y1"], y0 + h)
            yv = (y0, y0 + h)
            seg = 1.0
        elif inside:
            ys = yv = (b["y1"], b["y2"])
            seg = max(b["y1"] - y0, y0 + h - b["y2"]) / h
        else:
            assert not above
            ys, yv = (b["y1"], y0 + OVL), (y0, y0 + OVL)
            seg = (h - OVL) / h
        o = (max(m1[0], m2[0]), min(m1[1], m2[1]))
        n1 = vias("V1", o[0] + 0.01, yv[0] + 0.06, o[1] - 0.01, yv[1] - 0.06)
        for o in buses:
            if o is not b and "M2" in o["layers"] and o["x1"] < m2[1] and m2[0] < o["x2"] \
                    and o["y1"] < ys[1] and ys[0] < o["y2"]:
                raise ValueError("%s strap crosses the %s bus on Metal2" % (g["net"], o["net"]))
        if g["drain"]:
            # narrow over the part of the finger whose current it can carry, full width on to the bus
            ln = h * min(1.0, STEP_USE * (W1D + W2N * R_SH["M1"] / R_SH["M2"]) / g["i"])
            yn = (y0, y0 + ln) if above else (y0 + h - ln, y0 + h)
            yw = (yn[1], ys[1]) if above else (ys[0], yn[0])
            wire("M2", g["net"], xa - W2N / 2, yn[0], xa + W2N / 2, yn[1])
            wire("M2", g["net"], m2[0], yw[0], m2[1], yw[1])
        else:
            wire("M2", g["net"], m2[0], ys[0], m2[1], ys[1])
        cuts = {"Cont": g["cont"], "V1": n1}
        if "M2" not in b["layers"]:
            cuts["V2"] = vias("V2", m2[0] + 0.06, b["y1"] + 0.06, m2[1] - 0.06, b["y2"] - 0.06)
        if g["drain"]:
            # the narrow end at the step carries the most for its width
            piece(g["net"], "row %s drain strap, narrow end" % tag, [("M1", W1D), ("M2", W2N)],
                  g["i"] * ln / h)
        b["inj"].append(((xa + xb) / 2, -g["i"] if g["drain"] else g["i"]))
        kind = "drain" if g["drain"] else "source"
        # a drain: Metal1 and Metal2 share the strap's current in the fingers, Metal2 alone past them;
        # a source: Metal1 alone up to its Metal2
        if g["drain"]:
            piece(g["net"], "row %s drain strap, in the fingers" % tag,
                  [("M1", m1[1] - m1[0]), ("M2", m2[1] - m2[0])], g["i"], {"Cont": g["cont"], "V1": n1})
        else:
            piece(g["net"], "row %s source stripes, in the fingers" % tag, [("M1", m1[1] - m1[0])],
                  g["i"] * seg, {"Cont": g["cont"], "V1": n1}, g["i"])
        if inside:
            # a pad under the bus: its current goes straight up
            piece(g["net"], "row %s source pad under its bus" % tag, [("M2", m2[1] - m2[0])], 0.0,
                  {"V2": cuts["V2"]}, g["i"])
        else:
            piece(g["net"], "row %s %s strap, to its bus" % (tag, kind), [("M2", m2[1] - m2[0])], g["i"],
                  {k: v for k, v in cuts.items() if k == "V2"} or None)
    for p in placed:
        d, ox = p["d"], p["ox"]
        poly = d["poly"]
        px1, px2 = ox + poly[0][0], ox + poly[-1][2]
        cx = (px1 + px2) / 2
        ga, gb = targets[p["u"][6]]
        yb = y0 + h + 0.12 if ga > y0 else y0 - 0.42
        rect("GatPoly", px1, yb, px2, yb + 0.30)
        vias("Cont", px1 + 0.07, yb + 0.07, px2 - 0.07, yb + 0.23)
        rect("M1", px1 + 0.02, yb + 0.07, px2 - 0.02, yb + 0.23)
        rect("M1", cx - 0.15, min(yb + 0.23, ga), cx + 0.15, max(yb + 0.07, gb))
        vias("V1", cx - 0.095, ga + 0.1, cx + 0.095, gb - 0.1)
    xl = placed[0]["ox"] + placed[0]["d"]["act"][0]
    xr = placed[-1]["ox"] + placed[-1]["d"]["act"][2]
    rect("TGO", xl - 0.6, y0 - 1.0, xr + 0.6, y0 + h + 1.0)


def abba(a, b, n):
    left = [(a, b, b, a)[i % 4] for i in range(n)]
    return left + [b if u is a else a for u in reversed(left)]


# ---- units: pcell, w, l, ng, source, drain, gate, DC current (mA) ----
m1 = ("nmosHV", 2 * FW_M12, L_HV, 2, "vt", "outp", "outn", I_TAIL / NF_M12)
m2 = ("nmosHV", 2 * FW_M12, L_HV, 2, "vt", "outn", "outp", I_TAIL / NF_M12)
m3 = ("nmosHV", 2 * FW_M34, L_HV, 2, "s3", "outp", "inp", I_INJ / NF_M34)
m4 = ("nmosHV", 2 * FW_M34, L_HV, 2, "s4", "outn", "inn", I_INJ / NF_M34)
s3 = ("nmosHV", 2 * FW_S34, L_HV, 2, "vss", "s3", "inj_on", I_INJ / NF_S34)
s4 = ("nmosHV", 2 * FW_S34, L_HV, 2, "vss", "s4", "inj_on", I_INJ / NF_S34)
m5 = (M5_PCELL, 2 * FW_M5, L_M5, 2, "st", "vt", "vgt", 2 * I_TAIL / NF_M5)
s5 = ("nmosHV", 2 * FW_S5, L_HV, 2, "vsst", "st", "tail_on", 2 * I_TAIL / NF_S5)
assert NF_M12 % 2 == 0 and NF_M34 % 2 == 0 and NF_S34 % 2 == 0
assert NF_M5 % 2 == 0 and NF_S5 % 2 == 0

# ---- pair block, from the top edge down ----
# outp and outn pins on the top edge; CN3/CN4 between the in and out trunks
y_edge = 0.0
y_mim = y_edge - 1.5 - CN_L
# row A: M1's drains up to the outp bus, M2's down to the outn bus, each gate on the other's bus;
# vt across the fingers
hA = FW_M12
N = (y_mim - 0.6 - 1.0 - HB["A"], y_mim - 0.6 - 1.0)
y0A = N[0] - 0.9 - hA
F = (y0A - 0.9 - HB["A"], y0A - 0.9)
pA, hwA = place(abba(m1, m2, NF_M12 // 2), y0A)
half_p = hwA + 1.0
VT = (y0A + VT_IN[0], y0A + VT_IN[1])
busA = {"outp": bus("outp", M2_5, -half_p, half_p, *N), "outn": bus("outn", M2_5, -half_p, half_p, *F),
        "vt": bus("vt", M3_5, -half_p, half_p, *VT)}
strap_row("A", pA, busA, {"outn": F, "outp": N})
yt1 = tie("ptap1", F[0] - 2 * ROW_GAP, half_p, "vss")

# gate termination between the pairs, across inp and inn
rt = pcell("rppd", w=um(RT_W), l=um(RT_L))
r90 = pya.Trans(1, False, 0, 0)
bb = rt.bbox().transformed(r90)
y_rt = yt1 - 1.5 - bb.height() * ly.dbu
trt = pya.Trans(1, False, -(bb.left + bb.right) // 2, round(y_rt / ly.dbu) - bb.bottom)
top.insert(pya.CellInstArray(rt.cell_index(), trt))
for hb in boxes(rt, "M1"):
    b = pya.Box(*[round(v / ly.dbu) for v in hb]).transformed(trt)
    x1, y1, x2, y2 = b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu
    net = "inn" if x1 < 0 else "inp"
    xb = X_IN * (-1 if x1 < 0 else 1)
    vias("V1", x1 + 0.05, y1 + 0.06, x2 - 0.05, y2 - 0.06)
    line(net, min(x1, xb - W_IN / 2), y1, max(x2, xb + W_IN / 2), y2)
y_rt_bot = y_rt

# row B: gate lines, outn bus, outp bus, fingers; s3 and s4 buses shared with row C's drains
hB = FW_M34
ygB = y_rt_bot - 1.5
FB = (ygB - 2 * LW - LS - GAP_OUT - HB["B"], ygB - 2 * LW - LS - GAP_OUT)
NB = (FB[0] - GAP_OUT - HB["B"], FB[0] - GAP_OUT)
y0B = NB[0] - 0.6 - hB
pB, hwB = place(abba(m3, m4, NF_M34 // 2), y0B)
S3 = (y0B - BUS_GAP - HB["B"], y0B - BUS_GAP)
S4 = (S3[0] - BUS_GAP - HB["B"], S3[0] - BUS_GAP)
hC = FW_S34
y0C = S4[0] - BUS_GAP - hC
pC, hwC = place(abba(s3, s4, NF_S34 // 2), y0C)
half_B = hwB + 1.0
half_C = hwC + 1.0
line("inn", -half_B, ygB - LW, half_B, ygB)
line("inp", -half_B, ygB - 2 * LW - LS, half_B, ygB - LW - LS)
busB = {"outp": bus("outp", M2_5, -half_B, half_B, *FB), "outn": bus("outn", M3_5, -half_B, half_B, *NB),
        "s3": bus("s3", M3_5, -half_C, half_C, *S3), "s4": bus("s4", M3_5, -half_C, half_C, *S4)}
VSC = (y0C - 0.6 - HB["C"], y0C - 0.6)
ygC = VSC[0] - LS
busC = {"s3": busB["s3"], "s4": busB["s4"],
        "vss": bus("vss", ["M2", "M3"], -(X_VSS + W_VSS / 2), X_VSS + W_VSS / 2, *VSC)}
line("inj_on", -half_C, ygC - LW, half_C, ygC)
strap_row("B", pB, busB, {"inn": (ygB - LW, ygB), "inp": (ygB - 2 * LW - LS, ygB - LW - LS)})
strap_row("C", pC, busC, {"inj_on": (ygC - LW, ygC)})
yt3 = tie("ptap1", ygC - LW - ROW_GAP, max(half_p, X_VSS + W_VSS / 2 + 0.5), "vss")
# row B's middle is over 20 um from yt1 and yt3: a tie each side, vss on Metal2 to its trunk
tb = pcell("ptap1", w=um(TIE), l=um(hB))
for sgn in (-1, 1):
    xt = half_B + 0.6 if sgn > 0 else -half_B - 0.6 - TIE
    top.insert(pya.CellInstArray(tb.cell_index(), pya.Trans(round(snap(xt) / ly.dbu),
                                                            round(snap(y0B) / ly.dbu))))
    yl = y0B + hB / 2 - LW / 2
    xe = sgn * (X_VSS + W_VSS / 2 + 0.1)
    line("vss", min(xt + 0.1, xe), yl, max(xt + TIE - 0.1, xe), yl + LW)
    vias("V1", xt + 0.2, yl + 0.1, xt + TIE - 0.2, yl + LW - 0.1)

# ---- tail: M5 and S5 alternate, a vsst source between every M5 unit ----
tail = []
for i in range(max(NF_M5, NF_S5) // 2):
    if i < NF_M5 // 2:
        tail.append(m5)
    if i < NF_S5 // 2:
        tail.append(s5)
rows_t = [tail[i:i + 2 * (TAIL_PER_ROW // 2)] for i in range(0, len(tail), 2 * (TAIL_PER_ROW // 2))]


def row_width(units):
    return sum(mos(*u[:4])["act"][2] - mos(*u[:4])["act"][0] for u in units) + GAP * (len(units) - 1)


half_t = max(half_p, max(row_width(r) for r in rows_t) / 2 + 1.0)
# vt inside M5's 3 um; st and vsst above it, across S5's 15 um
assert FW_M5 + 0.5 + 1.2 + LS + 1.2 + 0.4 <= FW_S5
b_st = (FW_M5 + 0.5, FW_M5 + 0.5 + (FW_S5 - FW_M5 - 0.5 - LS - 0.4) / 2)
TAIL_BANDS = {"vt": (0.4, FW_M5 - 0.4), "st": b_st, "vsst": (b_st[1] + LS, FW_S5 - 0.4)}
y = yt3 - 0.8
tail_rows = []
for r in rows_t:
    rr = row(y, r, ["vt", "st", "vsst"], ["vgt", "tail_on"], half=half_t, bands=TAIL_BANDS)
    tail_rows.append(rr)
    y = tie("ptap1", rr["y0"] - ROW_GAP, half_t, "vss") - 0.8

# ---- drivers ----
half_d = SLOT["t"][0] + 2.0
rN = row(y, [(k, w, l, ng, s, d, g) for _, k, w, l, ng, s, d, g in DRV_N],
         ["vss", "nb", "na", "tn", "tail_on", "ib", "inj_on"], ["carrier", "tail_en", "inj_en", "tn", "ib"],
         below=True, half=half_d)
ytn = tie("ptap1", rN["bottom"] - 1.2, half_d, "vss")
rP = row(ytn - 2.0, [(k, w, l, ng, s, d, g) for _, k, w, l, ng, s, d, g in DRV_P],
         ["vdd", "tn", "tail_on", "ib", "inj_on"], ["carrier", "tail_en", "inj_en", "tn", "ib"],
         below=True, half=half_d)
ynt = tie("ntap1", rP["bottom"] - 0.8, rP["half"], "vdd")
rect("NWell", -rP["half"] - 1.0, ynt - 1.0, rP["half"] + 1.0, rP["top"] + 2.0)
y_bot = ynt - 1.0


# ---- trunks ----
def span(net):
    ys = [v for n, _, y1, _, y2 in lines if n == net for v in (y1, y2)]
    return min(ys), max(ys)


def pad_x(sgn, x, w, inward=True):
    """a tap pad on a trunk at sgn * x, reaching towards the middle or away from it"""
    a, b = (x - w / 2 - PAD_X, x + w / 2) if inward else (x - w / 2, x + w / 2 + PAD_X)
    return (a, b) if sgn > 0 else (-b, -a)


i_A = I_TAIL / 2          # each drain of the cross-coupled pair
i_B = I_INJ / 2           # each drain of the injection pair
cap = pcell("cmim", w=um(CN_W), l=um(CN_L))
ctm = boxes(cap, "TM1")[0]
cm5 = boxes(cap, "M5")[0]
for sgn, out, inn in [(-1, "outp", "inn"), (1, "outn", "inp")]:
    xo, xi = sgn * X_OUT, sgn * X_IN
    bA, bB = busA[out], busB[out]
    # out: pin on the top edge, row A's bus, row B's bus
    y_low = bB["y1"]
    tm1(out, xo, W_OUT, y_low, y_edge)
    label(out, "TM1", xo, y_edge - 0.5)
    nA = tap_bus(bA, *pad_x(sgn, X_OUT, W_OUT))
    nB = tap_bus(bB, *pad_x(sgn, X_OUT, W_OUT))
    fa, sa = flow(bA["inj"], [xo])
    fb, sb = flow(bB["inj"], [xo])
    piece(out, "trunk, pin to row A", [("TM1", W_OUT)], i_A + i_B)
    piece(out, "trunk, row A to row B", [("TM1", W_OUT)], i_B)
    piece(out, "row A bus", [(m, HB["A"]) for m in bA["layers"]], fa)
    piece(out, "row A bus, tap to its trunk", [("TM1", W_OUT + PAD_X)], abs(sa[xo]), nA)
    piece(out, "row B bus", [(m, HB["B"]) for m in bB["layers"]], fb)
    piece(out, "row B bus, tap to its trunk", [("TM1", W_OUT + PAD_X)], abs(sb[xo]), nB)
    # CN3/CN4: top plate on the in trunk, bottom plate reaching the out trunk
    xm = -(X_IN - W_IN / 2) - ctm[2] if sgn < 0 else X_IN - W_IN / 2 - ctm[0]
    top.insert(pya.CellInstArray(cap.cell_index(),
                                 pya.Trans(round(snap(xm) / ly.dbu), round(snap(y_mim) / ly.dbu))))
    e5 = xm + cm5[0] if sgn < 0 else xm + cm5[2]
    wire("M5", out, min(e5, xo + sgn * W_OUT / 2), y_mim + cm5[1], max(e5, xo + sgn * W_OUT / 2),
         y_mim + cm5[3])
    vias("TV1", xo - W_OUT / 2 + 0.42, y_mim + cm5[1] + 0.1, xo + W_OUT / 2 - 0.42, y_mim + cm5[3] - 0.1)
    # in: rppd's line and row B's gate line up to the cap
    lo, hi = span(inn)
    tm1(inn, xi, W_IN, lo, y_mim + ctm[1] + 0.5)
    label(inn, "TM1", xi, lo + 0.5)
    for n, x1, y1, x2, y2 in lines:
        if n == inn and x1 <= xi - W_IN / 2 and xi + W_IN / 2 <= x2:
            tap(inn, "M2", xi - W_IN / 2, xi + W_IN / 2, y1, y2)
    # vt: row A's bus down to the tail rows
    if sgn < 0:
        fvt, svt = flow(busA["vt"]["inj"], [-X_VT, X_VT])
    nvt = tap_bus(busA["vt"], *pad_x(sgn, X_VT, W_VT, inward=False))
    piece("vt", "row A bus", [(m, VT_IN[1] - VT_IN[0]) for m in M3_5], fvt)
    piece("vt", "row A bus, tap to its trunk", [("TM1", W_VT + PAD_X)], abs(svt[sgn * X_VT]), nvt)

# vss: row C's sources up to the pin over row A's tie
fvss, svss = flow(busC["vss"]["inj"], [-X_VSS, X_VSS])
for sgn in (-1, 1):
    m3_trunk("vss", sgn * X_VSS, W_VSS, yt3, yt1 + TIE)
    label("vss", "M3", sgn * X_VSS, yt1 + 0.5)
    b = busC["vss"]
    piece("vss", "row C bus", [(m, HB["C"]) for m in b["layers"]], fvss)
    piece("vss", "row C bus, tap to its trunk", [("M3", W_VSS)], abs(svss[sgn * X_VSS]),
          {"V2": count("V2", sgn * X_VSS - W_VSS / 2, b["y1"], sgn * X_VSS + W_VSS / 2, b["y2"])})
    piece("vss", "trunk, row C to pin", [("M3", W_VSS)], svss[sgn * X_VSS])
for key in ("s3", "s4"):
    f, _ = flow(busB[key]["inj"], [])
    piece(key, "bus between rows B and C", [(m, HB["B"]) for m in M3_5], f)

# tail: vt and vsst on TopMetal1, a stack onto every row's line
vt_top = busA["vt"]["y2"]
i_vt = {-1: abs(svt[-X_VT]), 1: abs(svt[X_VT])}
i_vsst = {-1: 0.0, 1: 0.0}
for k, rr in enumerate(tail_rows):
    for net, x, w in (("vt", X_VT, W_VT), ("vsst", X_VSST, W_VSST)):
        y, bh = rr["lines"][net]
        f, sh = flow(rr["inj"][net], [-x, x])
        piece(net, "tail row line", [("M2", bh)], f)
        for sgn in (-1, 1):
            n = tap(net, "M2", sgn * x - w / 2, sgn * x + w / 2, y, y + bh)
            piece(net, "tail row stack onto its trunk", [(m, w) for m in M3_5], abs(sh[sgn * x]), n)
            if net == "vt":
                piece("vt", "trunk, row A down to the tail rows", [("TM1", W_VT)], i_vt[sgn])
                i_vt[sgn] -= abs(sh[sgn * x])
            else:
                i_vsst[sgn] += abs(sh[sgn * x])
                piece("vsst", "trunk, tail rows down to the pin", [("TM1", W_VSST)], i_vsst[sgn])
    f, _ = flow(rr["inj"]["st"], [])
    piece("st", "tail row line", [("M2", rr["lines"]["st"][1])], f)
for sgn in (-1, 1):
    tm1("vt", sgn * X_VT, W_VT, tail_rows[-1]["lines"]["vt"][0], vt_top)
    y1 = tail_rows[0]["lines"]["vsst"]
    tm1("vsst", sgn * X_VSST, W_VSST, y_bot, y1[0] + y1[1])
    label("vsst", "TM1", sgn * X_VSST, y_bot + 0.5)
label("vt", "TM1", -X_VT, vt_top - 1.0)
# the drivers' supply: static CMOS, no DC path; S5's gate charge once a burst
piece("vdd", "drivers' trunk and lines (no static current)", [("M3", SLOT["t"][1])], 0.0)

for sgn in (-1, 1):
    trunk("vss", "v", sgn, yt3 + TIE, ytn)
    trunk("st", "b", sgn, *span("st"))
trunk("inj_on", "c", 1, *span("inj_on"))
trunk("tail_on", "a", 1, *span("tail_on"))
trunk("vgt", "a", -1, *span("vgt"))
label("vgt", "M3", -SLOT["a"][0], span("vgt")[0] + 0.3)
for net, slot, sgn in [("tn", "b", -1), ("ib", "b", 1), ("tail_en", "o", -1), ("inj_en", "o", 1),
                       ("carrier", "t", -1), ("vdd", "t", 1)]:
    lo, hi = span(net)
    trunk(net, slot, sgn, lo, hi)
    if net in ("tail_en", "inj_en", "carrier", "vdd"):
        label(net, "M3", sgn * SLOT[slot][0], lo + 0.3)


# the worst of each piece, at the largest currents; mirrored pieces on one line
worst = {}
for r in dc:
    k = (r["net"], r["what"])
    if k not in worst or r["ratio"] > worst[k]["ratio"]:
        worst[k] = r
rows = {}
for r in worst.values():
    k = (r["what"], r["stack"], r["cuts"], round(r["i"], 2), round(r["ratio"], 2))
    rows.setdefault(k, []).append(r)
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
DC = OUT[:-4] + "_dc.md" if OUT.endswith(".gds") else OUT + "_dc.md"
with open(DC, "w") as f:
    f.write("| net | piece | metal (stack), width um | vias | current mA | density / limit | of limit |\n")
    f.write("|---|---|---|---|---|---|---|\n")
    for rs in rows.values():
        r = rs[0]
        d, m = r["dens"]
        txt = "%s %.2f / %g mA/um" % (m, d, J_MAX[m]) if d > 0 or not r["vi"] else ""
        if r["vi"]:
            txt += ("; " if txt else "") + "%s %.3f / %g mA" % (r["vi"][1], r["vi"][2], I_VIA[r["vi"][1]])
        f.write("| %s | %s | %s | %s | %.2f | %s | %.0f%% |\n"
                % (", ".join(x["net"] for x in rs), r["what"], r["stack"], r["cuts"] or "-",
                   r["i"], txt, 100 * r["ratio"]))
over = [r for r in worst.values() if r["ratio"] > 1.0]
print("current density: %d pieces, worst %.0f%% of its limit (%s); table %s"
      % (len(worst), 100 * max(r["ratio"] for r in worst.values()),
         max(worst.values(), key=lambda r: r["ratio"])["what"], DC))
for r in over:
    print("over the limit: %s %s %.0f%%" % (r["net"], r["what"], 100 * r["ratio"]))
if over:
    print("pa_core: %d pieces over the metal's current limits; no GDS written" % len(over))
    sys.exit(1)
ly.write(OUT)
b = top.bbox()
print("pa_core: %s, %.1f x %.1f um" % (OUT, b.width() * ly.dbu, b.height() * ly.dbu))

import os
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
         ("NA2", "nmosHV", 10, L_HV, 2, "vss", "na", "inj_en"),
         ("NA1", "nmosHV", 10, L_HV, 2, "na", "tn", "tail_en"),
         ("NT", "nmosHV", 50, L_HV, 10, "vss", "tail_on", "tn")]
DRV_P = [("PI1", "pmosHV", 8, L_HVP, 2, "vdd", "ib", "inj_en"),
         ("PI2", "pmosHV", 30, L_HVP, 6, "vdd", "inj_on", "ib"),
         ("PA2", "pmosHV", 10, L_HVP, 2, "vdd", "tn", "inj_en"),
         ("PA1", "pmosHV", 10, L_HVP, 2, "vdd", "tn", "tail_en"),
         ("PT", "pmosHV", 140, L_HVP, 28, "vdd", "tail_on", "tn")]

# ---- floorplan ----
TAIL_PER_ROW = 40         # tail units (2 fingers) a row
GAP = 0.8                 # between units
LW = 0.6                  # M2 line width
LS = 0.5                  # M2 line space
ROW_GAP = 1.0             # row to substrate tie
TIE = 1.0                 # ptap1 / ntap1 width
# M3 trunks: |x| of each slot, its width
SLOT = {"c": (0.0, 1.0), "a": (2.5, 1.5), "b": (5.0, 1.0), "v": (8.0, 2.0),
        "o": (11.5, 3.0), "t": (15.0, 2.0)}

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
PIN = {"M1": (8, 2), "M2": (10, 2), "M3": (30, 2), "M5": (67, 2)}
TXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M5": (67, 25)}
VIA = {"V1": (0.19, 0.29), "V2": (0.19, 0.29), "V3": (0.19, 0.29), "V4": (0.19, 0.29),
       "TV1": (0.42, 0.42), "Cont": (0.16, 0.20)}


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


def label(net, layer, x, y):
    top.shapes(li(layer, TXT)).insert(pya.Text(net, pya.Trans(round(snap(x) / ly.dbu),
                                                              round(snap(y) / ly.dbu))))
    top.shapes(li(layer, PIN)).insert(dbox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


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
    return {"cell": c, "act": act, "stripes": stripes, "poly": poly}


lines = []        # (net, x1, y1, x2, y2) on M2
trunks = []       # (net, x1, y1, x2, y2) on M3


def line(net, x1, y1, x2, y2):
    rect("M2", x1, y1, x2, y2)
    lines.append((net, x1, y1, x2, y2))


def row(y_top, units, sd_nets, g_nets, below=False, half=None, bands=None, g_below=()):
    devs = [(mos(*u[:4]), u[4], u[5], u[6], u[0].endswith("HV")) for u in units]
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
    for d, s, dr, g, hv in devs:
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
            else:
                if y + bh > y0 + h:
                    # line above a short device: stripe drawn up to it
                    assert y >= y0 + h + 0.5, (net, y, y0 + h)
                    assert i % 2 == 0, "only sources go up, beside the gate contact"
                    up = True
                    rect("M1", cx - 0.105, y0 + h - 0.3, cx + 0.105, y + bh)
                else:
                    rect("M1", cx - 0.105, y, cx + 0.105, y + bh)
                vias("V1", cx - 0.095, y + 0.06, cx + 0.095, y + bh - 0.06)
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
    return {"y0": y0, "top": y0 + wmax, "bottom": bottom, "half": half}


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
    x1, x2 = xc - w / 2, xc + w / 2
    y1, y2 = min(y1, y2), max(y1, y2)
    for n, a1, b1, a2, b2 in trunks:
        if n != net and a1 < x2 + 0.3 and x1 < a2 + 0.3 and b1 < y2 + 0.3 and y1 < b2 + 0.3:
            raise ValueError("trunk %s crosses %s" % (net, n))
    trunks.append((net, x1, y1, x2, y2))
    for k in range(stack):
        rect(["M3", "M4", "M5"][k], x1, y1, x2, y2)
        if k:
            vias(["V3", "V4"][k - 1], x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    for n, a1, b1, a2, b2 in lines:
        if n == net and a1 <= x1 and x2 <= a2 and y1 <= b1 and b2 <= y2:
            vias("V2", x1 + 0.06, b1 + 0.06, x2 - 0.06, b2 - 0.06)
    return xc


def abba(a, b, n):
    left = [(a, b, b, a)[i % 4] for i in range(n)]
    return left + [b if u is a else a for u in reversed(left)]


# ---- pair block ----
m1 = ("nmosHV", 2 * FW_M12, L_HV, 2, "vt", "outp", "outn")
m2 = ("nmosHV", 2 * FW_M12, L_HV, 2, "vt", "outn", "outp")
m3 = ("nmosHV", 2 * FW_M34, L_HV, 2, "s3", "outp", "inp")
m4 = ("nmosHV", 2 * FW_M34, L_HV, 2, "s4", "outn", "inn")
s3 = ("nmosHV", 2 * FW_S34, L_HV, 2, "vss", "s3", "inj_on")
s4 = ("nmosHV", 2 * FW_S34, L_HV, 2, "vss", "s4", "inj_on")
m5 = (M5_PCELL, 2 * FW_M5, L_M5, 2, "st", "vt", "vgt")
s5 = ("nmosHV", 2 * FW_S5, L_HV, 2, "vss", "st", "tail_on")
assert NF_M12 % 2 == 0 and NF_M34 % 2 == 0 and NF_S34 % 2 == 0
assert NF_M5 % 2 == 0 and NF_S5 % 2 == 0

unit_w = 2 * 0.38 + 2 * L_HV + 0.3 + GAP
half_p = max(max(NF_M12, NF_M34, NF_S34) * unit_w / 2 + 1.0, SLOT["t"][0] + 2.0)
y_edge = 0.0
yA = y_edge - CN_W - 3.2
# outn's gate line above, outp's below: each drain band has its own gate line beside it
rA = row(yA, abba(m1, m2, NF_M12 // 2), ["outp", "vt", "outn"], ["outn"], half=half_p, g_below=["outp"])
# substrate tie only: its M2 strap stops at the vss trunks
yt1 = tie("ptap1", rA["bottom"] - ROW_GAP, half_p, "vss", strap=SLOT["v"][0] + SLOT["v"][1] / 2 + 0.6)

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
    xb = SLOT["b"][0] * (-1 if x1 < 0 else 1)
    vias("V1", x1 + 0.05, y1 + 0.06, x2 - 0.05, y2 - 0.06)
    line(net, min(x1, xb - SLOT["b"][1]), y1, max(x2, xb + SLOT["b"][1]), y2)
y_rt_bot = y_rt

# lines only as long as the row and the drain trunks need
rB = row(y_rt_bot - 1.5, abba(m3, m4, NF_M34 // 2), ["outn", "s4", "s3", "outp"], ["inn", "inp"],
         half=SLOT["o"][0] + SLOT["o"][1] / 2 + 0.5)
yt2 = tie("ptap1", rB["y0"] - ROW_GAP, half_p, "vss")
rC = row(yt2 - 0.8, abba(s3, s4, NF_S34 // 2), ["s3", "vss", "s4"], ["inj_on"], half=half_p)
yt3 = tie("ptap1", rC["y0"] - ROW_GAP, half_p, "vss")

# ---- tail: M5 and S5 alternate, a vss source between every M5 unit ----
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
# vt inside M5's 3 um; st and vss above it, across S5's 15 um
assert FW_M5 + 0.5 + 1.2 + LS + 1.2 + 0.4 <= FW_S5
b_st = (FW_M5 + 0.5, FW_M5 + 0.5 + (FW_S5 - FW_M5 - 0.5 - LS - 0.4) / 2)
TAIL_BANDS = {"vt": (0.4, FW_M5 - 0.4), "st": b_st, "vss": (b_st[1] + LS, FW_S5 - 0.4)}
y = yt3 - 0.8
for r in rows_t:
    rr = row(y, r, ["vt", "st", "vss"], ["vgt", "tail_on"], half=half_t, bands=TAIL_BANDS)
    y = tie("ptap1", rr["y0"] - ROW_GAP, half_t, "vss") - 0.8

# ---- drivers ----
half_d = SLOT["t"][0] + 2.0
rN = row(y, [(k, w, l, ng, s, d, g) for _, k, w, l, ng, s, d, g in DRV_N],
         ["vss", "na", "tn", "tail_on", "ib", "inj_on"], ["tail_en", "inj_en", "tn", "ib"],
         below=True, half=half_d)
ytn = tie("ptap1", rN["bottom"] - 1.2, half_d, "vss")
rP = row(ytn - 2.0, [(k, w, l, ng, s, d, g) for _, k, w, l, ng, s, d, g in DRV_P],
         ["vdd", "tn", "tail_on", "ib", "inj_on"], ["tail_en", "inj_en", "tn", "ib"],
         below=True, half=half_d)
ynt = tie("ntap1", rP["bottom"] - 0.8, rP["half"], "vdd")
rect("NWell", -rP["half"] - 1.0, ynt - 1.0, rP["half"] + 1.0, rP["top"] + 2.0)


# ---- straps ----
def span(net):
    ys = [v for n, _, y1, _, y2 in lines if n == net for v in (y1, y2)]
    return min(ys), max(ys)


def tm1_pad(x, y):
    for m, v in [("M4", "V3"), ("M5", "V4")]:
        rect(m, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        vias(v, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    rect("TV1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect("TM1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


y_mim = yA + 1.2
for sgn, out, inn in [(-1, "outp", "inn"), (1, "outn", "inp")]:
    lo, _ = span(out)
    trunk(out, "o", sgn, lo, y_edge, stack=3)
    label(out, "M3", sgn * SLOT["o"][0], y_edge - 0.5)
    lo, _ = span(inn)
    trunk(inn, "b", sgn, lo, y_mim + CN_L / 2 + 0.5)
    label(inn, "M3", sgn * SLOT["b"][0], lo + 0.5)
    tm1_pad(sgn * SLOT["b"][0], y_mim + CN_L / 2)
    cap = pcell("cmim", w=um(CN_W), l=um(CN_L))
    xo = SLOT["o"][0] + SLOT["o"][1] / 2 - 0.6
    xm = -xo if sgn < 0 else xo - CN_W
    top.insert(pya.CellInstArray(cap.cell_index(),
                                 pya.Trans(round(snap(xm) / ly.dbu), round(snap(y_mim) / ly.dbu))))
    tb = boxes(cap, "TM1")[0]
    x1, x2 = sorted([xm + tb[0], sgn * SLOT["b"][0]])
    rect("TM1", x1, y_mim + CN_L / 2 - 0.82, x2, y_mim + CN_L / 2 + 0.82)
    trunk("s3" if sgn < 0 else "s4", "a", sgn, *span("s3" if sgn < 0 else "s4"))

for sgn in (-1, 1):
    trunk("vt", "t", sgn, *span("vt"))
    trunk("vss", "v", sgn, yt1 + TIE, ytn)
    trunk("st", "b", sgn, *span("st"))
label("vss", "M3", -SLOT["v"][0], yt1 - 0.5)
label("vt", "M3", SLOT["t"][0], yt1 - 0.5)
trunk("inj_on", "c", 1, *span("inj_on"))
trunk("tail_on", "a", 1, *span("tail_on"))
trunk("vgt", "a", -1, *span("vgt"))
label("vgt", "M3", -SLOT["a"][0], span("vgt")[0] + 0.3)
for net, slot, sgn in [("tn", "b", -1), ("ib", "b", 1), ("tail_en", "o", -1), ("inj_en", "o", 1),
                       ("vdd", "t", 1)]:
    lo, hi = span(net)
    trunk(net, slot, sgn, lo, hi)
    if net in ("tail_en", "inj_en", "vdd"):
        label(net, "M3", sgn * SLOT[slot][0], lo + 0.3)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
b = top.bbox()
print("pa_core: %s, %.1f x %.1f um" % (OUT, b.width() * ly.dbu, b.height() * ly.dbu))

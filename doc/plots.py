#!/usr/bin/env python3
"""The datasheet's plots from recorded runs: Pout and PAE across the band, wake-up, lock range."""
import argparse
import csv
import glob
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from lockrange import Bad, figure, lock_row  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold_1v6", "ff_hot_1v4", "ff_hot"]
BAND = [2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9, 2.4835e9]
RUN = re.compile(r"^(\w+?)_fin_([0-9.eE+-]+)$")
STYLE = {"tt": ("k", "-"), "ss_hot": ("tab:red", "--"), "ss_cold_1v6": ("tab:blue", "--"),
         "ff_hot_1v4": ("tab:blue", ":"), "ff_hot": ("tab:red", ":")}


def rf_points(d):
    """[(fin, level_dbm, pout_dbm, pae_pct, drift_deg)] of every rf run in a lock-range corner folder."""
    runs = sorted(glob.glob(os.path.join(d, "rf", "spec", "rf", "*", "")))
    if not runs:
        raise Bad(f"no rf runs under {d}/rf/spec/rf")
    pts = []
    for r in runs:
        if not RUN.match(os.path.basename(os.path.dirname(r))):
            raise Bad(f"{r}: not a CORNER_fin_F run folder")
        fin, _, pav, _ = figure(os.path.join(r, "run.log"), "rf_bench", 4)
        if pav <= 0:
            raise Bad(f"{r}: available power {pav} W")
        post = os.path.join(r, "post.log")
        pts.append((fin, 10 * math.log10(pav / 1e-3), figure(post, "pout_dbm")[0],
                    figure(post, "pae_pct")[0], figure(post, "drift_deg")[0]))
    return sorted(pts)


def at(pts, fin, corner):
    hit = [p for p in pts if abs(p[0] - fin) <= 1e3]
    if len(hit) != 1:
        raise Bad(f"{corner}: {len(hit)} rf runs at {fin / 1e9:g} GHz, not 1")
    return hit[0]


def limit(name):
    import tomllib
    with open(os.path.join(ROOT, "signoff", "purl_lock.limits.toml"), "rb") as f:
        rows = [r for r in tomllib.load(f)["spec"] if r["name"] == name]
    if len(rows) != 1 or "min" not in rows[0]:
        raise Bad(f"no {name} row with a min in the limits")
    return float(rows[0]["min"])


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "savefig.dpi": 110, "lines.linewidth": 1.2})
    return plt


def save(fig, out, right=1.0):
    fig.tight_layout(rect=(0, 0, right, 1))
    fig.savefig(out)
    print(f"plots: {out}, {os.path.getsize(out) // 1024} kB")


def band(lr, out):
    """Pout and PAE against fin in the band, one line a corner, from the lock-range runs."""
    lock_max, _ = lock_row()
    data = {}
    for c in CORNERS:
        pts = rf_points(os.path.join(lr, c))
        sel = [at(pts, f, c) for f in BAND]
        for p in sel:
            if p[4] > lock_max:
                raise Bad(f"{c}: not locked at {p[0] / 1e9:g} GHz (drift {p[4]:g} deg)")
        data[c] = sel
    plt = pyplot()
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.6, 2.9))
    for c, sel in data.items():
        f = [p[0] / 1e9 for p in sel]
        col, ls = STYLE[c]
        a1.plot(f, [p[2] for p in sel], color=col, ls=ls, marker="o", ms=2.5, label=c)
        a2.plot(f, [p[3] for p in sel], color=col, ls=ls, marker="o", ms=2.5, label=c)
    a1.axhline(limit("pout"), color="grey", lw=0.8)
    a2.axhline(limit("pae"), color="grey", lw=0.8)
    a1.set(xlabel="fin (GHz)", ylabel="Pout (dBm)", title="Output power, -3 dBm in")
    a2.set(xlabel="fin (GHz)", ylabel="PAE (%)", title="PAE, -3 dBm in")
    h, lab = a1.get_legend_handles_labels()
    fig.legend(h, lab, loc="center right", fontsize=7)
    save(fig, out, right=0.87)


def wake(d, out):
    """The burst: output envelope, vgt, enables and ready, from one wake run's folder."""
    from waves import read_wrdata, run_log_values
    t, (vdo, _, rdy, ton, ion, vgt, ten) = read_wrdata(os.path.join(d, "wake_wave.txt"), 7, "plots")
    t_req, t_end = run_log_values(d, "wake_times", "plots", 2)
    post = os.path.join(d, "post.log")
    settle = figure(post, "settle_ns")[0]
    ready = figure(post, "ready_ns")[0]
    tn = (t - t_req) * 1e9
    edges = np.arange(tn[0], tn[-1] + 1.0, 1.0)
    k = np.clip(np.searchsorted(edges, tn, "right") - 1, 0, len(edges) - 2)
    env = np.zeros(len(edges) - 1)
    np.maximum.at(env, k, np.abs(vdo))
    mid = 0.5 * (edges[:-1] + edges[1:])
    plt = pyplot()
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 4.6), sharex=True,
                           gridspec_kw={"height_ratios": [2, 1, 1.6]})
    ax[0].fill_between(mid, -env, env, color="tab:blue", lw=0)
    ax[0].set(ylabel="outp - outn (V)",
              title=f"Wake-up at 2.44 GHz, tt: settled {settle:.0f} ns, ready {ready:.0f} ns")
    ax[1].plot(tn, vgt, color="k")
    ax[1].set(ylabel="vgt (V)")
    vs = max(np.max(rdy), 1e-3)
    for n, (name, v) in enumerate([("ready", rdy), ("tail_on (S5)", ton), ("tail_en", ten),
                                   ("inj_on (S3/S4)", ion)]):
        ax[2].plot(tn, v / vs + 1.3 * n, color="k")
        ax[2].text(tn[-1] - 5, 1.3 * n + 0.35, name, ha="right", fontsize=7)
    ax[2].set(yticks=[], xlabel="time from the burst-request edge (ns)", ylabel="logic")
    for a in ax:
        for x, col in ((0, "grey"), (settle, "tab:green"), (ready, "tab:red"),
                       ((t_end - t_req) * 1e9, "grey")):
            a.axvline(x, color=col, lw=0.8, ls="--")
    save(fig, out)


SWEEP_HEAD = ["corner", "in_dbm", "f_in_hz", "locked"]


def read_sweep(path):
    """{corner: [(in_dbm, f_in, locked)]} from make model-sweep's CSV (its first four columns)."""
    if not os.path.isfile(path):
        raise Bad(f"{path}: no such file")
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows or [x.strip() for x in rows[0][:4]] != SWEEP_HEAD:
        raise Bad(f"{path}: header does not begin {', '.join(SWEEP_HEAD)}")
    out = {}
    for k, r in enumerate(rows[1:], start=2):
        if not r:
            continue
        try:
            c, lv, fi, lk = r[0].strip(), float(r[1]), float(r[2]), int(r[3])
        except (ValueError, IndexError):
            raise Bad(f"{path}:{k}: '{','.join(r)}' does not parse")
        if lk not in (0, 1) or not (math.isfinite(lv) and math.isfinite(fi)):
            raise Bad(f"{path}:{k}: '{','.join(r)}' is out of range")
        out.setdefault(c, []).append((lv, fi, lk))
    if not out:
        raise Bad(f"{path}: no points")
    return out


def lockmodel(sweep, lr, out):
    """Locked region of the model sweep at each corner, with the lock-range runs' points on it."""
    lock_max, band_edges = lock_row()
    model = read_sweep(sweep)
    tran = {}
    for c in model:
        d = os.path.join(lr, c)
        if os.path.isdir(d):
            tran[c] = [(p[1], p[0], p[4] <= lock_max) for p in rf_points(d)]
    plt = pyplot()
    cs = [c for c in CORNERS if c in model] + sorted(c for c in model if c not in CORNERS)
    fig, ax = plt.subplots(1, len(cs), figsize=(2.2 * len(cs) + 0.6, 2.8), sharey=True, squeeze=False)
    for a, c in zip(ax[0], cs):
        p = np.array(model[c])
        a.scatter(p[:, 1] / 1e9, p[:, 0], c=np.where(p[:, 2] > 0, "tab:green", "0.85"), s=2, lw=0)
        for lv, fi, ok in tran.get(c, []):
            a.plot(fi / 1e9, lv + 1.2, marker="o" if ok else "x", ms=3.5, color="k", mfc="k" if ok else "none")
        for e in band_edges:
            a.axvline(e / 1e9, color="grey", lw=0.8, ls="--")
        a.set(title=c, xlabel="f_in (GHz)")
    ax[0][0].set(ylabel="carrier (dBm)")
    fig.suptitle("Lock: model (green locked) and transistor rf runs at -3 dBm, drawn just above (o locked, x slipping)", fontsize=8)
    save(fig, out)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    sub = ap.add_subparsers(dest="what", required=True)
    p = sub.add_parser("band", help="Pout and PAE across the band from make lockrange's folders")
    p.add_argument("lr", help="LR of make lockrange, holding one folder a corner")
    p.add_argument("out")
    p = sub.add_parser("wake", help="wake-up waveform from one wake run's folder")
    p.add_argument("run", help="the run's folder, holding wake_wave.txt, run.log and post.log")
    p.add_argument("out")
    p = sub.add_parser("lockmodel", help="model sweep CSV against the lock-range runs")
    p.add_argument("sweep", help="CSV of make model-sweep: corner, in_dbm, f_in_hz, locked (0/1), ...")
    p.add_argument("lr", help="LR of make lockrange")
    p.add_argument("out")
    a = ap.parse_args()
    try:
        if a.what == "band":
            band(a.lr, a.out)
        elif a.what == "wake":
            wake(a.run, a.out)
        else:
            lockmodel(a.sweep, a.lr, a.out)
    except Bad as e:
        sys.exit(f"plots: {e}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""The core extracted one device a finger (Magic's netlist) against the merged one, from make perfinger's runs."""
import argparse
import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lockrange import Bad, figure as figures  # noqa: E402

RF_FIGS = [("pout_dbm", "Pout", "dBm"), ("drift_deg", "drift", "deg"), ("s11_db", "S11", "dB"),
           ("tail_ma", "tail", "mA")]


def figure(path, name, count=1):
    """The count numbers of the one line 'name = ...' in path; one number as a float."""
    v = figures(path, name, count)
    return v if count > 1 else v[0]


def read_netlist(d, corner, fins):
    """f_free (Hz) and {fin: {figure: value}} of one netlist's freerun and rf runs under folder d."""
    fr = os.path.join(d, "freerun", "spec", "freerun", corner, "run.log")
    f_free = figure(fr, "fosc_ghz") * 1e9
    runs = sorted(glob.glob(os.path.join(d, "rf", "spec", "rf", f"{corner}_fin_*", "")))
    rf = {}
    for r in runs:
        fin = figure(os.path.join(r, "run.log"), "rf_bench", 4)[0]
        near = [f for f in fins if abs(f - fin) <= 1e3]
        if len(near) != 1 or near[0] in rf:
            raise Bad(f"{r}: an rf run at {fin:.6g} Hz, not one of each of {fins}")
        rf[near[0]] = {n: figure(os.path.join(r, "post.log"), n) for n, *_ in RF_FIGS}
    if len(rf) != len(fins):
        raise Bad(f"{d}: rf runs at {sorted(rf)}, not at each of {fins}")
    return f_free, rf


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("merged", help="make perfinger's folder of the merged netlist (freerun/, rf/)")
    ap.add_argument("perfinger", help="its folder of Magic's one-device-a-finger netlist")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--fin", required=True, help="the rf runs' fin, Hz, comma-separated")
    ap.add_argument("--max-df-mhz", type=float, default=10.0)
    ap.add_argument("--max-dpout-db", type=float, default=0.2)
    a = ap.parse_args()
    try:
        fins = sorted(float(x) for x in a.fin.split(","))
        fm, rm = read_netlist(a.merged, a.corner, fins)
        fp, rp = read_netlist(a.perfinger, a.corner, fins)
    except (Bad, ValueError) as e:
        sys.exit(f"perfinger: {e}")
    rows = [["figure", "fin GHz", "merged", "per finger", "per finger - merged"],
            ["f_free GHz", "-", f"{fm / 1e9:.4f}", f"{fp / 1e9:.4f}", f"{(fp - fm) / 1e6:+.1f} MHz"]]
    for n, label, unit in RF_FIGS:
        for f in fins:
            x, y = rm[f][n], rp[f][n]
            rows.append([f"{label} {unit}", f"{f / 1e9:.4f}", f"{x:.3f}", f"{y:.3f}",
                         f"{y - x:+.3f} {'dB' if unit == 'dBm' else unit}"])
    w = [max(len(r[k]) for r in rows) for k in range(5)]
    for r in rows:
        print("  ".join(x.ljust(w[k]) for k, x in enumerate(r)).rstrip())
    df = abs(fp - fm) / 1e6
    dp = max(abs(rp[f]["pout_dbm"] - rm[f]["pout_dbm"]) for f in fins)
    print(f"perfinger_df_mhz = {df:.4g}")
    print(f"perfinger_dpout_db = {dp:.4g}")
    over = []
    if df > a.max_df_mhz:
        over.append(f"f_free differs by {df:.1f} MHz (limit {a.max_df_mhz:g})")
    if dp > a.max_dpout_db:
        over.append(f"Pout differs by up to {dp:.3f} dB (limit {a.max_dpout_db:g})")
    if over:
        sys.exit("perfinger: " + "; ".join(over))
    print(f"perfinger: within {a.max_df_mhz:g} MHz of f_free and {a.max_dpout_db:g} dB of Pout")


if __name__ == "__main__":
    main()

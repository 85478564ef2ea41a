#!/usr/bin/env python3
"""rfpost: every figure of the rf bench, from the waveforms that rf.sp wrote in $SIGNOFF_DIR."""
import os

import numpy as np

from waves import crossings, fail, integral, mean, read_wrdata, run_log_values, window

WHO = "rfpost"
RUN = ("src", "outp", "outn", "inp", "inn", "vt", "s3", "s4", "vgt", "st")
WIN = ("rfi", "rfo", "vdd", "idd", "iref", "il1", "il2", "icf", "itail")


def rising(t, v, t0, t1):
    """Times of rising zero crossings in [t0, t1), linearly interpolated."""
    tc = crossings(t, v, 0.0, rising=True)
    return tc[(tc >= t0) & (tc < t1)]


def drift(t, vdo, vin, nwin, t1):
    """Excursion of the output-to-input phase in degrees, pairing the n-th rising crossings of each."""
    tin = rising(t, vin, 0.0, t[-1])
    if len(tin) < 20:
        fail(WHO, "the input has too few crossings")
    fin = (len(tin) - 1) / (tin[-1] - tin[0])
    per = 1.0 / fin
    t1 = t1 - per / 4
    t0 = t1 - nwin * per
    ti = rising(t, vin, t0, t1)
    if len(ti) < 10:
        fail(WHO, "fewer than 10 input crossings in the window")
    # lag of the output crossing nearest the first input crossing
    near = rising(t, vdo, ti[0] - 2 * per, ti[0] + 2 * per)
    if len(near) == 0:
        fail(WHO, "the output has no crossing near the window's start")
    lag = near[np.argmin(np.abs(near - ti[0]))] - ti[0]
    # output crossings half a period either side of the input's, shifted by the lag: edges far from a
    # locked output's crossings, wherever the input's fall against the window
    to = rising(t, vdo, ti[0] + lag - per / 2, ti[-1] + lag + per / 2)
    if len(to) != len(ti):
        return 360.0 * abs(len(to) - len(ti)), len(ti)
    ph = (to - ti) * fin * 360.0
    return float(ph.max() - ph.min()), len(ti)


def fourier(t, v, f, t0, t1):
    """Complex amplitude of v at f over [t0, t1]."""
    wt = 2 * np.pi * f * t
    return complex(integral(t, v * np.cos(wt), t0, t1), integral(t, v * np.sin(wt), t0, t1))


def phasor(t, v, f, t0, t1):
    """Peak phasor of v at f over [t0, t1]: v = |V| cos(2 pi f t + arg V)."""
    tt, vv = window(t, v, t0, t1)
    return complex(2.0 * np.trapezoid(vv * np.exp(-2j * np.pi * f * tt), tt) / (t1 - t0))


def period_mins(t, v, t0, per, n):
    """Lowest value of v in each of n periods from t0."""
    return np.array([window(t, v, t0 + k * per, t0 + (k + 1) * per)[1].min() for k in range(n)])


def db10(x, what):
    if not x > 0:
        fail(WHO, f"{what} is {x:.4g}, not a positive power ratio")
    return 10 * np.log10(x)


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    nwin, t1 = run_log_values(d, "rf_window", WHO, 2)
    fin, vsup, pin, z0 = run_log_values(d, "rf_bench", WHO, 4)
    nwin = int(round(nwin))
    if nwin < 10:
        fail(WHO, f"the window holds {nwin} periods")
    t, vr = read_wrdata(os.path.join(d, "rf_run.txt"), len(RUN), WHO, paired=False)
    tw, vw = read_wrdata(os.path.join(d, "rf_win.txt"), len(WIN), WHO, paired=False)
    r = dict(zip(RUN, vr))
    w = dict(zip(WIN, vw))
    if len(t) < 100:
        fail(WHO, "rf_run.txt has too few points")

    # the window file holds the run's own last points
    i0 = int(np.searchsorted(t, tw[0]))
    if i0 >= len(t) or len(t) - i0 != len(tw) or np.any(t[i0:] != tw):
        fail(WHO, "rf_win.txt does not hold the last points of rf_run.txt")
    for k in ("src", "outp", "outn"):
        w[k] = r[k][i0:]

    dr, cycles = drift(t, r["outp"] - r["outn"], r["src"], nwin, t1)

    per = 1.0 / fin
    t0 = t1 - nwin * per
    # output, supply, efficiency
    pl = mean(tw, w["rfo"] ** 2 / z0, t0, t1)
    idd = mean(tw, w["idd"], t0, t1)
    if idd == 0:
        fail(WHO, "the supply current reads zero")
    # into balun_out at outp and outn, ct at vdd: L1 and CF in at outp, L2 and CF out at outn
    pbal = (w["outp"] - w["vdd"]) * (w["il1"] + w["icf"]) - (w["outn"] - w["vdd"]) * (w["il2"] + w["icf"])
    pbo = mean(tw, pbal, t0, t1)
    # S11: incident and reflected waves at the source port, fundamental
    irs = (w["src"] - w["rfi"]) / z0
    a1 = fourier(tw, w["rfi"] + z0 * irs, fin, t0, t1)
    b1 = fourier(tw, w["rfi"] - z0 * irs, fin, t0, t1)
    # third harmonic at the load
    h1 = fourier(tw, w["rfo"], fin, t0, t1)
    h3 = fourier(tw, w["rfo"], 3 * fin, t0, t1)
    p3 = abs(phasor(tw, w["rfo"], 3 * fin, t0, t1)) ** 2 / (2 * z0)
    # lock phase and drain swing: the differential drain's fundamental against the source's
    vd1 = phasor(t, r["outp"] - r["outn"], fin, t0, t1)
    vs1 = phasor(t, r["src"], fin, t0, t1)
    if abs(vs1) == 0:
        fail(WHO, "the source has no fundamental in the window")
    # stress over the whole run
    vds = max(np.max(np.abs(r["outp"] - r["vt"])), np.max(np.abs(r["outn"] - r["vt"])),
              np.max(np.abs(r["outp"] - r["s3"])), np.max(np.abs(r["outn"] - r["s4"])))
    vgd = max(np.max(np.abs(r["outp"] - r["outn"])), np.max(np.abs(r["inp"] - r["outp"])),
              np.max(np.abs(r["inn"] - r["outn"])))
    vgs = max(np.max(np.abs(r["outn"] - r["vt"])), np.max(np.abs(r["outp"] - r["vt"])))
    # M5, thin oxide: drain vt, gate vgt, source st
    m5 = max(np.max(np.abs(r["vt"] - r["st"])), np.max(np.abs(r["vgt"] - r["vt"])),
             np.max(np.abs(r["vgt"] - r["st"])))
    ihr = float(window(tw, w["vdd"] - w["iref"], t0, t1)[1].min())
    # tail current: out of the core's vsst pin into VTG
    tail = mean(tw, w["itail"], t0, t1)
    if not tail > 0:
        fail(WHO, f"the tail current through VTG reads {tail * 1e3:.4g} mA, not positive")
    # drain trough
    trough = min(period_mins(tw, w["outp"], t0, per, nwin).mean(),
                 period_mins(tw, w["outn"], t0, per, nwin).mean())

    fig = {
        "pout_dbm": db10(pl / 1e-3, "the load power in mW"),
        "pae_pct": (pl - pin) / (-idd * vsup) * 100,
        "pdc_mw": -idd * vsup * 1e3,
        "s11_db": db10(abs(b1) ** 2 / abs(a1) ** 2 if a1 else 0.0, "|b1/a1|^2"),
        "hd3_dbc": db10(abs(h3) ** 2 / abs(h1) ** 2 if h1 else 0.0, "|h3/h1|^2"),
        "hd3_dbm": db10(p3 / 1e-3, "the load's third-harmonic power in mW"),
        "balun_loss_db": db10(pbo / pl, "the balun's input over output power"),
        "vds_peak_v": vds,
        "vgd_peak_v": vgd,
        "vgs_peak_v": vgs,
        "m5_vmax_v": m5,
        "idd_ma": -idd * 1e3,
        "iref_headroom_v": ihr,
        "tail_ma": tail * 1e3,
        "trough_v": trough,
        "vd1_v": abs(vd1),
        "lock_phase_deg": float(np.degrees(np.angle(vd1 / vs1))),
    }
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    print(f"drift_deg = {dr:.4g}")
    print(f"rf_cycles = {cycles}")


if __name__ == "__main__":
    main()

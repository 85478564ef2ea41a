#!/usr/bin/env python3
"""model_fit: the real-number model's parameters at one corner, from the model bench's block runs."""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from waves import crossings, mean, read_wrdata, run_log_values, window  # noqa: E402

WHO = "model_fit"
NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
LOCK_MAX_DEG = 36.0     # the lock row's drift bound: a block run past it is not locked
SETTLE = 0.02           # bias settled within 2 % (doc/design.md, Wake-up sequence)
DT_S = 100e-12          # the model's step (model/purl_lock_model.sv)
WL_DT_MAX = 0.25        # w_L DT at -3 dBm: Euler stays monotone up to +9 dBm injected
PD_FLOOR_A = -0.1e-6    # pdown's transient reads zero within about 0.03 uA below 85 C


class Bad(Exception):
    pass


def fail(why):
    sys.exit(f"{WHO}: {why}")


def figure(path, name):
    """The number of the one line 'name = number' in path."""
    if not os.path.isfile(path):
        raise Bad(f"{path} is missing")
    with open(path, errors="replace") as f:
        lines = [ln for ln in f.read().splitlines() if re.match(rf"^{name}\s*=", ln)]
    if len(lines) != 1:
        raise Bad(f"{path}: {len(lines)} '{name}' lines, not 1")
    m = re.match(rf"^{name}\s*=\s*{NUM}\s*$", lines[0])
    if not m or not math.isfinite(float(m.group(1))):
        raise Bad(f"{path}: '{lines[0]}' does not parse")
    return float(m.group(1))


def wrap_deg(x):
    return (x + 180.0) % 360.0 - 180.0


def phasor(t, v, t0, t1):
    """Peak phasor of v at 1 / (t1 - t0) over the one period [t0, t1]."""
    tt, vv = window(t, v, t0, t1)
    return complex(2.0 * np.trapezoid(vv * np.exp(-2j * np.pi * (tt - t0) / (t1 - t0)), tt) / (t1 - t0))


def freerun(d):
    """f_free (Hz), oscillator swing A (V, differential drain fundamental), Pout (W) and tau_osc (s)."""
    f_free = figure(os.path.join(d, "run.log"), "fosc_ghz") * 1e9
    t_en, t_end = run_log_values(d, "freerun_times", WHO, 2)
    t, (outp, outn, rfo) = read_wrdata(os.path.join(d, "freerun_wave.txt"), 3, WHO, paired=False)
    vdo = outp - outn
    tc = crossings(t, vdo, 0.0, rising=True)
    tc = tc[tc > t_en]
    if len(tc) < 40:
        raise Bad(f"{d}: {len(tc)} rising crossings of the drains after tail enable, fewer than 40")
    env = np.array([abs(phasor(t, vdo, a, b)) for a, b in zip(tc[:-1], tc[1:])])
    tk = 0.5 * (tc[:-1] + tc[1:])
    last = tc >= t_end - 40e-9
    if last.sum() < 20:
        raise Bad(f"{d}: fewer than 20 periods in the last 40 ns")
    k0 = int(np.argmax(last))
    a_fin = float(env[k0:].mean())
    t_a, t_b = tc[k0], tc[-1]
    pout = mean(t, rfo ** 2 / 50.0, t_a, t_b)
    if np.ptp(env[k0:]) > 0.05 * a_fin:
        raise Bad(f"{d}: the swing still moves by more than 5 % in the last 40 ns")

    def first(level):
        k = np.nonzero(env >= level)[0]
        if len(k) == 0 or k[0] == 0:
            raise Bad(f"{d}: the swing never rises through {level:.3g} V")
        k = k[0]
        return tk[k - 1] + (level - env[k - 1]) * (tk[k] - tk[k - 1]) / (env[k] - env[k - 1])

    t50, t90 = first(0.5 * a_fin), first(0.9 * a_fin)
    # first order: 50 % to 90 % of the final swing takes tau ln 5
    return f_free, a_fin, pout, (t90 - t50) / math.log(5.0)


def rf_point(d):
    """fin (Hz), lock phase (deg), drain swing (V), supply current (A) and balun loss (dB) of a locked rf run."""
    fin = run_log_values(d, "rf_bench", WHO, 4)[0]
    post = os.path.join(d, "post.log")
    drift = figure(post, "drift_deg")
    if drift > LOCK_MAX_DEG:
        raise Bad(f"{d}: not locked at {fin:.6g} Hz (drift {drift:.4g} deg)")
    return (fin, figure(post, "lock_phase_deg"), figure(post, "vd1_v"), figure(post, "idd_ma") * 1e-3,
            figure(post, "balun_loss_db"))


def biasstep(d):
    """tau_bias (s), and the supply current (A) with the bias settled and with the injection on."""
    t_bias, t_inj, t_end = run_log_values(d, "biasstep_times", WHO, 3)
    t, (vgt, vbinj, idd) = read_wrdata(os.path.join(d, "biasstep.txt"), 3, WHO, paired=False)
    taus = []
    for name, v in (("vgt", vgt), ("vbinj", vbinj)):
        fin = mean(t, v, t_inj - 40e-9, t_inj)
        if not fin > 0.1:
            raise Bad(f"{d}: {name} settles at {fin:.4g} V, not a bias")
        on = (t >= t_bias) & (t <= t_inj)
        out = np.nonzero(on & (np.abs(v - fin) > SETTLE * fin))[0]
        if len(out) == 0:
            raise Bad(f"{d}: {name} never outside 2 % of its final value after bias_en")
        t_set = t[out[-1]]
        if t_set > t_inj - 100e-9 or abs(np.interp(t_inj - 100e-9, t, v) - fin) > 0.1 * SETTLE * fin:
            raise Bad(f"{d}: {name} not settled 100 ns before inj_en")
        # first order: within 2 % after tau ln 50
        taus.append((t_set - t_bias) / math.log(1.0 / SETTLE))
    i_bias = -mean(t, idd, t_inj - 41e-9, t_inj - 1e-9)
    i_inj = -mean(t, idd, t_end - 40e-9, t_end)
    return max(taus), i_bias, i_inj


def fit(d):
    """Every parameter of the model from the block runs in folder d, as a dict."""
    f_free, a_osc, p_free, tau_osc = freerun(os.path.join(d, "freerun"))
    f0, ph0, _, _, _ = rf_point(os.path.join(d, "rf_ffree"))
    f1, ph1, a1, i_lock, loss = rf_point(os.path.join(d, "rf_2p40"))
    tau_bias, i_bias, i_inj = biasstep(os.path.join(d, "biasstep"))
    i_pd = figure(os.path.join(d, "pdown", "run.log"), "ipd_ua") * 1e-6
    if abs(f0 - f_free) > 1e3:
        raise Bad(f"the reference rf run is at {f0:.6g} Hz, not at f_free {f_free:.6g} Hz")
    # Adler, locked: sin(phi) = dw / w_L, phi the injection's phase against the oscillator's, which
    # is the drains' phase against the input's, less the reference run's, with its sign reversed
    phi = -math.radians(wrap_deg(ph1 - ph0))
    dw = 2 * math.pi * (f1 - f_free)
    if dw == 0 or math.sin(phi) == 0 or (dw > 0) != (math.sin(phi) > 0) or abs(phi) >= math.pi / 2:
        raise Bad(f"lock phase {math.degrees(phi):.4g} deg at {(f1 - f_free) / 1e6:.4g} MHz from f_free "
                  "is not on Adler's stable branch")
    w_l = dw / math.sin(phi)
    if w_l * DT_S > WL_DT_MAX:
        raise Bad(f"w_L {w_l:.4g} rad/s: w_L DT {w_l * DT_S:.3g} past {WL_DT_MAX} for the model's step")
    # locked at phase phi, the injection adds K cos(phi) of the oscillator's swing
    k_inj = (a1 / a_osc - 1.0) / math.cos(phi)
    if not 0.0 <= k_inj < 1.0:
        raise Bad(f"the locked swing at {f1 / 1e9:.4g} GHz, {a1:.4g} V, against the free-running "
                  f"{a_osc:.4g} V gives K {k_inj:.4g}, not within 0 to 1")
    # drain load: the free-running fundamental against the power into the balun
    r_d = a_osc ** 2 / (2 * p_free * 10 ** (loss / 10))
    if not (tau_osc > 0 and tau_bias > 0 and PD_FLOOR_A < i_pd < i_bias < i_inj < i_lock and r_d > 0):
        raise Bad(f"a time constant, a current or the load is out of order: tau_osc {tau_osc:.4g} s, "
                  f"tau_bias {tau_bias:.4g} s, currents {i_pd:.4g} < {i_bias:.4g} < {i_inj:.4g} < "
                  f"{i_lock:.4g} A, R_d {r_d:.4g} ohm")
    return {
        "F_FREE_HZ": (f_free, "freerun: fosc_ghz"),
        "A_OSC_V": (a_osc, "freerun: differential drain fundamental, last 40 ns"),
        "TAU_OSC_S": (tau_osc, "freerun: 50 % to 90 % of the swing over ln 5"),
        "PH_REF_DEG": (ph0, "rf at f_free: drain against input phase"),
        "K_INJ": (k_inj, f"rf at {f1 / 1e9:.4g} GHz: (locked drain swing over A_OSC_V, less 1) over cos(phi)"),
        "W_L_RAD_S": (w_l, f"rf at {f1 / 1e9:.4g} GHz: 2 pi (f_in - f_free) / sin(phi)"),
        "LOSS_DB": (loss, f"rf at {f1 / 1e9:.4g} GHz: balun_loss_db"),
        "R_D_OHM": (r_d, "freerun: A_OSC_V^2 / 2 over the power into the balun"),
        "TAU_BIAS_S": (tau_bias, "biasstep: slower of vgt, vbinj to 2 % over ln 50"),
        "I_PD_A": (i_pd, "pdown at 85 C, no carrier: ipd_ua"),
        "I_BIAS_A": (i_bias, "biasstep: bias settled, reference included"),
        "I_INJ_A": (i_inj, "biasstep: bias and injection on, no carrier"),
        "I_LOCK_A": (i_lock, f"rf at {f1 / 1e9:.4g} GHz: idd_ma"),
    }


def svh(params, corner):
    lines = [f"// Generated by model/model_fit.py from the model bench's block runs at {corner}; "
             "do not edit (make model-params)."]
    for k, (v, src) in params.items():
        lines.append(f"localparam real {k} = {v:.9g};  // {src}")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 4:
        fail("usage: model_fit.py RUN_FOLDER CORNER OUT.svh")
    d, corner, out = sys.argv[1:]
    try:
        p = fit(d)
    except Bad as e:
        fail(str(e))
    with open(out, "w") as f:
        f.write(svh(p, corner))
    for k, (v, _) in p.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()

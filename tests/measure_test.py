#!/usr/bin/env python3
"""measure_test: known-answer tests of the benches' post scripts on synthetic waveforms."""
import csv
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RFPOST = os.path.join(ROOT, "benches", "rfpost.py")
WAKEPOST = os.path.join(ROOT, "benches", "wakepost.py")
TAILPOST = os.path.join(ROOT, "benches", "tailpost.py")
MERGE = os.path.join(ROOT, "layout", "merge_fingers.py")
LOCKRANGE = os.path.join(ROOT, "benches", "lockrange.py")
RUNFIGS = os.path.join(ROOT, "benches", "runfigs.py")
DATASHEET = os.path.join(ROOT, "doc", "datasheet.py")
PLOTS = os.path.join(ROOT, "doc", "plots.py")
PERFINGER = os.path.join(ROOT, "benches", "perfinger.py")
PENDING = os.path.join(ROOT, "signoff", "pending")
FIG = re.compile(r"^(\w+) = (\S+)\s*$")
TESTS = []


def test(f):
    TESTS.append(f)
    return f


def grid(t_end, h_min, h_max, seed):
    """Time points with uneven steps, as a simulator takes them, from 0 to t_end."""
    rng = np.random.default_rng(seed)
    h = rng.uniform(h_min, h_max, int(2 * t_end / h_min) + 10)
    t = np.concatenate(([0.0], np.cumsum(h)))
    t = t[t < t_end - h_min / 2]
    return np.append(t, t_end)


def wrdata(t, cols, paired):
    """Text of a wrdata file: time once (wr_singlescale) or before every value."""
    a = [t]
    for c in cols:
        a += [t, c] if paired else [c]
    if paired:
        a = a[1:]
    return "\n".join(" ".join(f"{x:.10e}" for x in row) for row in np.column_stack(a)) + "\n"


def run(script, files):
    """Run a post script on the given files in a fresh folder: exit code, figures, stderr."""
    with tempfile.TemporaryDirectory(prefix="measure_test.") as d:
        for name, text in files.items():
            if text is not None:
                with open(os.path.join(d, name), "w") as f:
                    f.write(text)
        env = dict(os.environ, SIGNOFF_DIR=d, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
        p = subprocess.run([sys.executable, script], cwd=ROOT, env=env, capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        m = FIG.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return p.returncode, figs, p.stderr.strip()


def near(figs, name, want, tol):
    if name not in figs:
        raise AssertionError(f"{name} not printed")
    got = figs[name]
    if not abs(got - want) <= tol:
        raise AssertionError(f"{name} = {got:.6g}, want {want:.6g} +- {tol:.3g}")
    return f"{name} = {got:.6g} (want {want:.6g} +- {tol:.3g})"


def ok(rc, figs, err):
    if rc != 0:
        raise AssertionError(f"exit {rc}: {err}")
    return figs


def refused(rc, figs, err):
    if rc == 0:
        raise AssertionError("exit 0 on bad input")
    if figs:
        raise AssertionError(f"printed {sorted(figs)} on bad input")
    return f"exit {rc}: {err.splitlines()[-1] if err else '(no message)'}"


# ---- the rf bench: rf_run.txt, rf_win.txt and run.log as rf.sp writes them ----
FIN = 2.44e9
NWIN = 100
T1 = 60e-9
VSUP = 1.5
PIN = 1e-3 * 10 ** (-3 / 10)
Z0 = 50.0
T0 = T1 - NWIN / FIN
W = 2 * np.pi * FIN


def rf_case(r_in=100.0, a1=1.0, a3=0.1, i0=25e-3, loss_db=1.3, vd=0.5, vd2=0.6, phase=None,
            itail=20e-3, vt=0.2, vgt=0.8, st=0.05, seed=1, cf_share=0.047, a2=0.0, a5=0.0, in_ph=0.0):
    """Synthetic rf waveforms with known figures in the window and other values before it.

    The drains deliver the load power x 10^(loss_db / 10), cf_share of it into CF's branch and the rest
    into L1 and L2; both branches also carry a reactive current, which delivers nothing.
    """
    t = grid(T1, 2e-12, 8e-12, seed)
    win = t >= T0
    k = np.where(win, 1.0, 2.0)  # before the window every swing and current is doubled
    ph = np.zeros_like(t) if phase is None else phase(t)
    s = np.sin(W * t + in_ph)
    vsa = 2 * np.sqrt(2 * Z0 * PIN)
    src = vsa * s
    rfi = src * r_in / (r_in + Z0)
    rfo = k * (a1 * np.sin(W * t + 0.4) + a2 * np.sin(2 * W * t + 0.9) + a3 * np.sin(3 * W * t + 1.1)
               + a5 * np.sin(5 * W * t + 0.3))
    pl = (a1 ** 2 + a2 ** 2 + a3 ** 2 + a5 ** 2) / (2 * Z0)
    pd = pl * 10 ** (loss_db / 10)
    il = 2 * (1 - cf_share) * pd / (vd + vd2)
    icf = 2 * cf_share * pd / (vd + vd2)
    so = np.sin(W * t + 0.7 + ph)
    co = np.cos(W * t + 0.7 + ph)
    outp = VSUP + k * vd * so
    outn = VSUP - k * vd2 * so
    il1 = k * il * (so - 3 * co)
    il2 = k * il * (so - 3 * co)
    c2 = np.cos(2 * W * t)
    r = {
        "src": src, "outp": outp, "outn": outn,
        "inp": 0.6 + 0.3 * s, "inn": 0.6 - 0.3 * s,
        "vt": np.where(win, vt, vt + 0.3) + 0.05 * c2, "s3": 0.05 + 0 * t, "s4": 0.05 + 0 * t,
        "vgt": vgt + 0 * t, "st": st + 0 * t,
    }
    w = {
        "rfi": rfi, "rfo": rfo, "vdd": VSUP + 0 * t, "idd": -k * i0 * (1 + 0.2 * c2),
        "iref": VSUP - np.where(t > T0 - 1e-9, 0.7 + 0.05 * np.cos(W * t), 0.3), "il1": il1, "il2": il2,
        "icf": k * icf * (so + 10 * co), "itail": k * itail * (1 + 0.3 * c2),
    }
    return t, r, w


def rf_files(case, log=None, swap=False, drop=None):
    t, r, w = case
    r = dict(r)
    if swap:
        vdo = r["outp"] - r["outn"]
        r["src"], r["outp"], r["outn"] = vdo, VSUP + r["src"] / 2, VSUP - r["src"] / 2
    i0 = int(np.searchsorted(t, T0)) - 1
    run_cols = [r[k] for k in ("src", "outp", "outn", "inp", "inn", "vt", "s3", "s4", "vgt", "st")]
    win = ("rfi", "rfo", "vdd", "idd", "iref", "il1", "il2", "icf", "itail")
    win_cols = [w[k][i0:] for k in win if k != drop]
    if log is None:
        log = f"rf_window = {NWIN} {T1!r}\nrf_bench = {FIN!r} {VSUP!r} {PIN!r} {Z0!r}\n"
    return {
        "rf_run.txt": wrdata(t, run_cols, paired=False),
        "rf_win.txt": wrdata(t[i0:], win_cols, paired=False),
        "run.log": "Note: synthetic\n" + log,
    }


def rf(**kw):
    return ok(*run(RFPOST, rf_files(rf_case(**kw))))


@test
def rf_pout_pdc_pae_hd3():
    f = rf(a1=1.0, a3=0.1, i0=25e-3)
    pl = (1.0 + 0.01) / 100
    return "; ".join([
        near(f, "pout_dbm", 10 * np.log10(pl / 1e-3), 0.02),
        near(f, "pdc_mw", 37.5, 0.05),
        near(f, "idd_ma", 25.0, 0.03),
        near(f, "pae_pct", (pl - PIN) / 37.5e-3 * 100, 0.1),
        near(f, "hd3_dbc", -20.0, 0.1),
    ])


@test
def rf_hd3_other_level():
    f = rf(a1=0.8, a3=0.02)
    return near(f, "hd3_dbc", 20 * np.log10(0.02 / 0.8), 0.1)


@test
def rf_balun_loss():
    return near(rf(loss_db=1.3), "balun_loss_db", 1.3, 0.02)


@test
def rf_balun_loss_3db():
    return near(rf(loss_db=3.0, vd=0.4, vd2=0.7), "balun_loss_db", 3.0, 0.02)


@test
def rf_balun_loss_counts_cf():
    """30 % into CF's branch: CF left out reads 1.55 dB low, counted twice 1.14 dB high."""
    return near(rf(loss_db=1.5, cf_share=0.3, vd=0.7, vd2=0.4), "balun_loss_db", 1.5, 0.02)


@test
def rf_balun_loss_cf_only():
    return near(rf(loss_db=2.0, cf_share=1.0), "balun_loss_db", 2.0, 0.02)


@test
def rf_hd3_dbm():
    """2nd and 5th harmonics beside the 3rd: a swapped harmonic or a factor of 2 reads 3 dB off or more."""
    f = rf(a1=1.0, a2=0.3, a3=0.05, a5=0.2)
    return "; ".join([
        near(f, "hd3_dbm", 10 * np.log10(0.05 ** 2 / (2 * Z0) / 1e-3), 0.05),
        near(f, "hd3_dbc", 20 * np.log10(0.05), 0.05),
    ])


@test
def rf_hd3_dbm_other_level():
    f = rf(a1=0.8, a2=0.02, a3=0.2, a5=0.01)
    return near(f, "hd3_dbm", 10 * np.log10(0.2 ** 2 / (2 * Z0) / 1e-3), 0.05)


@test
def rf_s11_100_ohm():
    return near(rf(r_in=100.0), "s11_db", 20 * np.log10(1 / 3), 0.1)


@test
def rf_s11_25_ohm():
    return near(rf(r_in=25.0), "s11_db", 20 * np.log10(1 / 3), 0.1)


@test
def rf_s11_150_ohm():
    return near(rf(r_in=150.0), "s11_db", 20 * np.log10(0.5), 0.1)


@test
def rf_iref_headroom_in_window():
    return near(rf(), "iref_headroom_v", 0.65, 0.002)


@test
def rf_tail_current():
    return near(rf(itail=20e-3), "tail_ma", 20.0, 0.02)


@test
def rf_tail_current_other_level():
    return near(rf(itail=31e-3), "tail_ma", 31.0, 0.03)


@test
def rf_refuses_tail_current_reversed():
    return refused(*run(RFPOST, rf_files(rf_case(itail=-20e-3))))


@test
def rf_trough_lower_drain():
    f = rf(vd=0.5, vd2=0.6)
    return near(f, "trough_v", VSUP - 0.6, 0.005)


@test
def rf_trough_other_drain():
    f = rf(vd=0.7, vd2=0.3)
    return near(f, "trough_v", VSUP - 0.7, 0.005)


@test
def rf_lock_phase_and_drain_swing():
    f = rf(vd=0.5, vd2=0.6)
    return "; ".join([near(f, "lock_phase_deg", np.degrees(0.7), 0.2), near(f, "vd1_v", 1.1, 0.005)])


@test
def rf_lock_phase_lagging():
    f = rf(vd=0.9, vd2=0.9, phase=lambda t: -1.5 + 0 * t)
    return "; ".join([near(f, "lock_phase_deg", np.degrees(-0.8), 0.2), near(f, "vd1_v", 1.8, 0.01)])


@test
def rf_lock_phase_swapped():
    f = ok(*run(RFPOST, rf_files(rf_case(), swap=True)))
    vsa = 2 * np.sqrt(2 * Z0 * PIN)
    return "; ".join([near(f, "lock_phase_deg", -np.degrees(0.7), 0.2), near(f, "vd1_v", vsa, 0.003)])


def spiked(**spike):
    """The default case with one point before the window set to the given values."""
    t, r, w = rf_case()
    k = int(np.searchsorted(t, 3e-9))
    for name, v in spike.items():
        r[name][k] = v
    return ok(*run(RFPOST, rf_files((t, r, w))))


@test
def rf_stress_vds_outn_s4():
    return near(spiked(outn=3.1, s4=0.0, vt=0.2, inn=0.6, outp=1.5), "vds_peak_v", 3.1, 1e-6)


@test
def rf_stress_vds_outp_s3():
    return near(spiked(outp=3.2, s3=0.0, vt=0.2, inp=0.6, outn=1.5), "vds_peak_v", 3.2, 1e-6)


@test
def rf_stress_vgd_inn_outn():
    return near(spiked(inn=-1.5, outn=1.5, outp=1.5), "vgd_peak_v", 3.0, 1e-6)


@test
def rf_stress_vgd_inp_outp():
    return near(spiked(inp=-1.6, outp=1.5, outn=1.5), "vgd_peak_v", 3.1, 1e-6)


@test
def rf_stress_vgs_outn_vt():
    return near(spiked(vt=-1.5, outn=1.5, outp=1.5), "vgs_peak_v", 3.0, 1e-6)


@test
def rf_m5_vmax_quiet():
    return near(rf(vt=0.2, vgt=0.8, st=0.05), "m5_vmax_v", 0.8 - 0.05, 1e-6)


@test
def rf_m5_vmax_vds():
    return near(spiked(vt=1.6, vgt=0.8, st=0.05), "m5_vmax_v", 1.55, 1e-6)


@test
def rf_m5_vmax_vgd():
    return near(spiked(vt=-0.7, vgt=0.8, st=-0.1), "m5_vmax_v", 1.5, 1e-6)


@test
def rf_m5_vmax_vgs():
    return near(spiked(vgt=1.4, vt=0.7, st=-0.05), "m5_vmax_v", 1.45, 1e-6)


def lock_phase(kind):
    tw = T0 + 10e-9
    if kind == "fixed":
        return None
    if kind == "wander":
        return lambda t: np.radians(10.0) * np.sin(2 * np.pi * t / 20e-9)
    if kind == "slip":
        return lambda t: 2 * np.pi * np.clip((t - tw) / 15e-9, 0.0, 1.0)
    raise ValueError(kind)


@test
def drift_locked():
    return near(rf(phase=lock_phase("fixed")), "drift_deg", 0.0, 0.5)


@test
def drift_wander_20deg():
    return near(rf(phase=lock_phase("wander")), "drift_deg", 20.0, 0.6)


def edge_phase(t, side):
    """Output crossings on the window's edges, moving 4 deg across them within the window."""
    per = 2 * np.pi / W
    ramp = np.clip((t - T0) / (T1 - T0), 0.0, 1.0)
    return -W * (T1 - per / 4) - 0.7 + side * np.radians(2.0 - 4.0 * ramp)


@test
def drift_locked_on_window_edge():
    return near(rf(phase=lambda t: edge_phase(t, 1.0)), "drift_deg", 4.0, 0.6)


@test
def drift_locked_on_window_edge_other_side():
    return near(rf(phase=lambda t: edge_phase(t, -1.0)), "drift_deg", 4.0, 0.6)


def input_on_edge(side):
    """The input's rising crossings 2e-4 periods inside (side -1) or outside (+1) the window's ends, and
    the output's phase moving 0.5 deg the other way across the window: the output crossing paired with
    the input's crossing at an end falls on the far side of the window's shifted end."""
    per = 2 * np.pi / W
    in_ph = -W * (T1 - per / 4 + side * 2e-4 * per)
    ramp = lambda t: np.clip((t - T0) / (T1 - T0), 0.0, 1.0)
    return rf(in_ph=in_ph, phase=lambda t: side * np.radians(0.5) * ramp(t))


@test
def drift_input_on_window_edge_inside():
    return near(input_on_edge(-1.0), "drift_deg", 0.5, 0.1)


@test
def drift_input_on_window_edge_outside():
    return near(input_on_edge(1.0), "drift_deg", 0.5, 0.1)


@test
def drift_far_from_lock():
    """Output at 0.9 fin: about 10 of the window's 100 cycles slipped."""
    return near(rf(phase=lambda t: -0.1 * W * (t - T0)), "drift_deg", 3600.0, 400.0)


@test
def drift_one_slip():
    return near(rf(phase=lock_phase("slip")), "drift_deg", 360.0, 0.0)


@test
def drift_swapped_locked():
    f = ok(*run(RFPOST, rf_files(rf_case(phase=lock_phase("fixed")), swap=True)))
    return near(f, "drift_deg", 0.0, 0.5)


@test
def drift_swapped_wander():
    f = ok(*run(RFPOST, rf_files(rf_case(phase=lock_phase("wander")), swap=True)))
    return near(f, "drift_deg", 20.0, 0.6)


@test
def drift_swapped_slip():
    f = ok(*run(RFPOST, rf_files(rf_case(phase=lock_phase("slip")), swap=True)))
    return near(f, "drift_deg", 360.0, 0.0)


def broken_line(text, how):
    lines = text.split("\n")
    k = len(lines) // 2
    w = lines[k].split()
    if how == "short":
        w = w[:-1]
    else:
        w[2] = "1.2.3e-4"
    lines[k] = " ".join(w)
    return "\n".join(lines)


@test
def rf_refuses_missing_file():
    files = rf_files(rf_case())
    files["rf_win.txt"] = None
    return refused(*run(RFPOST, files))


@test
def rf_refuses_short_line():
    files = rf_files(rf_case())
    files["rf_run.txt"] = broken_line(files["rf_run.txt"], "short")
    return refused(*run(RFPOST, files))


@test
def rf_refuses_garbled_number():
    files = rf_files(rf_case())
    files["rf_win.txt"] = broken_line(files["rf_win.txt"], "garbled")
    return refused(*run(RFPOST, files))


@test
def rf_refuses_no_crossings():
    t, r, w = rf_case()
    for k in r:
        r[k] = 0 * t + 0.5
    return refused(*run(RFPOST, rf_files((t, r, w))))


@test
def rf_refuses_missing_tail_column():
    t, r, w = rf_case()
    files = rf_files((t, r, w))
    files["rf_win.txt"] = "\n".join(" ".join(x.split()[:-1]) for x in files["rf_win.txt"].splitlines())
    return refused(*run(RFPOST, files))


@test
def rf_refuses_missing_cf_column():
    return refused(*run(RFPOST, rf_files(rf_case(), drop="icf")))


@test
def rf_refuses_zero_tail_current():
    t, r, w = rf_case()
    w["itail"] = 0 * t
    return refused(*run(RFPOST, rf_files((t, r, w))))


@test
def rf_refuses_missing_log_line():
    files = rf_files(rf_case(), log=f"rf_window = {NWIN} {T1!r}\n")
    return refused(*run(RFPOST, files))


# ---- merge_fingers: each device as the schematic draws it, one cell's w, ng and areas with m cells ----
def cell_fingers(drain, gate, source, model, fw, l, k0):
    """Two fingers of one cell as Magic writes them: the shared drain halved, each in its own orientation."""
    return [f"X{k0} {drain} {gate} {source} vss {model} ad=1.9p pd=10.38u as=3.4p ps=20.68u w={fw} l={l} "
            "pre_layout=0",
            f"X{k0 + 1} {source} {gate} {drain} vss {model} ad=3.4p pd=20.68u as=1.9p ps=10.38u w={fw} l={l} "
            "pre_layout=0"]


def fingers_text(cells_a=13, widths=None, l_a="0.45u"):
    """13 cells of 2 fingers of A (drain b, source a), interleaved with one 2-finger cell of B, a MIM and
    a wiring capacitor."""
    lines = ["* test", ".subckt c a b g vss"]
    fa = []
    for k in range(cells_a):
        fa += cell_fingers("b", "g", "a", "sg13_hv_nmos", "10u", l_a, 2 * k)
    for k, w in (widths or {}).items():
        fa[k] = fa[k].replace("w=10u", f"w={w}")
    lines += fa[:6] + cell_fingers("a", "b", "g", "sg13_lv_nmos", "3u", "0.3u", 100) + fa[6:]
    lines += ["X200 a b g vss cap_cmim l=3u w=3u", "C0 a vss 2.5e-15", ".ends c"]
    return "\n".join(lines) + "\n"


FINGERS = fingers_text()
SCHEM = """.subckt c a b g vss
XMA b g a vss sg13_hv_nmos w=20u l=0.45u ng=2 m=13
XMB a b g vss sg13_lv_nmos w=6u l=0.3u ng=2
.ends c
"""
WANT_A = "XMA b g a vss sg13_hv_nmos w=20u l=0.45u ng=2 m=13 ad=3.8p as=6.8p pd=20.76u ps=41.36u pre_layout=0"
WANT_B = "XMB a b g vss sg13_lv_nmos w=6u l=0.3u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u pre_layout=0"


def merged(text, schem=SCHEM):
    with tempfile.TemporaryDirectory(prefix="measure_test.") as d:
        src, sch, dst = (os.path.join(d, n) for n in ("in.spice", "sch.spice", "out.spice"))
        open(src, "w").write(text)
        open(sch, "w").write(schem)
        p = subprocess.run([sys.executable, MERGE, src, sch, dst], capture_output=True, text=True)
        return p.returncode, (open(dst).read() if p.returncode == 0 else ""), p.stderr.strip()


def merged_devices(text, schem=SCHEM):
    rc, out, err = merged(text, schem)
    if rc != 0:
        raise AssertionError(err)
    return [ln for ln in out.splitlines() if ln.startswith("XM")], out


def merge_refused(says, rc, err):
    if rc == 0 or says not in err:
        raise AssertionError(f"exit {rc}, want a refusal with '{says}': {err}")
    return f"exit {rc}: {err}"


@test
def merge_cells_known_answer():
    xf, out = merged_devices(FINGERS)
    if xf != [WANT_A, WANT_B]:
        raise AssertionError(f"got {xf}")
    for keep in ("X200 a b g vss cap_cmim l=3u w=3u", "C0 a vss 2.5e-15", ".ends c"):
        if keep not in out:
            raise AssertionError(f"lost: {keep}")
    if len(out.splitlines()) != 7:
        raise AssertionError(f"{len(out.splitlines())} lines, want 7")
    return "13 cells of 2 fingers: m=13 with one cell's w and areas; schematic names and net order; others kept"


@test
def merge_single_cell_no_m():
    xf, _ = merged_devices(FINGERS)
    if xf[1] != WANT_B or " m=" in xf[1]:
        raise AssertionError(f"got {xf[1]}")
    return "one 2-finger cell: ng=2, no m"


@test
def merge_width_within_tolerance():
    xf, _ = merged_devices(fingers_text(widths={3: "12u"}))
    if xf[0] != WANT_A.replace("w=20u", "w=20.1538u"):
        raise AssertionError(f"got {xf[0]}")
    return "262 um for 260 (0.8 %): w=20.1538u, the total over m"


@test
def merge_refuses_finger_count():
    text = fingers_text(widths={3: "20u"}).replace("X25 ", "* X25 ")
    return merge_refused("25 fingers extracted where the schematic has ng=2 x m=13", *merged(text)[::2])


@test
def merge_refuses_width():
    return merge_refused("264 um extracted where the schematic has w=20u x m=13",
                         *merged(fingers_text(widths={3: "14u"}))[::2])


@test
def merge_refuses_other_l():
    text = fingers_text().replace("X7 a g b vss sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u",
                                  "X7 a g b vss sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u")
    return merge_refused("l=0.5u where the schematic has l=0.45u", *merged(text)[::2])


@test
def merge_refuses_device_not_in_schematic():
    return merge_refused("no schematic device", *merged(FINGERS, SCHEM.replace("XMB a b g vss", "XMB a b vss vss"))[::2])


@test
def merge_refuses_schematic_device_not_extracted():
    schem = SCHEM.replace(".ends", "XMC a g vss vss sg13_hv_nmos w=10u l=0.45u ng=1\n.ends")
    return merge_refused("no extracted device for XMC", *merged(FINGERS, schem)[::2])


@test
def merge_refuses_garbled_device():
    rc, _, err = merged(FINGERS.replace("w=10u l=0.45u", "w=10x l=0.45u", 1))
    return refused(rc, {}, err)


@test
def merge_refuses_missing_file():
    p = subprocess.run([sys.executable, MERGE, "/nonexistent/in.spice", "/nonexistent/s.spice", "/tmp/none.spice"],
                       capture_output=True, text=True)
    return refused(p.returncode, {}, p.stderr.strip())


# ---- substrate ties (layout/latchup.py) on small GDS files ----
LATCHUP = os.path.join(ROOT, "layout", "latchup.py")
L_ACT, L_PSD, L_NW = 1, 14, 31


def gds_real(x):
    if x == 0:
        return bytes(8)
    e = 64
    while x >= 1:
        x, e = x / 16, e + 1
    while x < 1 / 16:
        x, e = x * 16, e - 1
    return bytes([e]) + int(round(x * 2 ** 56)).to_bytes(7, "big")


def gds(boxes):
    """GDSII of one cell 'c' (dbu 1 nm); boxes: (layer, x1, y1, x2, y2) in um, datatype 0"""
    def rec(kind, data=b""):
        return (len(data) + 4).to_bytes(2, "big") + kind.to_bytes(2, "big") + data

    def i2(*v):
        return b"".join(int(x).to_bytes(2, "big", signed=True) for x in v)

    def text(t):
        b = t.encode()
        return b + (b"\0" if len(b) % 2 else b"")
    out = rec(0x0002, i2(600)) + rec(0x0102, i2(*[0] * 12)) + rec(0x0206, text("lib"))
    out += rec(0x0305, gds_real(1e-3) + gds_real(1e-9))
    out += rec(0x0502, i2(*[0] * 12)) + rec(0x0606, text("c"))
    for layer, x1, y1, x2, y2 in boxes:
        pts = [(x1, y1), (x2, y1), (x2, y2), (x1, y2), (x1, y1)]
        xy = b"".join(int(round(v * 1000)).to_bytes(4, "big", signed=True) for p in pts for v in p)
        out += rec(0x0800) + rec(0x0D02, i2(layer)) + rec(0x0E02, i2(0)) + rec(0x1003, xy) + rec(0x1100)
    return out + rec(0x0700) + rec(0x0400)


def tie_at(x1, y1, x2, y2):
    return [(L_ACT, x1, y1, x2, y2), (L_PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


def latchup(data):
    with tempfile.TemporaryDirectory(prefix="measure_test.") as d:
        path = os.path.join(d, "c.gds")
        with open(path, "wb") as f:
            f.write(data if isinstance(data, bytes) else gds(data))
        p = subprocess.run(["klayout", "-zz", "-r", LATCHUP, "-rd", "gds=" + path],
                           capture_output=True, text=True)
    return p.returncode, (p.stdout + p.stderr).strip()


def latchup_within(want, boxes):
    rc, out = latchup(boxes)
    if rc != 0 or f"within {want} um of a substrate tie" not in out:
        raise AssertionError(f"exit {rc}, want within {want} um: {out}")
    return out


@test
def latchup_known_answer():
    # N+ from 10 to 16 um, the tie's edge at 1: 15 um
    out = latchup_within("15.0", tie_at(0, 0, 1, 1) + [(L_ACT, 10, 0, 16, 1)])
    return "N+ 15 um from the tie: " + out


@test
def latchup_each_part():
    # one N+ polygon from 2 to 30 um: it touches the grown tie, its far end (21 to 30) is beyond
    rc, out = latchup(tie_at(0, 0, 1, 1) + [(L_ACT, 2, 0, 30, 1)])
    if rc != 1 or "1 part of N+ Activ over 20 um" not in out or "(25.50, 0.50)" not in out:
        raise AssertionError(f"exit {rc}, want 1 part at (25.50, 0.50): {out}")
    return out


@test
def latchup_worst_both_orders():
    near, far = (L_ACT, -9, 0, -8, 1), (L_ACT, 16, 0, 17, 1)
    a = latchup_within("16.0", tie_at(0, 0, 1, 1) + [near, far])
    b = latchup_within("16.0", [far, near] + tie_at(0, 0, 1, 1))
    mirror = [(L_ACT, -16, 0, -15, 1), (L_ACT, 9, 0, 10, 1)]
    latchup_within("16.0", tie_at(0, 0, 1, 1) + mirror)
    return "9 and 16 um, either order, either side: 16.0 (%s; %s)" % (a, b)


@test
def latchup_nwell_not_counted():
    # N+ in NWell is no FET of the rule; P+ in NWell is no tie
    latchup_within("15.0", tie_at(0, 0, 1, 1) + [(L_ACT, 10, 0, 16, 1), (L_ACT, 40, 0, 41, 1),
                                                 (L_NW, 38, -2, 43, 3)])
    rc, out = latchup(tie_at(0, 0, 1, 1) + tie_at(28, 0, 29, 1) + [(L_NW, 27.5, -1, 29.5, 2),
                                                                   (L_ACT, 30, 0, 31, 1)])
    if rc != 1 or "1 part of" not in out:
        raise AssertionError(f"exit {rc}: a P+ in NWell taken as a tie: {out}")
    return "N+ in NWell at 40 um left out; P+ in NWell beside N+ at 30 um is no tie: " + out


@test
def latchup_refuses_missing_file():
    p = subprocess.run(["klayout", "-zz", "-r", LATCHUP, "-rd", "gds=/nonexistent/c.gds"],
                       capture_output=True, text=True)
    if p.returncode == 0:
        raise AssertionError("exit 0 on a missing file")
    return f"exit {p.returncode}"


@test
def latchup_refuses_garbled():
    rc, out = latchup(b"GDS? not a stream file\n" * 8)
    if rc == 0:
        raise AssertionError(f"exit 0 on a garbled file: {out}")
    return f"exit {rc}"


@test
def latchup_refuses_no_activ_or_no_nplus():
    rc, out = latchup([(L_PSD, 0, 0, 1, 1)])
    if rc == 0 or "no layer 1/0" not in out:
        raise AssertionError(f"exit {rc} with no Activ: {out}")
    rc2, out2 = latchup(tie_at(0, 0, 1, 1))
    if rc2 == 0 or "no N+ Activ" not in out2:
        raise AssertionError(f"exit {rc2} with no N+: {out2}")
    return f"exit {rc} with no Activ, {rc2} with no N+"


# ---- the carrier detector bench: carrier_wave.txt and run.log as carrier.sp writes them ----
CARRIERPOST = os.path.join(ROOT, "benches", "carrierpost.py")
CD_T = dict(t_on=10e-9, t_off=70e-9, t_tenl=130e-9, t_r0=140e-9, t_r1=340e-9, t_r2=500e-9)
CD_PLO, CD_PHI = -12.0, -4.0
CD_G = 1.2  # gate amplitude, V peak differential, at -3 dBm


def cd_power(t):
    """Available power in dBm against time, as carrier.sp's VPW; -200 is off."""
    c = CD_T
    p = np.full_like(t, -200.0)
    p[(t >= c["t_on"]) & (t < c["t_off"])] = -3.0
    up = (t >= c["t_r0"]) & (t < c["t_r1"])
    p[up] = CD_PLO + (CD_PHI - CD_PLO) * (t[up] - c["t_r0"]) / (c["t_r1"] - c["t_r0"])
    dn = t >= c["t_r1"]
    p[dn] = CD_PHI - (CD_PHI - CD_PLO) * (t[dn] - c["t_r1"]) / (c["t_r2"] - c["t_r1"])
    return p


def cd_ramp_time(p, up):
    """When the ramp up (or down) passes p dBm."""
    c = CD_T
    if up:
        return c["t_r0"] + (p - CD_PLO) / (CD_PHI - CD_PLO) * (c["t_r1"] - c["t_r0"])
    return c["t_r1"] + (CD_PHI - p) / (CD_PHI - CD_PLO) * (c["t_r2"] - c["t_r1"])


def cd_logic(t, edges, vsup=VSUP):
    """0 / vsup with 1 ns edges centred on the given (time, rising) pairs."""
    v = np.zeros_like(t)
    for te, rising in sorted(edges):
        s = np.clip((t - te) / 1e-9 + 0.5, 0.0, 1.0)
        v = v + s * vsup if rising else v - s * vsup
    return v


def cd_files(edges=None, quiet=30e-9, ft=0.05, log=True, cols=5, seed=5, turn=True):
    t = grid(CD_T["t_r2"], 4e-12, 12e-12, seed)
    p = cd_power(t)
    if not turn:
        p = np.where(t >= CD_T["t_r0"], np.minimum(CD_PHI, CD_PLO + 0.04e9 * (t - CD_T["t_r0"])), p)
    a = np.where(p > -100, CD_G * 10 ** ((p + 3) / 20), 0.0)
    s = np.sin(W * t)
    vp, vn = 0.9 + a / 2 * s, 0.9 - a / 2 * s
    if edges is None:
        edges = [(CD_T["t_on"] + 12e-9, True), (CD_T["t_off"] + 25e-9, False),
                 (cd_ramp_time(-7.0, True), True), (cd_ramp_time(-9.5, False), False)]
    car = cd_logic(t, edges)
    loud = (t > CD_T["t_on"] + 20e-9) & (t < CD_T["t_off"] + quiet)
    rfo = np.where(loud, 1.0, 0.002) * np.sin(W * t + 0.3)
    c = CD_T
    times = f"{c['t_on']} {c['t_off']} {c['t_tenl']} {c['t_r0']} {t[-1]} {c['t_r2']} {FIN} {VSUP}"
    log_text = f"ft_v = {ft}\ncarrier_times = {times}\n" if log else f"carrier_times = {times}\n"
    return {"carrier_wave.txt": wrdata(t, [vp, vn, car, rfo, p][:cols], paired=False), "run.log": log_text}


@test
def carrier_known_answer():
    f = ok(*run(CARRIERPOST, cd_files()))
    near(f, "det_idle_max_v", 0.0, 1e-6)
    near(f, "det_rise_ns", 12.0, 0.05)
    near(f, "det_fall_ns", 25.0, 0.05)
    near(f, "out_off_ns", 30.0, 0.5)
    near(f, "det_on_dbm", -7.0, 0.02)
    near(f, "det_on_margin_db", 4.0, 0.02)
    near(f, "det_off_dbm", -9.5, 0.02)
    near(f, "det_hyst_db", 2.5, 0.04)
    near(f, "det_on_v", CD_G * 10 ** (-4 / 20), 0.01)
    near(f, "det_off_v", CD_G * 10 ** (-6.5 / 20), 0.01)
    return near(f, "release_margin_db", 20 * np.log10(CD_G * 10 ** (-6.5 / 20) / 0.05), 0.2)


@test
def carrier_idle_pulse_read():
    edges = [(3e-9, True), (5e-9, False), (CD_T["t_on"] + 12e-9, True), (CD_T["t_off"] + 25e-9, False),
             (cd_ramp_time(-7.0, True), True), (cd_ramp_time(-9.5, False), False)]
    f = ok(*run(CARRIERPOST, cd_files(edges)))
    near(f, "det_idle_max_v", VSUP, 0.01)
    return near(f, "det_rise_ns", 12.0, 0.05)


@test
def carrier_refuses_both_edges_on_ramp_up():
    edges = [(CD_T["t_on"] + 12e-9, True), (CD_T["t_off"] + 25e-9, False),
             (cd_ramp_time(-9.5, True), True), (cd_ramp_time(-7.0, True), False)]
    return refused(*run(CARRIERPOST, cd_files(edges)))


@test
def carrier_refuses_no_detection_at_step():
    edges = [(cd_ramp_time(-7.0, True), True), (cd_ramp_time(-9.5, False), False)]
    return refused(*run(CARRIERPOST, cd_files(edges)))


@test
def carrier_refuses_no_release_on_loss():
    edges = [(CD_T["t_on"] + 12e-9, True), (CD_T["t_tenl"] + 5e-9, False),
             (cd_ramp_time(-7.0, True), True), (cd_ramp_time(-9.5, False), False)]
    return refused(*run(CARRIERPOST, cd_files(edges)))


@test
def carrier_refuses_chatter_on_ramp():
    edges = [(CD_T["t_on"] + 12e-9, True), (CD_T["t_off"] + 25e-9, False),
             (cd_ramp_time(-7.0, True), True), (cd_ramp_time(-6.5, True), False),
             (cd_ramp_time(-6.0, True), True), (cd_ramp_time(-9.5, False), False)]
    return refused(*run(CARRIERPOST, cd_files(edges)))


@test
def carrier_refuses_output_never_quiet():
    return refused(*run(CARRIERPOST, cd_files(quiet=CD_T["t_tenl"])))


@test
def carrier_refuses_missing_file():
    files = cd_files()
    files["carrier_wave.txt"] = None
    return refused(*run(CARRIERPOST, files))


@test
def carrier_refuses_missing_ft_line():
    return refused(*run(CARRIERPOST, cd_files(log=False)))


@test
def carrier_refuses_garbled_columns():
    return refused(*run(CARRIERPOST, cd_files(cols=4)))


@test
def carrier_refuses_ramp_without_turn():
    return refused(*run(CARRIERPOST, cd_files(turn=False)))


# ---- the fade bench: fade_wave.txt and run.log as fade.sp writes them ----
FADEPOST = os.path.join(ROOT, "benches", "fadepost.py")
FD = dict(p_lo=-9.5, r_up=0.04e9, t_lock=25.0, t_settle=10.0, r_f=0.015)
FD_ON = -6.5  # the turn-on, dBm
FD_T_ON = (FD_ON - FD["p_lo"]) / FD["r_up"]  # 75 ns
FD_T_S = FD_T_ON + 0.5e-9 + FD["t_lock"] * 1e-9
FD_T_F0 = FD_T_S + FD["t_settle"] * 1e-9


def fd_power(t, p_on=FD_ON):
    """pw as fade.sp's sources make it: ramp, -3 dBm, the step, the fade (instant edges)."""
    p = np.minimum(-3.0, FD["p_lo"] + FD["r_up"] * t)
    p = np.where(t >= FD_T_ON + 0.5e-9, -3.0, p)
    fade = (p_on - 1) - FD["r_f"] * np.maximum(0.0, t - FD_T_F0) * 1e9
    return np.where(t >= FD_T_S, fade, p)


def fd_time(p):
    """When the fade passes p dBm."""
    return FD_T_F0 + ((FD_ON - 1) - p) / FD["r_f"] * 1e-9


def fd_files(rel=-9.5, end=None, edges=None, accel=0.5, beat=-9.0, sign=1.0, walk_before_step=0.0,
             r_f=None, log=True, cols=5, seed=7):
    """The detector rises at FD_ON and falls at rel (or on the given edges); the copy's phase walks
    0.3 deg/ns from the fade's start and from beat dBm its rate grows accel deg/ns per ns."""
    end = rel - 2.05 if end is None else end
    t_end = fd_time(end)
    t = grid(t_end, 4e-12, 12e-12, seed)
    pw = fd_power(t)
    if edges is None:
        edges = [(FD_T_ON, True), (fd_time(rel), False)]
    car = cd_logic(t, edges)
    tk = np.maximum(0.0, t - FD_T_ON - 0.5e-9) * 1e9
    x = np.maximum(0.0, t - FD_T_F0) * 1e9
    ph = 60.0 + 0.3 * x + walk_before_step * np.minimum(t, FD_T_S) * 1e9
    if beat is not None:
        y = np.maximum(0.0, t - fd_time(beat)) * 1e9
        ph = ph + accel * y ** 2 / 2
    src = np.sin(W * t)
    vdo = 1.2 * np.sin(W * t - np.radians(sign * ph))
    times = (f"{FD['p_lo']} {FD['r_up']} {FD['t_lock']} {FD['t_settle']} "
             f"{FD['r_f'] if r_f is None else r_f} {float(t[-1])!r} 700e-9 {FIN} {VSUP}")
    return {"fade_wave.txt": wrdata(t, [pw, car, src, vdo, tk][:cols], paired=False),
            "run.log": f"fade_times = {times}\n" if log else "nothing\n"}


def fd_beat_dbm(beat, accel=0.5):
    """Where the phase first moves 10 deg over 2 ns: 0.6 deg of walk and accel (x + 1) x 2 ns of the
    beat, x ns after its start at beat dBm, window taken at its start."""
    x = (10.0 - 0.6) / (2 * accel) - 1.0
    return beat - FD["r_f"] * x


@test
def fade_known_answer():
    f = ok(*run(FADEPOST, fd_files()))
    near(f, "fade_on_dbm", FD_ON, 0.01)
    near(f, "det_on_margin_db", 3.5, 0.01)
    near(f, "fade_step_dbm", FD_ON - 1, 0.01)
    near(f, "fade_release_dbm", -9.5, 0.01)
    near(f, "fade_hyst_db", 3.0, 0.02)
    near(f, "fade_refire", 0, 0)
    near(f, "fade_beat_dbm", fd_beat_dbm(-9.0), 0.02)
    return near(f, "fade_margin_db", -9.5 - fd_beat_dbm(-9.0), 0.02)


@test
def fade_beat_after_release():
    f = ok(*run(FADEPOST, fd_files(beat=-10.5, end=-11.6)))
    near(f, "fade_beat_dbm", fd_beat_dbm(-10.5), 0.02)
    return near(f, "fade_margin_db", -9.5 - fd_beat_dbm(-10.5), 0.02)


@test
def fade_beat_faster_onset():
    # twice the acceleration: the window's 10 deg comes about 5 ns earlier, 0.07 dB higher
    f = ok(*run(FADEPOST, fd_files(beat=-10.0, accel=1.0)))
    return near(f, "fade_beat_dbm", fd_beat_dbm(-10.0, accel=1.0), 0.02)


@test
def fade_beat_other_sign():
    f = ok(*run(FADEPOST, fd_files(sign=-1.0)))
    return near(f, "fade_beat_dbm", fd_beat_dbm(-9.0), 0.02)


@test
def fade_no_beat_reads_end():
    f = ok(*run(FADEPOST, fd_files(beat=None, end=-11.7)))
    near(f, "fade_beat_dbm", -11.7, 0.01)
    return near(f, "fade_margin_db", 2.2, 0.02)


@test
def fade_refire_counted():
    edges = [(FD_T_ON, True), (fd_time(-9.5), False), (fd_time(-10.0), True), (fd_time(-10.3), False)]
    f = ok(*run(FADEPOST, fd_files(edges=edges, beat=-11.0, end=-11.6)))
    near(f, "fade_release_dbm", -9.5, 0.01)
    return near(f, "fade_refire", 1, 0)


@test
def fade_refuses_swapped_edges():
    # the detector falling on the ramp up and rising on the fade
    edges = [(0.0, True), (FD_T_ON, False), (fd_time(-9.5), True)]
    return refused(*run(FADEPOST, fd_files(edges=edges)))


@test
def fade_refuses_release_before_fade():
    edges = [(FD_T_ON, True), (FD_T_S + 2e-9, False)]
    return refused(*run(FADEPOST, fd_files(edges=edges)))


@test
def fade_refuses_no_release():
    return refused(*run(FADEPOST, fd_files(edges=[(FD_T_ON, True)])))


@test
def fade_refuses_end_short_of_2db():
    return refused(*run(FADEPOST, fd_files(end=-11.3, beat=None)))


@test
def fade_refuses_fast_fade():
    f = fd_files()
    f["run.log"] = f["run.log"].replace(" 0.015 ", " 0.0075 ")
    return refused(*run(FADEPOST, f))


@test
def fade_refuses_fade_set_too_fast():
    f = fd_files()
    f["run.log"] = f["run.log"].replace(" 0.015 ", " 0.03 ")
    return refused(*run(FADEPOST, f))


@test
def fade_refuses_copy_unlocked_before_step():
    return refused(*run(FADEPOST, fd_files(walk_before_step=6.0)))


@test
def fade_refuses_missing_file():
    f = fd_files()
    f["fade_wave.txt"] = None
    return refused(*run(FADEPOST, f))


@test
def fade_refuses_missing_times():
    return refused(*run(FADEPOST, fd_files(log=False)))


@test
def fade_refuses_garbled_columns():
    return refused(*run(FADEPOST, fd_files(cols=4)))


# ---- the tail step bench: tailstep.txt and run.log as tailstep.sp writes them ----
TS_STEP = 200e-9
TS_END = 450e-9


def tail_response(kind, t):
    """Unit step response from t = 0: first order (tau 10 ns) or second order (zeta 0.5, 20 MHz)."""
    x = np.clip(t, 0.0, None)
    if kind == "first":
        return 1.0 - np.exp(-x / 10e-9)
    zeta, wn = 0.5, 2 * np.pi * 20e6
    wd = wn * np.sqrt(1 - zeta ** 2)
    phi = np.arccos(zeta)
    return 1.0 - np.exp(-zeta * wn * x) * np.sin(wd * x + phi) / np.sin(phi)


def tail_files(kind="first", step=2e-3, flat=False, log=True, seed=3, sign=1.0):
    t = grid(TS_END, 2e-12, 8e-12, seed)
    src = np.zeros_like(t) if flat else np.sin(W * t)
    itail = sign * (27e-3 + step * tail_response(kind, t - TS_STEP) + 4e-3 * np.cos(2 * W * t))
    return {"tailstep.txt": wrdata(t, [src, itail], paired=False),
            "run.log": f"tailstep_times = {TS_STEP} {TS_END}\n" if log else "nothing\n"}


@test
def tail_step_first_order():
    f = ok(*run(TAILPOST, tail_files("first")))
    near(f, "tail_before_ma", 27.0, 0.01)
    near(f, "tail_step_ma", 2.0, 0.01)
    near(f, "tail_step_overshoot_pct", 0.0, 0.2)
    return near(f, "tail_step_settle_ns", 10.0 * np.log(10.0), 1.0)


@test
def tail_step_second_order():
    f = ok(*run(TAILPOST, tail_files("second")))
    want = 100.0 * np.exp(-np.pi * 0.5 / np.sqrt(1 - 0.25))
    return near(f, "tail_step_overshoot_pct", want, 1.0)


@test
def tail_step_falling_second_order():
    f = ok(*run(TAILPOST, tail_files("second", step=-2e-3)))
    near(f, "tail_step_ma", -2.0, 0.01)
    want = 100.0 * np.exp(-np.pi * 0.5 / np.sqrt(1 - 0.25))
    return near(f, "tail_step_overshoot_pct", want, 1.0)


@test
def tail_refuses_reversed_current():
    return refused(*run(TAILPOST, tail_files(sign=-1.0)))


@test
def tail_refuses_no_step():
    return refused(*run(TAILPOST, tail_files(step=0.0)))


@test
def tail_refuses_missing_file():
    files = tail_files()
    files["tailstep.txt"] = None
    return refused(*run(TAILPOST, files))


@test
def tail_refuses_no_crossings():
    return refused(*run(TAILPOST, tail_files(flat=True)))


@test
def tail_refuses_missing_log_line():
    return refused(*run(TAILPOST, tail_files(log=False)))


# ---- the wake bench: wake_wave.txt (time, value pairs) and wake_times in run.log ----
WF = 1e9
T_REQ = 20.25e-9
T_END = 620.25e-9
T_STOP = 700e-9


def wake_case(amp=(0.2, 1.0, 300e-9), deg=(30.0, 30.0, 300e-9), t_ready=400e-9, flat=False, seed=2,
              t_con=1e-9, t_coff=10e-6, burst=None, t_car=(50e-9, 10e-6), t_rfall=610e-9, gap=None):
    """Envelope and phase steps (from, to, at an input crossing); ready rising at t_ready, falling at
    t_rfall; the detector's output high over t_car; the load burst (volts, from, to) or the drains / 3;
    gap: (t_g0, t_g1, the tail's stop, ready's fall, ready's rise, the drains' dip's end)."""
    t = grid(T_STOP, 10e-12, 50e-12, seed)

    def edge(t_on, t_off):
        return VSUP * (np.clip((t - t_on) / 0.1e-9, 0, 1) - np.clip((t - t_off) / 0.1e-9, 0, 1))

    a = np.where(t >= amp[2], amp[1], amp[0])
    p = np.radians(np.where(t >= deg[2], deg[1], deg[0]))
    wt = 2 * np.pi * WF * t
    vdo = a * np.sin(wt + p)
    src = 0.3 * np.sin(wt)
    if flat:
        vdo, src = 0 * t + 0.5, 0 * t + 0.5
    ready = edge(t_ready, t_rfall)
    tail_en = edge(150e-9, 615e-9)
    tail_on = edge(150.5e-9, 615.5e-9)
    t_g = (20e-6, 21e-6)
    if gap is not None:
        t_g = gap[:2]
        src = np.where((t >= gap[0]) & (t < gap[1]), 0.0, src)
        dip = (t >= gap[0] + 10e-9) & (t < gap[5])
        vdo = np.where(dip, 0.1 * vdo, vdo)
        ready = ready - edge(gap[3], gap[4])
        tail_on = edge(150.5e-9, 1.0) if gap[2] is None else tail_on - edge(gap[2], gap[1] + 5e-9)
    inj_on = edge(100e-9, 640e-9) - edge(500e-9, 505e-9)
    vgt = 0.8 - 0.2 * np.clip(1 - np.abs(t - 170e-9) / 5e-9, 0, 1)
    if burst is None:
        rfo = vdo / 3
    else:
        rfo = burst[0] * np.sin(wt) * ((t >= burst[1]) & (t < burst[2]))
    car = edge(*t_car)
    cols = [vdo, src, ready, tail_on, inj_on, vgt, tail_en, rfo, car]
    return {
        "wake_wave.txt": wrdata(t, cols, paired=True),
        "run.log": f"Note: synthetic\nwake_times = {T_REQ!r} {T_END!r}\n"
                   f"wake_carrier = {t_con!r} {t_coff!r} {T_STOP!r} {WF!r} {VSUP!r}\n"
                   f"wake_gap = {t_g[0]!r} {t_g[1]!r}\n",
    }


def settle_at(t_step):
    return (t_step - T_REQ) * 1e9


def wake(**kw):
    return ok(*run(WAKEPOST, wake_case(**kw)))


@test
def wake_amplitude_step_ready_late():
    f = wake(amp=(0.2, 1.0, 300e-9), t_ready=400e-9)
    return "; ".join([
        near(f, "settle_ns", settle_at(300e-9), 0.1),
        near(f, "ready_ns", (400.05e-9 - T_REQ) * 1e9, 0.1),
        near(f, "ready_margin_ns", 100.05, 0.15),
        near(f, "final_amp_v", 1.0, 0.01),
    ])


@test
def wake_amplitude_step_ready_early():
    f = wake(amp=(0.2, 1.0, 300e-9), t_ready=200e-9)
    return "; ".join([
        near(f, "settle_ns", settle_at(300e-9), 0.1),
        near(f, "ready_ns", (200.05e-9 - T_REQ) * 1e9, 0.1),
        near(f, "ready_margin_ns", -99.95, 0.15),
    ])


@test
def wake_phase_step():
    f = wake(amp=(1.0, 1.0, 0.0), deg=(30.0, 90.0, 350e-9))
    return near(f, "settle_ns", settle_at(350e-9), 0.1)


@test
def wake_phase_step_under_20deg():
    return near(wake(amp=(0.2, 1.0, 250e-9), deg=(30.0, 45.0, 400e-9)), "settle_ns", settle_at(250e-9), 0.1)


@test
def wake_phase_step_over_20deg():
    return near(wake(amp=(0.2, 1.0, 250e-9), deg=(30.0, 55.0, 400e-9)), "settle_ns", settle_at(400e-9), 0.1)


@test
def wake_envelope_step_under_1db():
    f = wake(amp=(1.0, 0.9, 400e-9), deg=(-60.0, 30.0, 250e-9))
    return near(f, "settle_ns", settle_at(250e-9), 0.1)


@test
def wake_envelope_step_over_1db():
    f = wake(amp=(1.0, 0.85, 400e-9), deg=(-60.0, 30.0, 250e-9))
    return near(f, "settle_ns", settle_at(400e-9), 0.1)


@test
def wake_never_settles():
    return near(wake(amp=(0.2, 1.0, 580e-9)), "settle_ns", (T_END - T_REQ) * 1e9, 1e-6)


@test
def wake_droop_and_tail_without_injection():
    f = wake()
    return "; ".join([near(f, "vgt_droop_pct", 25.0, 0.1), near(f, "tail_without_inj_ns", 5.0, 0.1)])


@test
def wake_refuses_missing_file():
    files = wake_case()
    files["wake_wave.txt"] = None
    return refused(*run(WAKEPOST, files))


@test
def wake_refuses_short_line():
    files = wake_case()
    files["wake_wave.txt"] = broken_line(files["wake_wave.txt"], "short")
    return refused(*run(WAKEPOST, files))


@test
def wake_refuses_garbled_number():
    files = wake_case()
    files["wake_wave.txt"] = broken_line(files["wake_wave.txt"], "garbled")
    return refused(*run(WAKEPOST, files))


# no carrier: the largest load power in any 20 ns window, and ready's rises
def no_carrier(**kw):
    return ok(*run(WAKEPOST, wake_case(t_con=1.0, t_ready=1.0, t_rfall=2.0, **kw)))


@test
def wake_no_carrier_burst_power():
    # 1 V at 1 GHz for 5 ns into 50 ohm: 10 mW, a quarter of a 20 ns window
    f = no_carrier(burst=(1.0, 300e-9, 305e-9))
    return "; ".join([near(f, "pmax_dbm", 10 * np.log10(2.5), 0.05), near(f, "ready_rises", 0, 0)])


@test
def wake_no_carrier_steady_leak():
    # 1 mV all through: -50 dBm
    return near(no_carrier(burst=(1e-3, 0.0, 1.0)), "pmax_dbm", -50.0, 0.05)


@test
def wake_no_carrier_ready_rises():
    f = ok(*run(WAKEPOST, wake_case(t_con=1.0, t_ready=300e-9, t_rfall=350e-9, burst=(0.0, 0.0, 1.0))))
    return near(f, "ready_rises", 1, 0)


# carrier lost at 500 ns: the detector falls at 520 ns, the load at 530 ns, ready at 580 ns
def dropped(**kw):
    base = dict(t_coff=500e-9, t_car=(50e-9, 520e-9), burst=(1.0, 0.0, 530e-9), t_rfall=580e-9)
    base.update(kw)
    return wake_case(**base)


@test
def wake_carrier_dropped():
    f = ok(*run(WAKEPOST, dropped()))
    return "; ".join([
        near(f, "det_fall_ns", 20.05, 0.05),
        near(f, "ready_lag_ns", 60.0, 0.05),
        near(f, "off_ns", 30.0, 0.3),
        near(f, "settle_ns", settle_at(300e-9), 0.1),
    ])


@test
def wake_carrier_dropped_ready_before_detector():
    # ready falling before the detector reads a negative lag, not its size
    return near(ok(*run(WAKEPOST, dropped(t_rfall=510e-9))), "ready_lag_ns", -10.0, 0.05)


@test
def wake_dropped_refuses_ready_held():
    return refused(*run(WAKEPOST, dropped(t_rfall=1.0)))


@test
def wake_dropped_refuses_output_still_on():
    return refused(*run(WAKEPOST, dropped(burst=(1.0, 0.0, 1.0))))


@test
def wake_dropped_refuses_detector_held():
    return refused(*run(WAKEPOST, dropped(t_car=(50e-9, 1.0))))


@test
def wake_late_carrier_counts_from_it():
    f = ok(*run(WAKEPOST, wake_case(t_con=200e-9)))
    return "; ".join([
        near(f, "settle_ns", 100.0, 1.1),
        near(f, "ready_ns", 200.05, 0.1),
        near(f, "ready_margin_ns", 100.05, 1.2),
    ])


# a gap after ready: carrier off 450 to 476 ns, the tail stops at 460 ns, the drains back at 500 ns
def gapped(**kw):
    base = dict(amp=(0.2, 1.0, 300e-9), t_ready=400e-9, gap=(450e-9, 476e-9, 460e-9, 465e-9, 520e-9, 500e-9))
    base.update(kw)
    return wake_case(**base)


@test
def wake_gap_ready_falls_and_rises_late():
    f = ok(*run(WAKEPOST, gapped()))
    return "; ".join([
        near(f, "gap_tail_stop_ns", 10.05, 0.05),
        near(f, "gap_ready_lag_ns", 5.0, 0.05),
        near(f, "gap_back_ns", 24.0, 0.5),
        near(f, "gap_ready_margin_ns", 20.05, 0.5),
        near(f, "settle_ns", settle_at(300e-9), 0.1),
    ])


@test
def wake_gap_ready_back_before_the_output():
    # ready high again at 490 ns, the drains back at 500 ns: a negative margin, not its size
    return near(ok(*run(WAKEPOST, gapped(gap=(450e-9, 476e-9, 460e-9, 465e-9, 490e-9, 500e-9)))),
                "gap_ready_margin_ns", -9.95, 0.5)


@test
def wake_gap_ready_held_reads_late():
    # ready never falls: its lag is the span from the tail's stop to the run's end, high before the output
    f = ok(*run(WAKEPOST, gapped(gap=(450e-9, 476e-9, 460e-9, 1.0, 1.1, 500e-9), t_rfall=1.0)))
    return "; ".join([near(f, "gap_ready_lag_ns", (T_STOP - 460.05e-9) * 1e9, 0.1),
                      near(f, "gap_ready_margin_ns", -39.95, 0.5)])


@test
def wake_gap_refuses_tail_running():
    return refused(*run(WAKEPOST, gapped(gap=(450e-9, 476e-9, None, 465e-9, 520e-9, 500e-9), t_rfall=1.0)))


@test
def wake_gap_refuses_ready_never_back():
    return refused(*run(WAKEPOST, gapped(gap=(450e-9, 476e-9, 460e-9, 465e-9, 1.0, 500e-9))))


@test
def wake_refuses_missing_gap_line():
    files = wake_case()
    files["run.log"] = files["run.log"].replace("wake_gap", "wake_gab")
    return refused(*run(WAKEPOST, files))


@test
def wake_refuses_missing_carrier_line():
    files = wake_case()
    files["run.log"] = f"Note: synthetic\nwake_times = {T_REQ!r} {T_END!r}\n"
    return refused(*run(WAKEPOST, files))


@test
def wake_refuses_no_crossings():
    return refused(*run(WAKEPOST, wake_case(flat=True)))


# ---- the lock-range record: run folders as make lockrange leaves them ----
LR_FIN = [2.20e9 + 20e6 * k for k in range(26)] + [2.4835e9]


def lr_folders(root, corner, f_free, locked, drop=(), bad=None):
    """One corner's folders: rf runs locked (0.5 deg) on the GHz spans in locked, else slipping."""
    d = os.path.join(root, corner)
    for fin in LR_FIN:
        if any(abs(fin - x * 1e9) < 1e3 for x in drop):
            continue
        r = os.path.join(d, "rf", "spec", "rf", f"{corner}_fin_{fin!r}")
        os.makedirs(r)
        drift = 720.0
        for a, b in locked:
            if a * 1e9 - 1e3 <= fin <= b * 1e9 + 1e3:
                drift = 0.5
        files = {"run.log": f"Note: synthetic\nrf_window = 480 300e-9\n"
                            f"rf_bench = {fin:.5E} 1.5 0.000501187 50\n",
                 "post.log": f"pout_dbm = 10.4\ndrift_deg = {drift}\nrf_cycles = 480\n"}
        if bad and bad[0] != "freerun" and abs(fin - bad[0] * 1e9) < 1e3:
            files[bad[1]] = bad[2]
        for name, text in files.items():
            if text is not None:
                with open(os.path.join(r, name), "w") as f:
                    f.write(text)
    fr = os.path.join(d, "freerun", "spec", "freerun", corner)
    os.makedirs(fr)
    text = f"Note: synthetic\nstartup_ns = 23.1\nfosc_ghz = {f_free}\nswing_diff_v = 1.5\n"
    if bad and bad[0] == "freerun":
        text = bad[2]
    if text is not None:
        with open(os.path.join(fr, "run.log"), "w") as f:
            f.write(text)
    return d


def lockrange(*corners):
    """Run lockrange.py on synthetic corners: exit code, {corner: columns}, stderr."""
    with tempfile.TemporaryDirectory(prefix="measure_test.") as root:
        dirs = [lr_folders(root, *c[:3], **(c[3] if len(c) > 3 else {})) for c in corners]
        fins = ",".join(repr(f) for f in LR_FIN)
        p = subprocess.run([sys.executable, LOCKRANGE, "--fin", fins] + dirs, cwd=ROOT,
                           capture_output=True, text=True)
    cols = ("f_free", "from", "to", "below", "above", "offset", "need", "budget")
    rows = {}
    names = {c[0] for c in corners}
    for line in p.stdout.splitlines():
        w = line.split()
        if w and w[0] in names:
            rows[w[0]] = dict(zip(cols, w[1:9]))
    return p.returncode, rows, p.stderr.strip()


def lr_row(rc, rows, err, corner):
    if rc != 0:
        raise AssertionError(f"exit {rc}: {err}")
    if corner not in rows:
        raise AssertionError(f"no row for {corner}")
    return rows[corner]


def lr_is(row, **want):
    for k, v in want.items():
        if row[k] != v:
            raise AssertionError(f"{k} = {row[k]}, want {v} (row {row})")
    return "; ".join(f"{k} {v}" for k, v in want.items())


def lr_refused(says, rc, rows, err):
    if rc == 0:
        raise AssertionError("exit 0 on bad input")
    if rows:
        raise AssertionError(f"printed {sorted(rows)} on bad input")
    if says not in err:
        raise AssertionError(f"refused, but not with '{says}': {err}")
    return f"exit {rc}: {err.splitlines()[0]}"


@test
def lockrange_gap_below_reads_as_edge():
    row = lr_row(*lockrange(("tt", 2.45, [(2.30, 2.34), (2.38, 2.60)])), "tt")
    return lr_is(row, **{"from": "2.3800", "to": "2.6000", "below": "70.0", "above": "150.0",
                         "offset": "50.0", "need": "100.0", "budget": "missed"})


@test
def lockrange_gap_above_reads_as_edge():
    row = lr_row(*lockrange(("tt", 2.44, [(2.24, 2.54), (2.58, 2.66)])), "tt")
    return lr_is(row, **{"from": "2.2400", "to": "2.5400", "below": "200.0", "above": "100.0",
                         "offset": "43.5", "need": "87.0", "budget": "met"})


@test
def lockrange_larger_offset_above():
    row = lr_row(*lockrange(("tt", 2.42, [(2.30, 2.58)])), "tt")
    return lr_is(row, below="120.0", above="160.0", offset="63.5", need="127.0", budget="missed")


@test
def lockrange_larger_offset_below():
    row = lr_row(*lockrange(("tt", 2.47, [(2.28, 2.66)])), "tt")
    return lr_is(row, below="190.0", above="190.0", offset="70.0", need="140.0", budget="met")


@test
def lockrange_sweep_ends_marked():
    row = lr_row(*lockrange(("tt", 2.44, [(2.20, 2.70)])), "tt")
    return lr_is(row, **{"from": "<=2.2000", "to": ">=2.7000", "below": "240.0", "above": "260.0"})


@test
def lockrange_not_locked_beside_f_free():
    row = lr_row(*lockrange(("ss_hot", 2.67, [(2.30, 2.64)])), "ss_hot")
    return lr_is(row, **{"from": "none", "to": "none", "below": "0.0", "budget": "missed"})


@test
def lockrange_two_corners():
    rc, rows, err = lockrange(("tt", 2.44, [(2.30, 2.60)]), ("ff_hot", 2.41, [(2.26, 2.52)]))
    a, b = lr_row(rc, rows, err, "tt"), lr_row(rc, rows, err, "ff_hot")
    return lr_is(a, below="140.0", above="160.0") + "; " + lr_is(b, below="150.0", above="110.0")


@test
def lockrange_refuses_missing_run_log():
    bad = {"bad": (2.50, "run.log", None)}
    return lr_refused("run.log is missing", *lockrange(("tt", 2.44, [(2.30, 2.60)], bad)))


@test
def lockrange_refuses_garbled_run_log():
    bad = {"bad": (2.50, "run.log", "rf_window = 480 300e-9\nrf_bench = 2.5.0E+09 1.5 0.000501187 50\n")}
    return lr_refused("does not parse", *lockrange(("tt", 2.44, [(2.30, 2.60)], bad)))


@test
def lockrange_refuses_missing_drift():
    bad = {"bad": (2.36, "post.log", "pout_dbm = 10\n")}
    return lr_refused("0 'drift_deg' lines", *lockrange(("tt", 2.44, [(2.30, 2.60)], bad)))


@test
def lockrange_refuses_missing_run():
    bad = {"drop": (2.62,)}
    return lr_refused("0 rf runs at fin 2.62e+09", *lockrange(("tt", 2.44, [(2.30, 2.60)], bad)))


@test
def lockrange_refuses_freerun_without_fosc():
    bad = {"bad": ("freerun", "run.log", "freerun: fewer than 61 rising crossings after 380 ns\n")}
    return lr_refused("0 'fosc_ghz' lines", *lockrange(("tt", 2.44, [(2.30, 2.60)], bad)))

# ---- runfigs: a saved signoff sim output ----
SIM_OUT = """freerun tt iref_dc=4.5e-05: amp_fin=1.49, startup_ns=23.5, fosc_ghz=2.4441, swing_diff_v=1.49
freerun tt iref_dc=5.5e-05: amp_fin=1.52, startup_ns=22.9, fosc_ghz=2.4431, swing_diff_v=1.52
row fosc, met on the schematic: 2.4431 GHz (at least 2.4, at most 2.4835) at tt; 2 values
Not a sign-off. Schematic of pa_core, pa_bias; runs in build/fsens/spec
"""


def runfigs(text, runs, *names):
    with tempfile.TemporaryDirectory(prefix="measure_test.") as d:
        path = os.path.join(d, "sim.txt")
        with open(path, "w") as f:
            f.write(text)
        p = subprocess.run([sys.executable, RUNFIGS, path, str(runs)] + list(names), cwd=ROOT,
                           capture_output=True, text=True)
    return p.returncode, [ln.split() for ln in p.stdout.splitlines()], p.stderr.strip()


@test
def runfigs_table():
    rc, rows, err = runfigs(SIM_OUT, 2, "fosc_ghz", "swing_diff_v")
    want = [["run", "fosc_ghz", "swing_diff_v"], ["freerun", "tt", "iref_dc=4.5e-05", "2.4441", "1.49"],
            ["freerun", "tt", "iref_dc=5.5e-05", "2.4431", "1.52"]]
    if rc != 0 or rows != want:
        raise AssertionError(f"exit {rc}, {rows}: {err}")
    return "two runs, fosc and swing"


@test
def runfigs_refuses_missing_figure():
    rc, rows, err = runfigs(SIM_OUT.replace(", fosc_ghz=2.4431", ""), 2, "fosc_ghz")
    if rc == 0 or "no fosc_ghz" not in err:
        raise AssertionError(f"exit {rc}: {err}")
    return f"exit {rc}: {err}"


@test
def runfigs_refuses_run_count():
    rc, rows, err = runfigs(SIM_OUT, 3, "fosc_ghz")
    if rc == 0 or "2 runs listed, not 3" not in err:
        raise AssertionError(f"exit {rc}: {err}")
    return f"exit {rc}: {err}"


# ---- runfigs grid: a row a corner from several saved outputs ----
GRID_FREERUN = """freerun ss_1v4_m40: amp_fin=1.5, startup_ns=27.3, fosc_ghz=2.4512, swing_diff_v=1.5
freerun ff_1v6_85: amp_fin=1.4, startup_ns=22.1, fosc_ghz=2.4038, swing_diff_v=1.4
row fosc, met on the schematic: 2.4038 GHz (at least 2.4, at most 2.4835) at ff_1v6_85; 2 values
Not a sign-off. Schematic of pa_core, pa_bias; runs in build/grid/freerun/spec
"""
GRID_RF = """rf ss_1v4_m40 fin=2400000000.0: pout_dbm=10.41, drift_deg=1.2, tail_ma=27.1
rf ss_1v4_m40 fin=2440000000.0: pout_dbm=10.52, drift_deg=0.4, tail_ma=27.3
rf ff_1v6_85 fin=2400000000.0: pout_dbm=9.87, drift_deg=2.5, tail_ma=28.2
rf ff_1v6_85 fin=2440000000.0: pout_dbm=10.03, drift_deg=0.3, tail_ma=28.4
row pout, missed on the schematic: 9.87 dBm (at least 10) at ff_1v6_85 fin=2400000000.0; 4 values
Not a sign-off. Schematic of pa_core, pa_bias; runs in build/grid/rf/spec
"""
GRID_COLS = ["freerun.fosc_ghz", "rf.pout_dbm@fin=2.40e9", "rf.drift_deg@fin=2.40e9", "rf.tail_ma@fin=2.44e9"]
GRID_HEAD = ["corner", "fosc_ghz", "pout_dbm@2.40e9", "drift_deg@2.40e9", "tail_ma@2.44e9"]


def runfigs_grid(texts, corners="ss_1v4_m40,ff_1v6_85", cols=GRID_COLS):
    """Run runfigs.py grid on saved outputs: exit, table rows, notes, CSV rows, stderr."""
    with tempfile.TemporaryDirectory(prefix="measure_test.") as d:
        paths = []
        for k, text in enumerate(texts):
            paths.append(os.path.join(d, f"sim{k}.txt"))
            with open(paths[-1], "w") as f:
                f.write(text)
        out = os.path.join(d, "grid.csv")
        args = ["grid", "--corners", corners, "--csv", out] + [w for c in cols for w in ("--col", c)]
        p = subprocess.run([sys.executable, RUNFIGS] + args + paths, cwd=ROOT, capture_output=True, text=True)
        rows = [ln for ln in open(out).read().splitlines()] if os.path.exists(out) else None
    lines = p.stdout.splitlines()
    table = [ln.split() for ln in lines if not ln.startswith("[")]
    notes = [ln for ln in lines if ln.startswith("[")]
    return p.returncode, table, notes, rows, p.stderr.strip()


@test
def runfigs_grid_table():
    rc, table, notes, rows, err = runfigs_grid([GRID_FREERUN, GRID_RF])
    want = [GRID_HEAD, ["ss_1v4_m40", "2.4512", "10.41", "1.2", "27.3"],
            ["ff_1v6_85", "2.4038", "9.87", "2.5", "28.4"]]
    csv_want = ["corner,freerun.fosc_ghz,rf.pout_dbm@2.40e9,rf.drift_deg@2.40e9,rf.tail_ma@2.44e9",
                "ss_1v4_m40,2.4512,10.41,1.2,27.3", "ff_1v6_85,2.4038,9.87,2.5,28.4"]
    if rc != 0 or table != want or notes or rows != csv_want:
        raise AssertionError(f"exit {rc}, {table}, {notes}, {rows}: {err}")
    return "two corners from two outputs, freerun and rf at two fin, table and CSV"


@test
def runfigs_grid_reports_missing():
    rf = (GRID_RF.replace("pout_dbm=9.87, ", "")
          .replace("rf ss_1v4_m40 fin=2400000000.0: pout_dbm=10.41, drift_deg=1.2, tail_ma=27.1",
                   "rf ss_1v4_m40 fin=2400000000.0: ngspice: timestep too small; see build/grid/rf/spec/rf/x/run.log")
          .replace("drift_deg=2.5", "drift_deg=none"))
    fr = GRID_FREERUN.replace("freerun ff_1v6_85: amp_fin=1.4, startup_ns=22.1, fosc_ghz=2.4038, swing_diff_v=1.4\n", "")
    rc, table, notes, rows, err = runfigs_grid([fr, rf])
    want = [GRID_HEAD, ["ss_1v4_m40", "2.4512", "[1]", "[2]", "27.3"], ["ff_1v6_85", "[3]", "[4]", "[5]", "28.4"]]
    reasons = ["no figures: ngspice: timestep too small", "no figures: ngspice: timestep too small",
               "no run listed", "not printed by the run", "printed, but not a number"]
    if rc == 0 or table != want or len(notes) != 5 or "5 figures missing" not in err:
        raise AssertionError(f"exit {rc}, {table}, {notes}: {err}")
    for note, why in zip(notes, reasons):
        if why not in note:
            raise AssertionError(f"{note!r} does not say {why!r}")
    cells = [c for r in csv.reader(rows[1:]) for c in r[1:]]
    if sum(c.startswith("missing: ") for c in cells) != 5 or any(c in ("", "0") for c in cells):
        raise AssertionError(f"CSV {rows}")
    return f"exit {rc}; five reasons in the table's notes and in the CSV"


@test
def runfigs_grid_refuses_garbled():
    cases = {"cut short": GRID_RF.replace("drift_deg=1.2, tail_ma=27.1", "drift_deg=1.2, tail_m"),
             "not a number": GRID_RF.replace("pout_dbm=10.52", "pout_dbm=10.5x2"),
             "no colon": GRID_RF.replace("rf ff_1v6_85 fin=2440000000.0:", "rf ff_1v6_85 fin=2440000000.0"),
             "stray line": GRID_RF + "signoff sim: exit 1\n",
             "a figure twice": GRID_RF.replace("tail_ma=28.2", "tail_ma=28.2, pout_dbm=9.9")}
    said = []
    for what, text in cases.items():
        rc, table, notes, rows, err = runfigs_grid([GRID_FREERUN, text])
        if rc == 0 or table or rows is not None or "runfigs:" not in err:
            raise AssertionError(f"{what}: exit {rc}, {table}, {rows}: {err}")
        said.append(f"{what}: {err.split(': ', 2)[-1]}")
    return "; ".join(said)


@test
def runfigs_grid_refuses_run_twice():
    rc, table, notes, rows, err = runfigs_grid([GRID_FREERUN, GRID_RF, GRID_RF])
    if rc == 0 or "listed 2 times" not in err:
        raise AssertionError(f"exit {rc}: {err}")
    return f"exit {rc}: {err.split(': ', 1)[-1]}"


@test
def runfigs_grid_fixture_columns():
    rf = "\n".join(f"rf tt fin={f} fx={x}: drift_deg={d}" for f, x, d in
                   [("2400000000.0", 0.98, 3.1), ("2400000000.0", 1.02, 4.2),
                    ("2483500000.0", 0.98, 5.3), ("2483500000.0", 1.02, 6.4)]) + "\n"
    cols = [f"rf.drift_deg@fin={f},fx={x}" for f in ("2.40e9", "2.4835e9") for x in ("0.98", "1.02")]
    rc, table, notes, rows, err = runfigs_grid([rf], corners="tt", cols=cols)
    want = [["corner"] + [c.split(".", 1)[1].replace("fin=", "").replace("fx=", "") for c in cols],
            ["tt", "3.1", "4.2", "5.3", "6.4"]]
    if rc != 0 or table != want:
        raise AssertionError(f"exit {rc}, {table}: {err}")
    return "fin and fx together pick each run"


@test
def runfigs_table_says_why():
    text = SIM_OUT.replace("amp_fin=1.52, startup_ns=22.9, fosc_ghz=2.4431, swing_diff_v=1.52",
                           "ngspice: timestep too small; see run.log")
    rc, rows, err = runfigs(text, 2, "fosc_ghz")
    if rc == 0 or rows[2][-1] != "[1]" or "no figures: ngspice: timestep too small" not in " ".join(rows[3]):
        raise AssertionError(f"exit {rc}, {rows}: {err}")
    return f"exit {rc}: {' '.join(rows[3])}"

# ---- model_fit: the block runs of the model bench, as model_bench.py leaves them ----
MODEL_FIT = os.path.join(ROOT, "model", "model_fit.py")
MF = {"f_free": 2.45e9, "a_osc": 1.6, "tau_osc": 8e-9, "b_load": 0.55, "ph0": 110.0, "k": 0.15,
      "f_lock": 120e6, "loss": 1.3, "tau_vgt": 30e-9, "tau_vbinj": 45e-9, "i_off": 5e-5, "i_bias": 5e-4,
      "i_inj": 4.5e-3, "i_lock": 32e-3, "ipd_ua": 0.05}


def mf_phase(m, f1=2.40e9):
    """The drains' phase against the input at f1 for lock strength f_lock: ph0 less asin(df / f_lock)."""
    return float(m["ph0"] - np.degrees(np.arcsin((f1 - m["f_free"]) / m["f_lock"])))


def mf_files(m=None, **change):
    """Folders of the model bench's block runs with known parameters: {relative path: text}."""
    m = dict(MF, **(m or {}))
    m.update(change)
    files = {}
    # freerun: a first-order swing from tail enable, rfo a sine of amplitude b_load
    t = grid(420e-9, 3e-12, 9e-12, 5)
    x = np.clip(t - 250.1e-9, 0.0, None)
    vdo = m["a_osc"] * (1 - np.exp(-x / m["tau_osc"])) * np.sin(2 * np.pi * m["f_free"] * t)
    rfo = m["b_load"] * np.where(t > 300e-9, 1.0, 0.3) * np.sin(2 * np.pi * m["f_free"] * t + 0.3)
    files["freerun/freerun_wave.txt"] = wrdata(t, [1.5 + vdo / 2, 1.5 - vdo / 2, rfo], paired=False)
    files["freerun/run.log"] = (f"fosc_ghz = {m['f_free'] / 1e9!r}\nswing_diff_v = 1.7\n"
                                f"freerun_times = 250.1e-9 420e-9\n")
    # the swing at f_free is never used: K comes from the 2.40 GHz run's swing at its own phase
    cos1 = float(np.cos(np.arcsin((2.40e9 - m["f_free"]) / m["f_lock"])))
    for name, fin, ph, vd1 in (("rf_ffree", m["f_free"], m["ph0"], 2.9),
                               ("rf_2p40", 2.40e9, mf_phase(m), m["a_osc"] * (1 + m["k"] * cos1))):
        files[f"{name}/run.log"] = f"rf_window = 488 300e-9\nrf_bench = {fin!r} 1.5 0.000501187 50\n"
        files[f"{name}/post.log"] = (f"pout_dbm = 10.6\nidd_ma = {m['i_lock'] * 1e3!r}\n"
                                     f"balun_loss_db = {m['loss']!r}\nvd1_v = {vd1!r}\n"
                                     f"lock_phase_deg = {ph!r}\ndrift_deg = {m.get('drift', 0.5)!r}\n")
    # bias step: vgt and vbinj first order from 20.1 ns, the supply current in each state
    t = grid(720e-9, 0.05e-9, 0.2e-9, 6)
    x = np.clip(t - 20.1e-9, 0.0, None)
    vgt = 0.9 * (1 - np.exp(-x / m["tau_vgt"]))
    vbinj = 0.7 * (1 - np.exp(-x / m["tau_vbinj"]))
    idd = -np.where(t < 20.1e-9, m["i_off"], np.where(t < 620.1e-9, m["i_bias"], m["i_inj"]))
    files["biasstep/biasstep.txt"] = wrdata(t, [vgt, vbinj, idd], paired=False)
    files["biasstep/run.log"] = "biasstep_times = 20.1e-9 620.1e-9 720e-9\nbiasstep_bench = 1.5\n"
    files["pdown/run.log"] = f"ipd_ua = {m['ipd_ua']!r}\nenable_max_v = 0\n"
    return files


def model_fit(files):
    """Run model_fit.py on the folders: exit code, figures, stderr, and the .svh's first line."""
    with tempfile.TemporaryDirectory(prefix="measure_test.") as d:
        for name, text in files.items():
            if text is not None:
                os.makedirs(os.path.dirname(os.path.join(d, name)), exist_ok=True)
                with open(os.path.join(d, name), "w") as f:
                    f.write(text)
        out = os.path.join(d, "tt.svh")
        env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
        p = subprocess.run([sys.executable, MODEL_FIT, d, "tt", out], cwd=ROOT, env=env, capture_output=True,
                           text=True)
        head = open(out).readline() if os.path.isfile(out) else ""
    figs = {}
    for line in p.stdout.splitlines():
        mt = FIG.match(line)
        if mt:
            figs[mt.group(1)] = float(mt.group(2))
    return p.returncode, figs, p.stderr.strip(), head


@test
def model_fit_known_answer():
    rc, f, err, head = model_fit(mf_files())
    ok(rc, f, err)
    if not head.startswith("// Generated by model/model_fit.py"):
        raise AssertionError(f"the .svh's first line: {head!r}")
    m = MF
    p_free = m["b_load"] ** 2 / 100.0
    return "; ".join([
        near(f, "F_FREE_HZ", m["f_free"], 1.0),
        near(f, "A_OSC_V", m["a_osc"], 0.005),
        near(f, "TAU_OSC_S", m["tau_osc"], 0.02 * m["tau_osc"]),
        near(f, "PH_REF_DEG", m["ph0"], 1e-9),
        near(f, "K_INJ", m["k"], 0.005),
        near(f, "W_L_RAD_S", 2 * np.pi * m["f_lock"], 0.001 * 2 * np.pi * m["f_lock"]),
        near(f, "LOSS_DB", m["loss"], 1e-9),
        near(f, "R_D_OHM", m["a_osc"] ** 2 / (2 * p_free * 10 ** (m["loss"] / 10)), 0.5),
        near(f, "TAU_BIAS_S", m["tau_vbinj"], 0.02 * m["tau_vbinj"]),
        near(f, "I_PD_A", 5e-8, 1e-15),
        near(f, "I_BIAS_A", m["i_bias"], 1e-7),
        near(f, "I_INJ_A", m["i_inj"], 1e-7),
        near(f, "I_LOCK_A", m["i_lock"], 1e-9),
    ])


@test
def model_fit_other_answer():
    """f_free above the fitted point's other side: the slower bias node vgt, a weaker lock."""
    rc, f, err, _ = model_fit(mf_files(f_free=2.46e9, f_lock=80e6, tau_osc=4e-9, tau_vgt=60e-9, k=0.3,
                                       ph0=-170.0, ipd_ua=-0.012))
    ok(rc, f, err)
    return "; ".join([near(f, "I_PD_A", -1.2e-8, 1e-15),near(f, "W_L_RAD_S", 2 * np.pi * 80e6, 0.001 * 2 * np.pi * 80e6),
                      near(f, "TAU_OSC_S", 4e-9, 0.08e-9), near(f, "TAU_BIAS_S", 60e-9, 1.2e-9),
                      near(f, "K_INJ", 0.3, 0.005), near(f, "PH_REF_DEG", -170.0, 1e-9)])


def model_fit_refused(files, says):
    rc, f, err, head = model_fit(files)
    if head:
        raise AssertionError(f"wrote {head!r} on bad input")
    if says not in err:
        raise AssertionError(f"exit {rc}, not refused with '{says}': {err}")
    return refused(rc, f, err)


@test
def model_fit_refuses_swapped_phase_sign():
    files = mf_files()
    files["rf_2p40/post.log"] = files["rf_2p40/post.log"].replace(
        f"lock_phase_deg = {mf_phase(MF)!r}", f"lock_phase_deg = {2 * MF['ph0'] - mf_phase(MF)!r}")
    return model_fit_refused(files, "not on Adler's stable branch")


@test
def model_fit_refuses_unlocked_point():
    return model_fit_refused(mf_files(drift=400.0), "not locked")


@test
def model_fit_refuses_missing_wave():
    files = mf_files()
    files["freerun/freerun_wave.txt"] = None
    return model_fit_refused(files, "freerun_wave.txt is missing")


@test
def model_fit_refuses_garbled_figure():
    files = mf_files()
    files["rf_ffree/post.log"] = files["rf_ffree/post.log"].replace("vd1_v = ", "vd1_v = 1.2.")
    return model_fit_refused(files, "does not parse")


@test
def model_fit_refuses_missing_pdown():
    files = mf_files()
    files["pdown/run.log"] = "enable_max_v = 0\n"
    return model_fit_refused(files, "0 'ipd_ua' lines")


@test
def model_fit_refuses_negative_pdown():
    return model_fit_refused(mf_files(ipd_ua=-0.5), "out of order")


@test
def model_fit_refuses_short_bias_line():
    files = mf_files()
    files["biasstep/biasstep.txt"] = broken_line(files["biasstep/biasstep.txt"], "short")
    return model_fit_refused(files, "columns")


# ---- the model itself: known-answer case in Icarus, and a weak carrier at each corner's band edges ----
MODEL_SV = os.path.join(ROOT, "model", "purl_lock_model.sv")
PARAMS = os.path.join(ROOT, "model", "params")
CORNERS = ("tt", "ss_hot", "ss_cold_1v6", "ff_hot_1v4", "ff_hot")


def icarus(top, tb, params, *plusargs):
    with tempfile.TemporaryDirectory(prefix="measure_test.") as d:
        vvp = os.path.join(d, "m.vvp")
        p = subprocess.run(["iverilog", "-g2012", f'-DPURL_PARAMS="{params}"', "-s", top, "-o", vvp, tb, MODEL_SV],
                           cwd=ROOT, capture_output=True, text=True)
        if p.returncode != 0:
            raise AssertionError(f"iverilog: {p.stdout.strip()} {p.stderr.strip()}")
        p = subprocess.run(["vvp", "-n", vvp] + list(plusargs), cwd=ROOT, capture_output=True, text=True)
    return p.returncode, p.stdout


@test
def model_known_answers():
    rc, out = icarus("model_check", os.path.join(ROOT, "tests", "cases", "model_check.sv"),
                     os.path.join(ROOT, "tests", "cases", "model_params.svh"))
    passed = [ln for ln in out.splitlines() if ln.startswith("pass ")]
    bad = [ln for ln in out.splitlines() if ln.startswith("FAIL ")]
    if rc != 0 or bad or len(passed) != 39:
        raise AssertionError(f"exit {rc}, {len(passed)} of 39 passed: {'; '.join(bad) or out[-300:]}")
    return (f"{len(passed)} checks: beat above and below, lock inside, inj_en low, -20 and -9 dBm, currents, "
            "the detector's thresholds, delays and bias")


@test
def model_weak_carrier_at_band_edges():
    """-20 dBm at 2.40 and 2.4835 GHz: locked exactly where the edge is within the half-range and the
    carrier above the detector's threshold."""
    said = []
    det = re.search(r"parameter real DET_ON_DBM\s*=\s*(\S+?),", open(MODEL_SV).read())
    if not det:
        raise AssertionError(f"{MODEL_SV}: no DET_ON_DBM")
    detected = -20.0 > float(det.group(1))
    for corner in CORNERS:
        params = os.path.join(PARAMS, f"{corner}.svh")
        if not os.path.isfile(params):
            raise AssertionError(f"{params} is missing")
        text = open(params).read()
        got = {}
        for name in ("F_FREE_HZ", "W_L_RAD_S"):
            mt = re.search(rf"^localparam real {name} = (\S+);", text, re.M)
            if not mt:
                raise AssertionError(f"{params}: no {name}")
            got[name] = float(mt.group(1))
        half = got["W_L_RAD_S"] * 10 ** (-17 / 20) / (2 * np.pi)
        for edge in (2.40e9, 2.4835e9):
            rc, out = icarus("model_point", os.path.join(ROOT, "tb", "model_point.sv"), params,
                             f"+fin={edge!r}", "+pin=-20.0")
            mt = re.search(r"^locked = (\d)$", out, re.M)
            if rc != 0 or not mt:
                raise AssertionError(f"{corner} at {edge:.6g} Hz: exit {rc}: {out[-200:]}")
            inside = abs(edge - got["F_FREE_HZ"]) <= half and detected
            if int(mt.group(1)) != int(inside):
                raise AssertionError(f"{corner} at {edge / 1e9:.4f} GHz, -20 dBm: locked {mt.group(1)}, "
                                     f"f_free {got['F_FREE_HZ'] / 1e9:.4f} GHz, half-range {half / 1e6:.1f} MHz")
            said.append(f"{corner} {edge / 1e9:.4f} {'locked' if inside else 'not locked'}")
    return (f"half-ranges at -20 dBm against the edges' offsets, detector threshold {det.group(1)} dBm: "
            f"{', '.join(said)}")


# ---- model_sweep: the model's lock range from tb/model_sweep.sv's output ----
MODEL_SWEEP = os.path.join(ROOT, "model", "model_sweep.py")


def sweep_text(f_free, spans, drop=None, garble=None):
    """Sweep output: at each level, locked on the offsets (MHz) within its span, over +-300 MHz."""
    lines = [f"sweep_f_free = {f_free:.6f}"]
    for lev, (lo, hi) in spans.items():
        for k in range(-300, 301):
            if k == drop:
                continue
            lk = 1 if lo <= k <= hi else 0
            fin = f_free + k * 1e6
            lines.append(f"point {lev:.1f} {fin:.1f} {lk} {fin if lk else fin - 5e6:.6f} 10.5")
    if garble is not None:
        lines[garble] = lines[garble].replace(" 10.5", " 10.5.1")
    return "\n".join(lines) + "\n"


def model_sweep(*corners):
    """Run model_sweep.py on (corner, text): exit code, {(corner, level): columns}, stderr, CSV rows."""
    with tempfile.TemporaryDirectory(prefix="measure_test.") as d:
        args = []
        for corner, text in corners:
            path = os.path.join(d, f"{corner}.txt")
            with open(path, "w") as f:
                f.write(text)
            args.append(f"{corner}={path}")
        csv = os.path.join(d, "sweep.csv")
        p = subprocess.run([sys.executable, MODEL_SWEEP, "--csv", csv] + args, cwd=ROOT, capture_output=True,
                           text=True)
        ncsv = len(open(csv).read().splitlines()) - 1 if os.path.isfile(csv) else 0
    cols = ("f_free", "low", "high", "below", "above", "e240", "e24835")
    rows = {}
    for line in p.stdout.splitlines():
        w = line.split()
        if len(w) == 9 and w[0] in {c for c, _ in corners}:
            rows[(w[0], w[1])] = dict(zip(cols, w[2:]))
    return p.returncode, rows, p.stderr.strip(), ncsv


@test
def model_sweep_known_answer():
    rc, rows, err, ncsv = model_sweep(("tt", sweep_text(2.44e9, {-3.0: (-100, 90), -20.0: (-14, 14)})),
                                      ("ff_hot", sweep_text(2.41e9, {-3.0: (-60, 80), -20.0: (5, 9)})))
    if rc != 0 or ncsv != 4 * 601:
        raise AssertionError(f"exit {rc}, {ncsv} CSV rows: {err}")
    want = {("tt", "-3"): ("2.3400", "2.5300", "100.0", "90.0", "yes", "yes"),
            ("tt", "-20"): ("2.4260", "2.4540", "14.0", "14.0", "no", "no"),
            ("ff_hot", "-3"): ("2.3500", "2.4900", "60.0", "80.0", "yes", "yes"),
            ("ff_hot", "-20"): ("none", "none", "0.0", "0.0", "no", "no")}
    for k, v in want.items():
        got = rows.get(k)
        if got is None or (got["low"], got["high"], got["below"], got["above"], got["e240"], got["e24835"]) != v:
            raise AssertionError(f"{k}: {got}, want {v}")
    return "edges, half-ranges and band edges at two corners and levels; a span off f_free reads none"


@test
def model_sweep_refuses_missing_point():
    rc, rows, err, _ = model_sweep(("tt", sweep_text(2.44e9, {-3.0: (-100, 90)}, drop=37)))
    return refused(rc, {k: 0 for k in rows}, err)


@test
def model_sweep_refuses_garbled_line():
    rc, rows, err, _ = model_sweep(("tt", sweep_text(2.44e9, {-3.0: (-100, 90)}, garble=200)))
    return refused(rc, {k: 0 for k in rows}, err)

# ---- datasheet: a small project, its configuration and a run's values.csv ----
DS_LIMITS = """kind = "models"
kit = "ihp-sg13g2"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27
[[corner]]
name = "ss"
process = "ss"
vdd = 1.4
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
[[corner]]
name = "ff"
process = "ff"
vdd = 1.6
temp = -40
[[spec]]
name = "gain"
figure = "rf.gain_db"
min = 10
unit = "dB"
at = {fin = [2.40e9, 2.48e9]}
[[spec]]
name = "gain_mm"
figure = "rf.gain_db"
min = 10
unit = "dB"
samples = 4
[[spec]]
name = "ibias"
figure = "bias.i_ua"
max = 60
unit = "uA"
[[spec]]
name = "err"
figure = "model.err_db"
max = 0.5
unit = "dB"
corners = ["tt"]
reason = "once"
[[spec]]
name = "seq"
figure = "seq.failures"
max = 0
corners = ["tt"]
reason = "once"
[[spec]]
name = "late"
figure = "rf.late_ns"
max = 5
unit = "ns"
"""
DS_CONFIG = """include = "signoff/x.limits.toml"
[[cell]]
name = "pa_core"
schematic = "cells/pa_core.spice"
extracted = "build/core_merged.spice"
[[cell]]
name = "pa_bias"
schematic = "cells/pa_bias.spice"
[[bench]]
name = "rf"
deck = "benches/rf.sp"
[[bench]]
name = "bias"
deck = "benches/bias.sp"
[[bench]]
name = "model"
command = "true"
cell = "pa_core"
[[spec]]
name = "hot"
figure = "rf.vds_v"
max = 3
unit = "V"
"""
DS_FILES = {
    "cells/top.spice": ".subckt top a b\nXC a b pa_core\nXB a pa_bias\n.ends top\n",
    "cells/pa_core.spice": ".subckt pa_core a b\nXM1 a b 0 0 sg13_hv_nmos w=1u l=1u\n.ends pa_core\n",
    "cells/pa_bias.spice": ".subckt pa_bias a\nXM1 a a 0 0 sg13_hv_nmos w=1u l=1u\n.ends pa_bias\n",
    "benches/rf.sp": "* rf\n.include $ROOT/cells/top.spice\nX1 n1 n2 top\n.end\n",
    "benches/bias.sp": "* bias\nXB n1 pa_bias\n.end\n",
    "signoff/pending": "x:spec:seq  not built yet: the sequencer bench\n",
    "doc/sheet.md": "# sheet\n\nby hand\n\n" + "<!-- datasheet.py: generated part begins -->\nold\n"
                    + "<!-- datasheet.py: generated part ends -->\n\nafter\n",
}
DS_VALUES = """row,where,value,unit,netlist
gain,tt fin=2400000000.0,12.5,dB,schematic
gain,ss fin=2400000000.0,9.5,dB,schematic
gain,ff fin=2400000000.0,13.25,dB,schematic
gain,tt fin=2480000000.0,12.0,dB,schematic
gain,ss fin=2480000000.0,11.0,dB,schematic
gain,ff fin=2480000000.0,12.75,dB,schematic
gain_mm,tt sample 1,11.0,dB,schematic
gain_mm,tt sample 2,12.0,dB,schematic
gain_mm,tt sample 3,13.0,dB,schematic
gain_mm,tt sample 4,14.0,dB,schematic
ibias,tt,50.0,uA,schematic
ibias,ss,45.0,uA,schematic
err,tt,0.25,dB,schematic
hot,tt,2.5,V,schematic
hot,ff,2.75,V,schematic
"""


def datasheet(values=DS_VALUES, config=DS_CONFIG, files=None):
    """Run datasheet.py on the small project: exit code, {(row, at): cells}, stderr, the doc's text."""
    with tempfile.TemporaryDirectory(prefix="measure_test.") as d:
        todo = dict(DS_FILES, **{"signoff/x.limits.toml": DS_LIMITS, "signoff/x.toml": config,
                                 "values.csv": values}, **(files or {}))
        for name, text in todo.items():
            if text is None:
                continue
            os.makedirs(os.path.dirname(os.path.join(d, name)) or d, exist_ok=True)
            with open(os.path.join(d, name), "w") as f:
                f.write(text)
        p = subprocess.run([sys.executable, DATASHEET, "--root", d, "--config", "signoff/x.toml",
                            "--values", os.path.join(d, "values.csv"), "--run", "run 9",
                            os.path.join(d, "doc/sheet.md")], cwd=ROOT, capture_output=True, text=True)
        doc = open(os.path.join(d, "doc/sheet.md")).read()
    rows = {}
    for line in doc.splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if line.startswith("| ") and len(c) >= 8 and c[0] not in ("row", "corner"):
            rows[(c[0], c[1])] = c
    return p.returncode, rows, p.stderr.strip(), doc


def ds_row(rc, rows, err, doc, key):
    if rc != 0:
        raise AssertionError(f"exit {rc}: {err}")
    if key not in rows:
        raise AssertionError(f"no line for {key}; lines {sorted(rows)}")
    return rows[key]


def ds_is(row, cols, want):
    got = [row[k] for k in cols]
    if got != want:
        raise AssertionError(f"{got}, want {want}")
    return f"{row[0]}, {row[1]}: " + ", ".join(want)


@test
def datasheet_min_typ_max_and_miss():
    r = ds_row(*datasheet(), ("gain", "2.4 GHz"))
    return ds_is(r, range(2, 9), ["9.500", "12.50", "13.25", ">= 10", "dB", "extracted (core)",
                                  "**missed** at ss (9.500)"])


@test
def datasheet_second_fin_met():
    r = ds_row(*datasheet(), ("gain", "2.48 GHz"))
    return ds_is(r, range(2, 9), ["11.00", "12.00", "12.75", ">= 10", "dB", "extracted (core)", "met"])


@test
def datasheet_schematic_bench_and_missing_corner():
    r = ds_row(*datasheet(), ("ibias", "-"))
    return ds_is(r, range(2, 9), ["45.00", "50.00", "50.00", "<= 60", "uA", "schematic",
                                  "met; not run at ff"])


@test
def datasheet_model_bench():
    r = ds_row(*datasheet(), ("err", "-"))
    return ds_is(r, range(2, 8), ["(tt only)", "0.2500", "(tt only)", "<= 0.5", "dB", "model"])


@test
def datasheet_not_run_with_pending_reason():
    r = ds_row(*datasheet(), ("seq", "-"))
    return ds_is(r, [3, 7, 8], ["not run", "-", "not run: not built yet: the sequencer bench"])


@test
def datasheet_not_run_without_value():
    r = ds_row(*datasheet(), ("late", "-"))
    return ds_is(r, [3, 7, 8], ["not run", "extracted (core)", "not run: no value in the run's values.csv"])


@test
def datasheet_mismatch_min_mean_max():
    r = ds_row(*datasheet(), ("gain_mm", "tt"))
    return ds_is(r, range(2, 10), ["11.00", "12.50", "14.00", "4", ">= 10", "dB", "extracted (core)", "met"])


@test
def datasheet_mismatch_each_corner_apart():
    more = "".join(f"gain_mm,ss sample {k},{v},dB,schematic\n" for k, v in ((1, 9.0), (2, 10.0), (3, 11.0), (4, 12.0)))
    rc, rows, err, doc = datasheet(values=DS_VALUES + more)
    ds_is(ds_row(rc, rows, err, doc, ("gain_mm", "tt")), range(2, 6), ["11.00", "12.50", "14.00", "4"])
    return ds_is(ds_row(rc, rows, err, doc, ("gain_mm", "ss")), [2, 3, 4, 5, 9],
                 ["9.000", "10.50", "12.00", "4", "**missed** by 1 of 4 samples"])


@test
def datasheet_project_row_and_hand_text_kept():
    rc, rows, err, doc = datasheet()
    r = ds_row(rc, rows, err, doc, ("hot", "-"))
    for s in ("by hand", "after", "from run 9"):
        if s not in doc:
            raise AssertionError(f"'{s}' not in the written doc")
    if "\nold\n" in doc:
        raise AssertionError("the old generated part is still there")
    return ds_is(r, range(2, 9), ["2.500", "2.500", "2.750", "<= 3", "V", "extracted (core)", "met; not run at ss"])


@test
def datasheet_whole_core_extracted():
    cfg = DS_CONFIG.replace('schematic = "cells/pa_bias.spice"',
                            'schematic = "cells/pa_bias.spice"\nextracted = "build/bias.spice"')
    r = ds_row(*datasheet(config=cfg), ("gain", "2.48 GHz"))
    return ds_is(r, [7], ["extracted"])


def ds_refused(says, rc, rows, err, doc):
    if rc == 0:
        raise AssertionError("exit 0 on bad input")
    if "\nold\n" not in doc:
        raise AssertionError("the doc was rewritten on bad input")
    if says not in err:
        raise AssertionError(f"refused, but not with '{says}': {err}")
    return f"exit {rc}: {err}"


@test
def datasheet_refuses_garbled_value():
    return ds_refused("is not a number", *datasheet(DS_VALUES.replace("12.75", "12.7.5")))


@test
def datasheet_refuses_unknown_row():
    return ds_refused("rows the configuration does not have: ['gian']",
                      *datasheet(DS_VALUES.replace("gain,ss fin=2400000000.0", "gian,ss fin=2400000000.0")))


@test
def datasheet_refuses_bad_header():
    return ds_refused("header", *datasheet(DS_VALUES.replace("row,where,value,unit,netlist",
                                                             "row,where,value,unit")))


@test
def datasheet_refuses_unparsed_where():
    return ds_refused("does not parse", *datasheet(DS_VALUES.replace("tt sample 2", "tt sampel 2")))


@test
def datasheet_refuses_missing_values_file():
    return ds_refused("no such file", *datasheet(values=None))


@test
def datasheet_refuses_doc_without_markers():
    rc, rows, err, doc = datasheet(files={"doc/sheet.md": "# sheet\n\nold\n"})
    return ds_refused("not one pair of marker lines", rc, rows, err, doc)


@test
def datasheet_refuses_deck_with_no_cell():
    return ds_refused("simulates no cell", *datasheet(files={"benches/bias.sp": "* bias\nR1 a 0 1k\n.end\n"}))


@test
def datasheet_logic_benches():
    cfg = DS_CONFIG + '[[bench]]\nname = "seq"\ncommand = "true"\nno_corners = "logic"\n'
    r = ds_row(*datasheet(DS_VALUES + "seq,tt,0,,schematic\n", cfg), ("seq", "-"))
    return ds_is(r, [3, 7, 8], ["0", "model, driven by the RTL and its netlist (Icarus)", "met"])


@test
def datasheet_refuses_unknown_command_bench():
    cfg = DS_CONFIG + '[[bench]]\nname = "trim"\ncommand = "true"\nno_corners = "once"\n'
    return ds_refused("source can't be told", *datasheet(config=cfg))


@test
def datasheet_refuses_wrong_unit():
    return ds_refused("values in ['mA', 'uA']", *datasheet(DS_VALUES.replace("45.0,uA", "45.0,mA")))



# ---- perfinger: the per-finger netlist's runs against the merged one's ----
PF_FINS = (2.40e9, 2.44e9, 2.4835e9)


def pf_folder(root, name, f_ghz, pout, drop=None, garble=None):
    """make perfinger's folder of one netlist: freerun at tt, rf at the three fin, Pout in pout[k]."""
    d = os.path.join(root, name)
    fr = os.path.join(d, "freerun", "spec", "freerun", "tt")
    os.makedirs(fr)
    with open(os.path.join(fr, "run.log"), "w") as f:
        f.write(f"startup_ns = 40\nfosc_ghz = {f_ghz!r}\n")
    for k, fin in enumerate(PF_FINS):
        if k == drop:
            continue
        r = os.path.join(d, "rf", "spec", "rf", f"tt_fin_{fin!r}")
        os.makedirs(r)
        with open(os.path.join(r, "run.log"), "w") as f:
            f.write(f"rf_window = 488 300e-9\nrf_bench = {fin!r} 1.5 0.000501187 50\n")
        post = f"pout_dbm = {pout[k]!r}\ns11_db = -8.5\ntail_ma = 27.6\ndrift_deg = {1.0 + k}\n"
        if k == garble:
            post = post.replace("s11_db = -8.5", "s11_db = -8.5.1")
        with open(os.path.join(r, "post.log"), "w") as f:
            f.write(post)
    return d


def perfinger(merged, per, **kw):
    with tempfile.TemporaryDirectory(prefix="measure_test.") as root:
        a = pf_folder(root, "merged", *merged)
        b = pf_folder(root, "perfinger", *per, **kw)
        p = subprocess.run([sys.executable, PERFINGER, "--fin", ",".join(repr(f) for f in PF_FINS), a, b],
                           cwd=ROOT, capture_output=True, text=True)
    figs = {m.group(1): float(m.group(2)) for m in map(FIG.match, p.stdout.splitlines()) if m}
    return p.returncode, figs, p.stderr.strip()


@test
def perfinger_within_limits():
    f = ok(*perfinger((2.4301, [11.6, 11.65, 11.5]), (2.4385, [11.5, 11.62, 11.45])))
    return "; ".join([near(f, "perfinger_df_mhz", 8.4, 1e-6), near(f, "perfinger_dpout_db", 0.1, 1e-6)])


@test
def perfinger_over_limits():
    rc, f, err = perfinger((2.4301, [11.6, 11.65, 11.5]), (2.4190, [11.6, 11.65, 11.25]))
    near(f, "perfinger_df_mhz", 11.1, 1e-6)
    near(f, "perfinger_dpout_db", 0.25, 1e-6)
    if rc == 0 or "f_free differs by 11.1 MHz" not in err or "Pout differs by up to 0.250 dB" not in err:
        raise AssertionError(f"exit {rc}: {err}")
    return f"exit {rc}: {err}"


@test
def perfinger_refuses_missing_run():
    return refused(*perfinger((2.43, [11.6] * 3), (2.43, [11.6] * 3), drop=1))


@test
def perfinger_refuses_garbled_figure():
    return refused(*perfinger((2.43, [11.6] * 3), (2.43, [11.6] * 3), garble=2))


# ---- plots: inputs refused before anything is drawn (matplotlib is not needed for these) ----
def plots(args, sweep=None, drop=()):
    """Run plots.py on synthetic lock-range folders of the five corners: exit code, stderr."""
    with tempfile.TemporaryDirectory(prefix="measure_test.") as root:
        for c in ("tt", "ss_hot", "ss_cold_1v6", "ff_hot_1v4", "ff_hot"):
            lr_folders(root, c, 2.44, [(2.30, 2.60)], drop=drop)
        if sweep is not None:
            with open(os.path.join(root, "sweep.csv"), "w") as f:
                f.write(sweep)
        argv = [a.replace("LR", root).replace("SWEEP", os.path.join(root, "sweep.csv")) for a in args]
        p = subprocess.run([sys.executable, PLOTS] + argv + [os.path.join(root, "out.png")], cwd=ROOT,
                           capture_output=True, text=True)
    return p.returncode, p.stderr.strip()


def plots_refused(says, rc, err):
    if rc == 0 or says not in err:
        raise AssertionError(f"exit {rc}, want a refusal with '{says}': {err}")
    return f"exit {rc}: {err}"


@test
def plots_band_refuses_run_without_pae():
    return plots_refused("0 'pae_pct' lines", *plots(["band", "LR"]))


@test
def plots_lockmodel_refuses_bad_header():
    return plots_refused("header does not begin corner, in_dbm, f_in_hz, locked",
                         *plots(["lockmodel", "SWEEP", "LR"], sweep="corner,level,f_in,locked\ntt,-3,2.4e9,1\n"))


@test
def plots_lockmodel_refuses_locked_not_0_or_1():
    return plots_refused("out of range", *plots(["lockmodel", "SWEEP", "LR"],
                                                sweep="corner,in_dbm,f_in_hz,locked,out_hz\ntt,-3,2.4e9,2,2.4e9\n"))


def listed_misses():
    """measure:NAME rows of signoff/pending: tests known to fail, with their reasons."""
    rows = {}
    for line in open(PENDING):
        m = re.match(r"^measure:(\S+)\s+(.*)$", line)
        if m:
            rows[m.group(1)] = m.group(2)
    return rows


def main():
    misses = listed_misses()
    names = [f.__name__ for f in TESTS]
    passed = failed = 0
    bad = False
    for k in sorted(set(misses) - set(names)):
        print(f"FAIL measure:{k} is listed in signoff/pending but no such test exists")
        failed += 1
        bad = True
    for f in TESTS:
        name = f.__name__
        try:
            detail = f()
            good = True
        except AssertionError as e:
            detail = str(e)
            good = False
        if name in misses:
            if good:
                print(f"FAIL {name}: passes but is listed as a known miss in signoff/pending; "
                      f"remove its row ({detail})")
                failed += 1
                bad = True
            else:
                print(f"listed miss {name}: {detail} (signoff/pending: {misses[name]})")
                failed += 1
        elif good:
            print(f"pass {name}: {detail}")
            passed += 1
        else:
            print(f"FAIL {name}: {detail}")
            failed += 1
            bad = True
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()

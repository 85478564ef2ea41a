#!/usr/bin/env python3
"""model_bench: block runs at one corner, the model's fit, and the model against the transistors."""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402

WHO = "model_bench"
ROOT = os.getcwd()
BAND_EDGE = 2.4835e9
CENTRE = 2.44e9
FIT_FIN = 2.40e9
PIN_DBM = -3.0
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
# ngspice's own words for a run that went wrong
NG_ERROR = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|no such vector|"
                      r"could not find|doanalyses|singular matrix", re.I | re.M)


PD_TEMP = 85  # power-down current, as the pdown row
PD_PAV_DBM = -300.0  # no carrier
# the corners of model_agrees and model_phase: the transistors are run at the compared points there only
COMPARED = ("tt",)


def fail(why):
    sys.exit(f"{WHO}: {why}")


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"${name} is not set: run through signoff sim or signoff run")
    return v


def deck(src, name, fin=None, after_tran=(), temp=None, pav_dbm=None):
    """A block deck in its own folder: the project's deck text on the corner's header and cells."""
    with open(os.path.join(ROOT, src)) as f:
        lines = f.read().splitlines()
    body = lines[1:]
    for par, value in (("fin", fin), ("pav_dbm", pav_dbm)):
        if value is None:
            continue
        k = [i for i, ln in enumerate(body) if ln.startswith(f".param {par}=")]
        if len(k) != 1:
            fail(f"{src}: {len(k)} '.param {par}=' lines, not 1")
        body[k[0]] = f".param {par}={value!r}"
    if after_tran:
        k = [i for i, ln in enumerate(body) if ln.startswith("tran ")]
        if len(k) != 1:
            fail(f"{src}: {len(k)} tran lines, not 1")
        body[k[0] + 1:k[0] + 1] = list(after_tran)
    head = [lines[0], f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    if temp is not None:
        head.append(f".temp {temp}")  # the last .temp holds
    text = "\n".join(head + body) + "\n"
    d = os.path.join(env("SIGNOFF_DIR"), name)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write(text.replace("$ROOT", ROOT))
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(SPICEINIT + "".join(f"osdi '{os.path.join(osdi, o)}'\n" for o in OSDI))
    return d


def ngspice(d):
    """Run the folder's deck, one thread; its output is run.log. Exits on any error."""
    with open(os.path.join(d, "run.log"), "w") as log:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(d, "run.log"), errors="replace").read()
    m = NG_ERROR.search(text)
    if p.returncode != 0 or m:
        fail(f"ngspice in {d} ended with exit {p.returncode}" + (f": '{m.group(0).strip()}'" if m else ""))
    print(f"{WHO}: ran {os.path.basename(d)}", file=sys.stderr)


def rf_run(name, fin):
    d = deck("benches/rf.sp", name, fin=fin)
    ngspice(d)
    with open(os.path.join(d, "post.log"), "w") as log:
        p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "rfpost.py")], cwd=ROOT, stdout=log,
                           stderr=subprocess.STDOUT, env=dict(os.environ, SIGNOFF_DIR=d))
    if p.returncode != 0:
        fail(f"rfpost in {d} ended with exit {p.returncode}: {open(os.path.join(d, 'post.log')).read().strip()}")
    return d


def model_point(vvp, fin, pin):
    """The model at one carrier, woken as the sequencer wakes it: its figures by name."""
    p = subprocess.run(["vvp", "-n", vvp, f"+fin={fin!r}", f"+pin={pin!r}"], capture_output=True, text=True)
    figs = dict(re.findall(r"^(\w+) = (\S+)$", p.stdout, re.M))
    need = ("pout_dbm", "phase_deg", "out_hz", "locked", "idd_ma", "wake_ns")
    if p.returncode != 0 or any(k not in figs for k in need):
        fail(f"the model at {fin:.6g} Hz, {pin} dBm: exit {p.returncode}: {p.stdout.strip()} {p.stderr.strip()}")
    try:
        return {k: float(figs[k]) for k in need}
    except ValueError:
        fail(f"the model at {fin:.6g} Hz printed a figure that does not parse: {p.stdout.strip()}")


def main():
    top = env("SIGNOFF_DIR")
    corner = env("SIGNOFF_CORNER")
    # block runs, one at a time (one thread, as signoff schedules it)
    fr = deck("benches/freerun.sp", "freerun", after_tran=(
        "set wr_singlescale", "wrdata freerun_wave.txt v(outp) v(outn) v(rfo)",
        'echo "freerun_times = $&t_k $&tstop"'))
    ngspice(fr)
    try:
        f_free = model_fit.figure(os.path.join(fr, "run.log"), "fosc_ghz") * 1e9
    except model_fit.Bad as e:
        fail(str(e))
    rf_run("rf_ffree", round(f_free / 1e3) * 1e3)
    rf_run("rf_2p40", FIT_FIN)
    ngspice(deck("benches/biasstep.sp", "biasstep"))
    compared = corner in COMPARED
    if compared:
        tc = rf_run("rf_2p44", CENTRE)
        te = rf_run("rf_2p4835", BAND_EDGE)
    # pdown at the specification's 85 C, carrier off
    ngspice(deck("benches/pdown.sp", "pdown", temp=PD_TEMP, pav_dbm=PD_PAV_DBM))
    svh = os.path.join(top, f"{corner}.svh")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "model", "model_fit.py"), top, corner, svh],
                       capture_output=True, text=True)
    if p.returncode != 0:
        fail(f"the fit: {p.stderr.strip()}")
    fitted = dict(re.findall(r"^(\w+) = (\S+)$", p.stdout, re.M))

    # the model, woken by the sequencer's counts, at the centre and the upper band edge
    vvp = os.path.join(top, "model_point.vvp")
    p = subprocess.run(["iverilog", "-g2012", f'-DPURL_PARAMS="{svh}"', "-s", "model_point", "-o", vvp,
                        os.path.join(ROOT, "tb", "model_point.sv"),
                        os.path.join(ROOT, "model", "purl_lock_model.sv")], capture_output=True, text=True)
    if p.returncode != 0:
        fail(f"iverilog: {p.stdout.strip()} {p.stderr.strip()}")
    mc = model_point(vvp, CENTRE, PIN_DBM)
    me = model_point(vvp, BAND_EDGE, PIN_DBM)
    print(f"f_free_ghz = {float(fitted['F_FREE_HZ']) / 1e9:.6g}")
    print(f"half_range_mhz = {float(fitted['W_L_RAD_S']) / (2 * math.pi) / 1e6:.6g}")
    print(f"k_inj = {float(fitted['K_INJ']):.4g}")
    print(f"tau_osc_ns = {float(fitted['TAU_OSC_S']) * 1e9:.4g}")
    print(f"tau_bias_ns = {float(fitted['TAU_BIAS_S']) * 1e9:.4g}")
    print(f"r_d_ohm = {float(fitted['R_D_OHM']):.4g}")
    print(f"pout_dbm = {mc['pout_dbm']:.4f}")
    print(f"locked_2p44 = {mc['locked']:.0f}")
    print(f"locked_2p4835 = {me['locked']:.0f}")
    print(f"phase_2p4835_deg = {me['phase_deg']:.3f}")
    print(f"wake_ns = {mc['wake_ns']:.4g}")
    print(f"idd_ma = {mc['idd_ma']:.4g}")
    if not compared:
        return
    # the transistors at the two compared points (run before the fit, never read by it)
    try:
        p_tr = model_fit.figure(os.path.join(tc, "post.log"), "pout_dbm")
        ph_tr = model_fit.figure(os.path.join(te, "post.log"), "lock_phase_deg")
        drift = model_fit.figure(os.path.join(te, "post.log"), "drift_deg")
    except model_fit.Bad as e:
        fail(str(e))
    print(f"tr_pout_dbm = {p_tr:.4f}")
    print(f"tr_phase_2p4835_deg = {ph_tr:.3f}")
    print(f"pout_err_db = {abs(mc['pout_dbm'] - p_tr):.4f}")
    if drift > model_fit.LOCK_MAX_DEG or not me["locked"]:
        print(f"{WHO}: no locked phase to compare at 2.4835 GHz (transistors' drift {drift:.4g} deg, "
              f"model locked {me['locked']:.0f}): the phase error is read as 180 deg")
        print("phase_err_deg = 180")
    else:
        print(f"phase_err_deg = {abs(model_fit.wrap_deg(me['phase_deg'] - ph_tr)):.3f}")


if __name__ == "__main__":
    main()

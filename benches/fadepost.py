#!/usr/bin/env python3
"""fadepost: the detector's turn-on and release and the lock's first beat, from fade.sp's waveforms."""
import os

import numpy as np

from waves import crossings, fail, read_wrdata, run_log_values

WHO = "fadepost"
# the carrier the specification locks to, dBm available
P_CARRIER = -3.0
# a beat: the output-to-input phase moving more than BEAT_DEG over BEAT_S
BEAT_DEG = 10.0
BEAT_S = 2e-9
# the fade ends this far under the release; no beat by then reads a margin of at least this
END_DB = 2.0
# the fastest fade, dB/ns
R_FADE = 0.015


def at(t, v, tc):
    return float(np.interp(tc, t, v))


def phase(t, vin, vout, fin):
    """Output-to-input phase in degrees, unwrapped, at each rising crossing of the input."""
    ti = crossings(t, vin, 0.0, rising=True)
    to = crossings(t, vout, 0.0, rising=True)
    if len(ti) < 20 or len(to) < 20:
        fail(WHO, "the input or the copy's output has too few crossings")
    ti = ti[(ti >= to[0]) & (ti < to[-1])]
    j = np.searchsorted(to, ti)
    frac = (to[j] - ti) * fin
    return ti, np.degrees(np.unwrap(2 * np.pi * frac))


def swing(tp, ph, t0, t1):
    """For each input crossing in [t0, t1 - BEAT_S]: the phase's move over the next BEAT_S."""
    k = (tp >= t0) & (tp <= t1 - BEAT_S)
    if k.sum() < 2:
        fail(WHO, f"too few input crossings between {t0 * 1e9:.4g} and {t1 * 1e9:.4g} ns")
    return tp[k], np.abs(np.interp(tp[k] + BEAT_S, tp, ph) - ph[k])


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    p_lo, r_up, t_lock, t_settle, r_f, t_end, t_max, fin, vsup = run_log_values(d, "fade_times", WHO, 9)
    if not (p_lo < P_CARRIER and r_up > 0 and t_lock > 0 and t_settle > 0 and 0 < t_end <= t_max):
        fail(WHO, "the timeline in run.log is out of order")
    if not (fin > 0 and vsup > 0 and r_f > 0):
        fail(WHO, "fin, vsup and the fade's rate must be positive")
    if r_f > R_FADE:
        fail(WHO, f"the fade is set to {r_f:.4g} dB/ns, faster than {R_FADE}")
    t, (pw, car, src, vdo, tk) = read_wrdata(os.path.join(d, "fade_wave.txt"), 5, WHO, paired=False)
    if t[0] > 0 or abs(t[-1] - t_end) > 1e-12:
        fail(WHO, "the waveforms do not cover the run")
    half = vsup / 2
    up = crossings(t, car, half, rising=True)
    dn = crossings(t, car, half, rising=False)

    # the step and the fade's start, from the deck's timer (ns since the turn-on)
    ts = crossings(t, tk, t_lock, rising=True)
    tf = crossings(t, tk, t_lock + t_settle, rising=True)
    if len(ts) != 1 or len(tf) != 1:
        fail(WHO, "the timer never reached the step and the fade")
    t_s, t_f0 = float(ts[0]), float(tf[0])

    # the turn-on: one rise on the ramp up, from low
    if car[0] > half:
        fail(WHO, "the detector is high at the ramp's start")
    if len(up) == 0 or up[0] > t_s:
        fail(WHO, "the detector did not rise on the ramp up")
    if len(up[up < t_f0]) != 1 or len(dn[dn < t_f0]) != 0:
        fail(WHO, "the detector chattered or fell before the fade")
    t_on = float(up[0])
    p_on = at(t, pw, t_on)
    if p_on < p_lo + 0.3:
        fail(WHO, f"the detector rose at {p_on:.4g} dBm, within 0.3 dB of the ramp's start")
    ramp = (t > 1e-9) & (t < t_on)
    if np.any(np.abs(pw[ramp] - (p_lo + r_up * t[ramp])) > 0.01):
        fail(WHO, "the power is off the ramp up before the turn-on")
    p_step = at(t, pw, t_f0)
    if abs(p_step - (p_on - 1)) > 0.05:
        fail(WHO, f"the step is to {p_step:.4g} dBm, not 1 dB under the turn-on at {p_on:.4g} dBm")

    # the fade no faster than r_f, over each ns
    fd = t >= t_f0
    tg = np.arange(t_f0, t_end - 1e-9, 0.25e-9)
    if len(tg) < 2:
        fail(WHO, "the fade is shorter than 1 ns")
    slope = (np.interp(tg, t, pw) - np.interp(tg + 1e-9, t, pw)) / 1.0
    if slope.max() > r_f * 1.01 or np.any(np.diff(pw[fd]) > 1e-6):
        fail(WHO, f"the carrier fades {slope.max():.4g} dB/ns at most, or rises, against {r_f:.4g}")

    # the release: the first fall on the fade; any rise after it is a refire
    rel = dn[dn > t_f0]
    if len(rel) == 0:
        fail(WHO, "the detector did not release on the fade")
    t_rel = float(rel[0])
    p_rel = at(t, pw, t_rel)
    refire = int(np.sum(up > t_rel))
    p_end = float(pw[-1])
    if p_end > p_rel - END_DB + 0.01:
        fail(WHO, f"the fade ends at {p_end:.4g} dBm, less than {END_DB} dB under the release at "
                  f"{p_rel:.4g} dBm")

    # the copy: locked before the step, then the first beat on the fade
    tp, ph = phase(t, src, vdo, fin)
    _, mv = swing(tp, ph, t_s - 10e-9, t_s)
    if mv.max() > BEAT_DEG:
        fail(WHO, f"the copy is not locked at -3 dBm: its phase moved {mv.max():.3g} deg in 2 ns "
                  "before the step")
    tb, mv = swing(tp, ph, t_f0, t_end)
    beat = tb[mv > BEAT_DEG]
    if len(beat):
        p_beat = at(t, pw, float(beat[0]))
        margin = p_rel - p_beat
    else:
        p_beat = p_end
        margin = p_rel - p_end
        print(f"{WHO}: no beat down to {p_end:.4g} dBm, {margin:.3g} dB under the release: "
              "fade_beat_dbm reads the fade's end and fade_margin_db the least the margin can be")

    print(f"fade_on_dbm = {p_on:.4g}")
    print(f"det_on_margin_db = {P_CARRIER - p_on:.4g}")
    print(f"fade_step_dbm = {p_step:.4g}")
    print(f"fade_release_dbm = {p_rel:.4g}")
    print(f"fade_hyst_db = {p_on - p_rel:.4g}")
    print(f"fade_beat_dbm = {p_beat:.4g}")
    print(f"fade_margin_db = {margin:.4g}")
    print(f"fade_refire = {refire}")
    print(f"fade_end_dbm = {p_end:.4g}")


if __name__ == "__main__":
    main()

"""The model's parameters at one corner, from the block benches' figures.

    gain_db      ota_settle: a0_swing_db, the settled output over the settled input at -0.4 V
    eps          ota_settle: what the 0.4 V step (s1) leaves at the end of its phase, as a fraction
                 of the step, against the value after a long hold
    vos          the input pair's offset, 3 sigma, from the kit's threshold mismatch (3.9 mV um over
                 sqrt(W L) for sg13_lv NMOS) and the pair's size in cells/ash_ota.spice
    comp_noise   comp_noise: noise_uv, the comparator's input-referred noise at a decision
    comp_vos     the comparator's offset after storage: the architecture's budget (0.8 mV, 3 sigma),
                 no bench prints it yet
    noise_figs   ota_noise: the noise frozen across the capacitors in each setting (model/noise.py)
    cpar         the core's plate parasitics, in units of each plate's capacitor (model/core_par.py)
"""
import math
import os
import re

import numpy as np

from meas import settle

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
AVT_N = 3.9e-3 * 1e-6            # V m, sg13_lv NMOS (tool notes: mismatch as the sign-off applies it)
COMP_VOS_BUDGET = 0.8e-3         # V, architecture, ash_comp: offset after storage, 3 sigma


def pair_offset_3sigma(path=os.path.join(ROOT, "cells", "ash_ota.spice")):
    """3 sigma input offset of the op-amp's pair XM1A/XM1B (V)."""
    wl = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"(XM1[AB])\s.*\bw=([\d.]+)u\s+l=([\d.]+)u", line, re.I)
            if m:
                wl[m.group(1).upper()] = float(m.group(2)) * float(m.group(3)) * 1e-12
    if set(wl) != {"XM1A", "XM1B"}:
        raise ValueError(f"{path}: the input pair XM1A/XM1B with w and l was not found")
    sigma = AVT_N * math.sqrt(1 / wl["XM1A"] + 1 / wl["XM1B"])
    return 3 * sigma


def residual(where, step="s1"):
    """eps of equation (3): (v(t_stop) - final) / (v(t_make) - final) of one step of ota_settle."""
    t, v = settle.read_wave(os.path.join(where, "settle.txt"))
    steps = {n: ts for n, *ts in settle.read_steps(os.path.join(where, "settle_steps.txt"))}
    if step not in steps:
        raise ValueError(f"ota_settle printed no step {step}")
    t_make, t_stop, t_final = steps[step]
    tail = (t >= t_final - settle.FINAL_WINDOW) & (t <= t_final)
    if np.count_nonzero(tail) < 3:
        raise ValueError("ota_settle: too few samples before the step's final value")
    final = float(np.mean(v[tail]))
    start = float(np.interp(t_make, t, v))
    end = float(np.interp(t_stop, t, v))
    if abs(start - final) < 0.1:
        raise ValueError(f"ota_settle's step {step} is {1e3 * (final - start):.1f} mV, not a 0.4 V step")
    return (end - final) / (start - final)

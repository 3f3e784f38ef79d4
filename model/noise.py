"""Noise of one conversion, summed event by event from the settings table (design review R1, N1).

The residue is never amplified, so a charge frozen onto a capacitor at the end of a phase moves the
final residue r (input referred, the quantity the last decision is made on) by a fixed weight:

    dr = sum over capacitors X of  w_X(p) * dv_X          dv_X: differential voltage frozen across X

w_X(p) comes from the ideal charge model (model/charge.py) replaying ash_ctrl's schedule
(model/schedule.py): a differential charge C dv put on X after phase p, the later phases run as they
were, and the change of r read off. The frozen voltages of one phase are correlated (a floating
island's charge only moves between its capacitors), so each setting S gives a covariance K_S of the
dv_X of its active capacitors, from .noise of the op-amp in that setting's network with the core's
switches (benches/ota_noise.sp prints var and pairwise sums). An event's variance is then

    var_p = w(p)^T K_S(p) w(p)

and the input-referred noise of a conversion, with the comparator's own and the quantisation,

    v_n^2 = <sum_p var_p> + v_comp^2 + LSB^2 / 12         (<> over conversions)
    SNDR  = 20 log10( A / sqrt(2) / v_n ),   A = 0.4 V * 10^(-1/20)   (a -1 dBFS tone)

An estimate: ngspice has no periodic noise analysis, and its devices are silent in transient.
"""
import functools
import itertools
import math

import numpy as np

from . import charge, schedule, settings

K_B = 1.380649e-23
FULL_SCALE = 0.4                 # V, differential peak
LSB = 2 * FULL_SCALE / 1024
CAPS = ("rp", "sp", "ip", "rc", "sc", "ic", "e")


def kt_c(c, temp_c):
    """rms voltage (V) that a switch freezes on capacitance c (F) at temp_c (C)."""
    return math.sqrt(K_B * (temp_c + 273.15) / c)


def sndr_db(vn_rms, level_dbfs=-1.0):
    """SNDR (dB) of a sine at level_dbfs against input-referred noise vn_rms (V), quantisation in."""
    a = FULL_SCALE * 10 ** (level_dbfs / 20)
    return 20 * math.log10(a / math.sqrt(2) / vn_rms)


def closed(names):
    g = set()
    for n in names:
        g |= settings.setting_groups(n)
    return g


SRC_REF = {"refp": 0.2, "refn": -0.2}


def replay(vin, core=None):
    """One conversion of vin (V, differential) on the ideal charge model: [(settings, charges after
    the phase)] for phases 0..27, and the code."""
    core = core or charge.Core()
    src = dict(SRC_REF, vinp=vin / 2, vinn=-vin / 2)
    for _ in range(2):
        core.step(settings.setting_groups("reset"), src)
    sched = schedule.Schedule()
    cmp, phases, bits = 0, [], []
    for ph in range(28):
        names = sched.setting(ph, cmp)
        sched.advance(ph, cmp)
        core.step(closed(names), src)
        phases.append((names, dict(core.q)))
        if ph in schedule.DECIDE:
            cmp = int(core.residue() < 0)     # the comparator sees -(out1 - out2)
            bits.append(cmp)
    return phases, sum(b << (9 - k) for k, b in enumerate(bits)), src


def _finish(phases, src, p, q):
    """Final residue, out1 - out2 after phase 27, from charges q after phase p."""
    core = charge.Core()
    core.q = q
    for names, _ in phases[p + 1:]:
        core.step(closed(names), src)
    return core.residue()


@functools.lru_cache(maxsize=None)
def weights(vin, dv=1e-3):
    """{(phase, setting, cap): w} for one conversion: the change of the final residue (input
    referred, minus out1 - out2) per volt of differential voltage frozen across cap at the end of
    the phase; and the conversion's code."""
    phases, code, src = replay(vin)
    c = charge.Core().c
    out = {}
    for p, (names, q) in enumerate(phases):
        key = "+".join(names)
        if p == 27:
            out[(p, key, "ic")] = 1.0       # the last decision is made on this residue itself
            continue
        r0 = _finish(phases, src, p, dict(q))
        for x in sorted(active(base_setting(key))):
            qq = dict(q)
            qq[x + "1"] += c[x + "1"] * dv / 2
            qq[x + "2"] -= c[x + "2"] * dv / 2
            w = -(_finish(phases, src, p, qq) - r0) / dv
            if abs(w) > 1e-9:
                out[(p, key, x)] = w
    return out, code


@functools.lru_cache(maxsize=None)
def active(setting):
    """Capacitors whose charge a setting can change (the others hold theirs through it), tried from
    states that other settings left with random sources."""
    got = set()
    rng = np.random.default_rng(1)
    names = setting.split("+")
    for before in ("1", "2", "3", "5", "6", "8", "11"):
        core = charge.Core()
        for s in ("reset", "1", "2", before):
            core.step(closed([s]), {k: rng.uniform(-0.3, 0.3) for k in ("refp", "refn", "vinp", "vinn")})
        q0 = dict(core.q)
        core.step(closed(names), {k: rng.uniform(-0.3, 0.3) for k in ("refp", "refn", "vinp", "vinn")})
        for x in CAPS:
            if any(abs(core.q[x + s] - q0[x + s]) > 1e-9 for s in "12"):
                got.add(x)
    return got


def base_setting(names):
    """The setting whose network sets a phase's noise ('8+lsbclr' -> '8': the p-set clear that
    the LSB convert adds touches no capacitor that is weighted)."""
    return names.split("+")[0]


def needed(vins=None):
    """{setting: sorted caps} whose frozen noise has a weight in some conversion: what
    benches/ota_noise.sp must measure."""
    vins = vins if vins is not None else test_inputs()
    act = {}
    out = {}
    for v in vins:
        w, _ = weights(v)
        for (p, s, x), val in w.items():
            b = base_setting(s)
            if b not in act:
                act[b] = active(b)
            if x in act[b]:
                out.setdefault(b, set()).add(x)
    return {s: sorted(c) for s, c in out.items()}


def test_inputs(n=16):
    """Inputs spread over the range at bin centres, fixed: the conversions the sum averages."""
    k = np.arange(n)
    codes = np.round(16 + (1024 - 32) * (k + 0.5) / n)
    return [float((c - 511.5) * LSB) for c in codes]


def covariance(figs, setting, caps):
    """K_S (V^2) from the deck's rms figures n<S>_<X>_uv and n<S>_<X>_<Y>_uv (sum of the two)."""
    n = len(caps)
    k = np.zeros((n, n))
    for i, x in enumerate(caps):
        k[i, i] = (figs[f"n{setting}_{x}_uv"] * 1e-6) ** 2
    for (i, x), (j, y) in itertools.combinations(enumerate(caps), 2):
        s = (figs[f"n{setting}_{x}_{y}_uv"] * 1e-6) ** 2
        k[i, j] = k[j, i] = (s - k[i, i] - k[j, j]) / 2
    return k


def event_sum(figs, vins=None, need=None):
    """Mean over conversions of the summed event variances (V^2), and the mean variance of each
    setting's events, {setting: V^2} (a conversion's share of it)."""
    vins = vins if vins is not None else test_inputs()
    need = need if need is not None else needed(vins)
    per = {}
    total = 0.0
    for v in vins:
        w, _ = weights(v)
        phases = {}
        for (p, s, x), val in w.items():
            phases.setdefault((p, base_setting(s)), {})[x] = val
        for (p, s), wx in phases.items():
            caps = need.get(s, [])
            if not caps:
                continue
            vec = np.array([wx.get(x, 0.0) for x in caps])
            var = float(vec @ covariance(figs, s, caps) @ vec)
            per[s] = per.get(s, 0.0) + var / len(vins)
            total += var / len(vins)
    return total, per


def estimate(figs, comp_uv, vins=None):
    """Input-referred noise terms (uV rms) and the estimated SNDR at -1 dBFS."""
    ev, per = event_sum(figs, vins)
    q = LSB / math.sqrt(12)
    vc = comp_uv * 1e-6
    vn = math.sqrt(ev + vc ** 2 + q ** 2)
    return dict(events_uv=math.sqrt(ev) * 1e6, comp_uv=comp_uv, quant_uv=q * 1e6,
                total_uv=vn * 1e6, sndr_est_db=sndr_db(vn),
                per={s: math.sqrt(v) * 1e6 for s, v in per.items()})

"""The production test mode against the untracked converter's INL (design review R10; row
model_testmode).

The test's figure: pairs of conversions of analog ground, cancelled then uncancelled, b9 forced to
1 and 0 on alternate pairs, the uncancelled one untracked in column R on half the pairs and in
column S on the other half (ash_ctrl's cycle of four pairs). Per column, the mean code difference

    D_col = (1/16) sum_pairs |code_unc - code_canc|                                          (6)

and the verdict: fail when max(D_R, D_S) > T. The judgement it must agree with: the untracked
converter's INL (untracked in column R on a real input), end-point fit of the ramp-histogram
transitions,

    INL = max_k |T_k - T_1 - (k - 1) (T_1023 - T_1) / 1022| / ((T_1023 - T_1) / 1022)        (7)

against 1 LSB. The threshold T is set from dies of their own (CAL_SEEDS), never
from the scored ones.
"""
import numpy as np

from . import converter

CYCLE = ((1, 0), (0, 0), (1, 1), (0, 1))       # (forced b9, column of the untracked arm) per pair
PAIRS = 32                                    # 16 a column
SCORE_SEEDS = range(1, 41)
CAL_SEEDS = range(101, 141)
STEPS_PER_LSB = 8


def test_figure(conv):
    """(6): max over the columns of the mean |code difference|, from conv's own state on."""
    diff = {0: [], 1: []}
    for k in range(PAIRS):
        force, colu = CYCLE[k % 4]
        canc = conv.convert(0.0, mode=converter.TestMode(force))
        unc = conv.convert(0.0, mode=converter.TestMode(force, unc=True, colu=colu))
        diff[colu].append(abs(unc - canc))
    return max(float(np.mean(diff[0])), float(np.mean(diff[1])))


def inl_lsb(p, colu=0):
    """(7) of the uncancelled converter on a real input (colu 0: untracked in column R; column S
    needs the reference on C_sc, which holds a real input's sample; 'tracked': the normal
    converter), from a ramp of STEPS_PER_LSB inputs a code, without noise."""
    lsb = converter.LSB
    v = np.arange(-540 * lsb, 540 * lsb, lsb / STEPS_PER_LSB)          # 5 % beyond full scale: gain errors
    mode = None if colu == "tracked" else converter.TestMode(None, unc=True, colu=colu, test=False)
    codes = converter.codes_batch(p, v, mode)
    counts = np.bincount(codes, minlength=1024)
    t = v[0] + np.cumsum(counts)[:-1] * (lsb / STEPS_PER_LSB)      # T_1 .. T_1023
    width = (t[-1] - t[0]) / 1022
    return float(np.max(np.abs(t - t[0] - np.arange(1023) * width)) / width)


def die_figures(p_block, sigma_pct, seed):
    """(figure (6), INL (7)) of one fixed-seed die: the block figures, its own capacitor draw and its
    own noise stream."""
    p = converter.Params(**p_block)
    draw = converter.draw_caps(np.random.default_rng(seed), sigma_pct)
    p.caps = {n: p_block.get("caps", {}).get(n, 1.0) * v for n, v in draw.items()}
    conv = converter.Converter(p, np.random.default_rng(5000 + seed))
    return test_figure(conv), inl_lsb(p)


def threshold(cal):
    """T from calibration dies [(figure, INL)]: the cut between their figures that agrees with the
    most judgements (INL > 1 LSB), the middle one of equals."""
    figs = sorted({f for f, _ in cal})
    cuts = [figs[0] - 0.5] + [(a + b) / 2 for a, b in zip(figs, figs[1:])] + [figs[-1] + 0.5]
    score = [sum((f > c) == (inl > 1.0) for f, inl in cal) for c in cuts]
    best = [c for c, s in zip(cuts, score) if s == max(score)]
    return best[len(best) // 2]


def agreement(p_block, sigma_pct):
    """(T, [(seed, figure, INL, verdict agrees)]) over SCORE_SEEDS, T from CAL_SEEDS."""
    t = threshold([die_figures(p_block, sigma_pct, s) for s in CAL_SEEDS])
    out = []
    for s in SCORE_SEEDS:
        f, inl = die_figures(p_block, sigma_pct, s)
        out.append((s, f, inl, (f > t) == (inl > 1.0)))
    return t, out

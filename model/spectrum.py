"""SNDR of a coherent sine through the model: the -1 dBFS tone near 240 kHz of model_sndr.

A record of N samples at fs holds M whole cycles, M odd and prime to N, so every code of the tone is
distinct and no window is needed:

    fin = M fs / N,     SNDR = 10 log10( P_tone / sum of every other bin but DC )
"""
import math

import numpy as np

FS = 500e3
N = 1024
M = 491                      # fin = 239.75 kHz


def tone(level_dbfs=-1.0, n=N, m=M, full_scale=0.4, phase=0.3):
    """The differential input of each sample (V)."""
    a = full_scale * 10 ** (level_dbfs / 20)
    k = np.arange(n)
    return a * np.sin(2 * math.pi * m * k / n + phase)


def sndr_db(codes, m=M):
    """SNDR (dB) of a coherent record of codes holding m cycles."""
    x = np.asarray(codes, dtype=float)
    if x.ndim != 1 or len(x) < 16 or not np.all(np.isfinite(x)):
        raise ValueError("codes: a one-dimensional record of finite numbers is needed")
    p = np.abs(np.fft.rfft(x - x.mean())) ** 2
    if not 0 < m < len(p):
        raise ValueError(f"tone bin {m} is outside the record")
    rest = p[1:].sum() - p[m]
    if rest <= 0:
        raise ValueError("no noise in the record: the tone bin holds everything")
    return 10 * math.log10(p[m] / rest)

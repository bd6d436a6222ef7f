"""Known-answer tests of alias_db: the least attenuation in the band that folds onto the passband."""

from __future__ import annotations

import math

import numpy as np
import pytest

from habgmc.measure import MeasureError, alias_db

FC = 250.0
FREQ = np.logspace(0, 4, 401)           # 1 Hz .. 10 kHz, 100 points a decade


def butter5(f):
    """H(s) = 1 / prod_k (s/wc - p_k), the fifth-order Butterworth low-pass, f-3dB = FC."""
    s = 1j * np.asarray(f, dtype=float) / FC
    h = np.ones_like(s)
    for k in range(5):
        h = h / (s - np.exp(1j * math.pi * (2 * k + 6) / 10))
    return h


def test_butterworth5_least_attenuation_at_750hz():
    # monotone: the least attenuation is at the band's lower edge, 10 log10(1 + 3^10) = 47.71 dB
    want = 10 * math.log10(1 + 3.0 ** 10) - 10 * math.log10(1 + (10 / FC) ** 10)
    assert alias_db(FREQ, butter5(FREQ)) == pytest.approx(want, abs=0.02)
    assert alias_db(FREQ, np.abs(butter5(FREQ))) == pytest.approx(want, abs=0.02)


def test_band_edge_is_interpolated():
    # from 1 kHz up the least attenuation is 10 log10(1 + 4^10) = 60.21 dB
    want = 10 * math.log10(1 + 4.0 ** 10)
    assert alias_db(FREQ, butter5(FREQ), f_lo=1000.0) == pytest.approx(want, abs=0.02)


def test_resonance_inside_the_band_sets_the_figure():
    # a feedthrough path with a sharp resonance at f0 = 10^3.3 Hz (a sweep point), 40 dB down:
    # |H(f0)| is above the Butterworth's |H(750 Hz)|, so f0 sets the least attenuation
    f0, q, b = 10 ** 3.3, 20.0, 0.01

    def h(f):
        x = np.asarray(f, dtype=float) / f0
        return butter5(f) + b * (1j * x / q) / (1 - x ** 2 + 1j * x / q)

    want = 20 * math.log10(abs(h(10.0)) / abs(h(f0)))
    assert 39.9 < want < 40.1
    assert alias_db(FREQ, h(FREQ)) == pytest.approx(want, abs=1e-9)


def test_flat_floor():
    # a flat floor 70 dB down: above the Butterworth's 47.7 dB at 750 Hz, the edge still rules;
    # a floor 45 dB down rules the whole upper band instead
    floor = 10 ** (-45 / 20)
    f = FREQ
    h = np.maximum(np.abs(butter5(f)), floor)
    assert alias_db(f, h) == pytest.approx(45.0, abs=1e-9)
    h = np.maximum(np.abs(butter5(f)), 10 ** (-70 / 20))
    assert alias_db(f, h) == pytest.approx(47.71, abs=0.02)


def test_alias_errors():
    h = butter5(FREQ)
    with pytest.raises(MeasureError, match="outside the sweep"):
        alias_db(FREQ, h, f_hi=20e3)                    # band beyond the sweep
    with pytest.raises(MeasureError, match="outside the sweep"):
        alias_db(FREQ[FREQ > 20], h[FREQ > 20])         # no 10 Hz reference
    with pytest.raises(MeasureError, match="not empty"):
        alias_db(FREQ, h, f_lo=2000.0, f_hi=1000.0)
    with pytest.raises(MeasureError, match="a decade"):
        coarse = np.logspace(0, 4, 21)                  # 5 points a decade
        alias_db(coarse, butter5(coarse))
    bad = h.copy()
    bad[350] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        alias_db(FREQ, bad)
    with pytest.raises(MeasureError, match="points, axis has"):
        alias_db(FREQ, h[:-1])

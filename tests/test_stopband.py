"""Known-answer tests of the stopband figures: shortfall_db (the response against the ideal
fifth-order Butterworth at its own f-3dB, 2 to 4 times it) and least_atten_db (the least
attenuation from 2.5 kHz to 100 kHz), design review R28."""

from __future__ import annotations

import math

import numpy as np
import pytest

from habgmc.measure import MeasureError, butterworth_db, least_atten_db, shortfall_db

FREQ = np.logspace(0, 5, 251)           # 1 Hz .. 100 kHz, 50 points a decade (the ac bench's)


def butter(f, fc=250.0, order=5):
    """H(s) = 1 / prod_k (s/wc - p_k), the Butterworth low-pass of that order, f-3dB = fc."""
    s = 1j * np.asarray(f, dtype=float) / fc
    h = np.ones_like(s)
    for k in range(order):
        h = h / (s - np.exp(1j * math.pi * (2 * k + order + 1) / (2 * order)))
    return h


def test_butterworth_db_is_the_magnitude_of_the_poles():
    for order in (4, 5):
        assert 20 * np.log10(np.abs(butter(FREQ, 230.0, order))) == pytest.approx(
            butterworth_db(FREQ, 230.0, order), abs=1e-9)


@pytest.mark.parametrize("fc", [200.0, 250.0, 304.0])
def test_the_ideal_falls_short_by_nothing(fc):
    # its own f-3dB is found within ~1e-4 of fc at 50 points a decade: a few hundredths of a dB
    h = butter(FREQ, fc)
    assert shortfall_db(FREQ, h) == pytest.approx(0.0, abs=0.05)
    assert shortfall_db(FREQ, np.abs(h)) == pytest.approx(0.0, abs=0.05)
    # gain is relative to 10 Hz: a flat gain changes nothing
    assert shortfall_db(FREQ, 0.93 * h) == pytest.approx(shortfall_db(FREQ, h), abs=1e-9)


def test_least_attenuation_of_the_ideal_is_at_the_lower_edge():
    want = 10 * math.log10(1 + 10.0 ** 10) - 10 * math.log10(1 + (10 / 250) ** 10)  # 100.0 dB
    assert least_atten_db(FREQ, butter(FREQ)) == pytest.approx(want, abs=1e-6)
    want = 10 * math.log10(1 + (2500 / 304.0) ** 10)
    assert least_atten_db(FREQ, butter(FREQ, 304.0)) == pytest.approx(want, abs=1e-3)


def test_a_fourth_order_falls_short_at_four_times_fc():
    # at its own f-3dB (fc), the largest shortfall lies at 4 fc: 10 log10((1 + 4^10)/(1 + 4^8))
    want = 10 * math.log10((1 + 4.0 ** 10) / (1 + 4.0 ** 8))            # 12.04 dB
    assert shortfall_db(FREQ, butter(FREQ, 250.0, 4)) == pytest.approx(want, abs=0.05)
    # and against a fourth-order ideal it falls short by nothing
    assert shortfall_db(FREQ, butter(FREQ, 250.0, 4), order=4) == pytest.approx(0.0, abs=0.05)


def test_a_floor_sets_the_least_attenuation_and_the_shortfall():
    h = butter(FREQ)
    # a flat floor 85 dB down: least attenuation 85 dB (the ideal reaches it near 1.8 kHz);
    # between 2 and 4 fc the ideal is 30 to 60 dB down, so the floor costs nothing there
    floor = np.maximum(np.abs(h), 10 ** (-85 / 20))
    assert least_atten_db(FREQ, floor) == pytest.approx(85.0, abs=1e-9)
    assert shortfall_db(FREQ, floor) == pytest.approx(0.0, abs=0.05)
    # a floor 50 dB down stands 10.21 dB above the ideal at 4 fc (-60.21 dB)
    floor = np.maximum(np.abs(h), 10 ** (-50 / 20))
    assert shortfall_db(FREQ, floor) == pytest.approx(10 * math.log10(1 + 4.0 ** 10) - 50, abs=0.05)
    assert least_atten_db(FREQ, floor) == pytest.approx(50.0, abs=1e-9)


def test_a_bridge_that_falls_at_20_db_a_decade():
    # a first-order feedthrough k / (1 + s/w1) beside the ideal, as an uncancelled bridge leaves:
    # 60 dB down at 2.5 kHz, 20 dB a decade above 1 kHz; the least attenuation is then at 2.5 kHz
    w1 = 1000.0
    k = 10 ** (-60 / 20) * abs(1 + 1j * 2500 / w1)

    def resp(f):
        return butter(f) + k / (1 + 1j * np.asarray(f, dtype=float) / w1)

    h = resp(FREQ)
    want = -20 * math.log10(abs(resp(2500.0)) / abs(resp(10.0)))
    # the 2.5 kHz edge is interpolated between the sweep's points (2399 and 2512 Hz)
    assert least_atten_db(FREQ, h) == pytest.approx(want, abs=0.05)
    assert 59.5 < want < 60.5
    assert shortfall_db(FREQ, h) > 2.0


def test_stopband_errors():
    h = butter(FREQ)
    with pytest.raises(MeasureError, match="outside the sweep"):
        least_atten_db(FREQ[FREQ < 50e3], h[FREQ < 50e3])          # band beyond the sweep
    with pytest.raises(MeasureError, match="outside the sweep"):
        least_atten_db(FREQ[FREQ > 20], h[FREQ > 20])              # no 10 Hz reference
    with pytest.raises(MeasureError, match="not empty"):
        least_atten_db(FREQ, h, f_lo=5e3, f_hi=3e3)
    with pytest.raises(MeasureError, match="a decade"):
        coarse = np.logspace(0, 5, 26)                              # 5 points a decade
        least_atten_db(coarse, butter(coarse))
    with pytest.raises(MeasureError, match="a decade"):
        shortfall_db(np.logspace(0, 5, 51), butter(np.logspace(0, 5, 51)))
    with pytest.raises(MeasureError, match="never falls"):
        shortfall_db(FREQ, np.ones_like(FREQ))                       # no f-3dB
    with pytest.raises(MeasureError, match="outside the sweep"):
        shortfall_db(FREQ[FREQ < 800], h[FREQ < 800])               # 4 fc beyond the sweep
    with pytest.raises(MeasureError, match="above 1"):
        shortfall_db(FREQ, h, lo=4.0, hi=2.0)
    with pytest.raises(MeasureError, match="positive integer"):
        shortfall_db(FREQ, h, order=0)
    bad = h.copy()
    bad[200] = np.nan
    for fn in (shortfall_db, least_atten_db):
        with pytest.raises(MeasureError, match="non-finite"):
            fn(FREQ, bad)
        with pytest.raises(MeasureError, match="points, axis has"):
            fn(FREQ, h[:-1])
        zero = h.copy()
        zero[240] = 0
        with pytest.raises(MeasureError, match="is zero"):
            fn(FREQ, zero)

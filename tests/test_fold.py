"""Known-answer tests of folded_noise_vrms: a noise density as the ADC samples it at 1 kS/s,
folded onto 1 to 250 Hz (habgmc/measure.py; the noise bench's vn_sampled_uvrms)."""

from __future__ import annotations

import math

import numpy as np
import pytest

from habgmc.measure import MeasureError, folded_noise_vrms

S0 = 1e-12                                  # V^2/Hz
GRID = np.logspace(0, 5, 101)               # 1 Hz .. 100 kHz, 20 points a decade (the bench's)


def pole_band(fp: float, a: float, b: float) -> float:
    """int_a^b S0 / (1 + (f/fp)^2) df."""
    return S0 * fp * (math.atan(b / fp) - math.atan(a / fp))


def pole_folded(fp: float, f_max: float = 100e3) -> float:
    """The folded power of a single pole's density, band by band: [1, 250] and, for every image
    m of 1 kHz below f_max, [m k - 250, m k - 1] and [m k + 1, m k + 250] (cut at f_max)."""
    p = pole_band(fp, 1.0, 250.0)
    for m in range(1, int((f_max + 250) // 1e3) + 1):
        c = 1e3 * m
        if c - 250 < f_max:
            p += pole_band(fp, c - 250, min(c - 1, f_max))
        if c + 1 < f_max:
            p += pole_band(fp, c + 1, min(c + 250, f_max))
    return p


def test_white_to_100khz_folds_200_bands():
    # 1 to 250 Hz itself, then two 249 Hz bands round each of 1 .. 99 kHz, and 99.75 to 99.999 kHz
    want = math.sqrt(S0 * 249 * 200)
    assert folded_noise_vrms(GRID, np.full(GRID.size, S0)) == pytest.approx(want, rel=1e-12)


def test_images_only_leaves_the_band_out():
    s = np.full(GRID.size, S0)
    assert folded_noise_vrms(GRID, s, images_only=True) == pytest.approx(
        math.sqrt(S0 * 249 * 199), rel=1e-12)
    f = np.logspace(0, math.log10(500), 40)
    assert folded_noise_vrms(f, np.full(f.size, S0), f_max=500, images_only=True) == 0.0


@pytest.mark.parametrize("f_max, bands", [(500.0, 1), (1e3, 2), (1.5e3, 3), (10e3, 20)])
def test_white_to_a_known_bandwidth(f_max, bands):
    # up to fs/2 nothing folds; each further 500 Hz brings one more 249 Hz band into 1 to 250 Hz
    f = np.logspace(0, math.log10(f_max), 80)
    got = folded_noise_vrms(f, np.full(f.size, S0), f_max=f_max)
    assert got == pytest.approx(math.sqrt(S0 * 249 * bands), rel=1e-12)


def test_grid_beyond_f_max_is_cut_there():
    f = np.logspace(0, math.log10(3e5), 120)
    assert folded_noise_vrms(f, np.full(f.size, S0)) == pytest.approx(
        math.sqrt(S0 * 249 * 200), rel=1e-12)


@pytest.mark.parametrize("fp", [300.0, 1.2e3, 14e3])
def test_single_pole_against_its_closed_form(fp):
    # the bench's 20 points a decade: a power law between points, 0.1 % of the power at most
    s = S0 / (1 + (GRID / fp) ** 2)
    assert folded_noise_vrms(GRID, s) == pytest.approx(math.sqrt(pole_folded(fp)), rel=5e-4)


def test_one_over_f_in_band_only():
    # k/f below Nyquist, integrated exactly by the power law: k ln 250 over 1 to 250 Hz
    f = np.logspace(0, math.log10(500), 60)
    assert folded_noise_vrms(f, 1e-10 / f, f_max=500) == pytest.approx(
        math.sqrt(1e-10 * math.log(250)), rel=1e-12)


def test_density_ending_below_100khz_raises():
    f = np.logspace(0, math.log10(90e3), 100)
    with pytest.raises(MeasureError, match="ends at 90000 Hz, below f_max 100000 Hz"):
        folded_noise_vrms(f, np.full(f.size, S0))


def test_density_starting_above_1hz_raises():
    f = np.logspace(0.5, 5, 100)
    with pytest.raises(MeasureError, match="starts at"):
        folded_noise_vrms(f, np.full(f.size, S0))


def test_gap_raises():
    f = GRID[(GRID < 2e3) | (GRID > 20e3)]          # a decade left out
    with pytest.raises(MeasureError, match="a gap from"):
        folded_noise_vrms(f, np.full(f.size, S0))


@pytest.mark.parametrize("bad, what", [(np.nan, "non-finite"), (np.inf, "non-finite"),
                                       (0.0, "not positive"), (-1e-12, "not positive")])
def test_non_finite_or_not_positive_raises(bad, what):
    s = np.full(GRID.size, S0)
    s[60] = bad
    with pytest.raises(MeasureError, match=what):
        folded_noise_vrms(GRID, s)


def test_bad_band_raises():
    s = np.full(GRID.size, S0)
    with pytest.raises(MeasureError, match="f_hi < fs/2"):
        folded_noise_vrms(GRID, s, f_hi=600.0)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        folded_noise_vrms(GRID[::-1], s)

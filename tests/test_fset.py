"""FSET's pulse and the gates' release (habgmc/fset.py), as the func and wake posts read them,
on synthetic traces with known answers."""

from __future__ import annotations

import numpy as np
import pytest

from habgmc import fset
from habgmc.measure import MeasureError

VDD = 1.8
T = np.linspace(0.0, 40e-3, 40001)          # 1 us steps


def pulse(rise, fall):
    return np.where((T >= rise) & (T < fall), VDD, 0.0)


def test_one_pulse_of_the_stated_length():
    rise, fall = fset.one_pulse(T, pulse(5e-3, 15e-3), "synthetic")
    assert rise == pytest.approx(5e-3, abs=2e-6)
    assert fall == pytest.approx(15e-3, abs=2e-6)


@pytest.mark.parametrize("x, message", [
    (pulse(5e-3, 15e-3) + pulse(20e-3, 30e-3), "rises 2 and falls 2 times"),
    (np.where(T >= 5e-3, VDD, 0.0), "falls 0 times"),
    (pulse(5e-3, 10e-3), "not the stated 10 ms"),
])
def test_one_pulse_fails_loudly(x, message):
    with pytest.raises(MeasureError, match=message):
        fset.one_pulse(T, x, "synthetic")


def test_gate_release_reads_the_gates_as_fsi_falls():
    vq = np.full_like(T, 0.15)
    # a gate 3 mV high until FSI falls at 15 ms, then walking away: read before the fall
    gate = np.where(T < 15e-3, 0.153, 0.153 + 10.0 * (T - 15e-3))
    other = np.full_like(T, 0.149)
    mv = fset.gate_release_mv(T, {"gp": gate, "gn": other}, vq, pulse(5e-3, 15e-3), "synthetic")
    assert mv == pytest.approx(3.0, abs=1e-6)


def test_gate_release_fails_without_one_fsi_fall():
    vq = np.full_like(T, 0.15)
    with pytest.raises(MeasureError, match="FSI falls 0 times"):
        fset.gate_release_mv(T, {"gp": vq}, vq, np.full_like(T, VDD), "synthetic")

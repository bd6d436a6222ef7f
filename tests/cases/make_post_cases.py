#!/usr/bin/env python3
"""Generate the raw files in tests/cases/post/: known answers for the benches' post scripts.

Usage: python3 tests/cases/make_post_cases.py [OUTDIR]   (default: tests/cases/post)

Each file is an ngspice raw file (binary, the format ngspice's `write` makes, written by
make_cases.py's writer) holding the vectors one post script reads, with a known answer:

    ac_butter5.rawcase        ac.py: the analytic fifth-order Butterworth, 250 Hz, 0 dB
    thd_tone.rawcase          thd.py: a 10 Hz tone with 2nd and 3rd harmonics, THD 0.5 %
    ripple_with.rawcase,      ripple.py: the same output with and without supply ripple;
    ripple_without.rawcase    the ripple adds 150 uV of DC and 1 mV at 32 kHz
    ac_truncated.rawcase      ac_butter5 cut 100 bytes short: ac.py must fail
    thd_garbled.rawcase       thd_tone with a line of text written into the middle of its
                              binary data: thd.py must fail
    ripple_short.rawcase      ripple_with whose header counts more points than it holds:
                              ripple.py must fail

Time axes are non-uniform (steps jittered by a fixed-seed generator), as ngspice's are. The output
is deterministic: test_posts.py checks that rerunning this script reproduces the files.
"""

from __future__ import annotations

import cmath
import importlib.util
import math
import random
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
_spec = importlib.util.spec_from_file_location("make_cases", HERE / "make_cases.py")
mc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mc)

FC = 250.0                       # Butterworth cutoff, Hz
F_TONE, A_TONE = 10.0, 0.05      # thd bench's tone: 10 Hz, 100 mVpp differential
H2, H3 = 0.003, 0.004            # harmonic amplitudes relative to the tone: THD 0.5 %
SHIFT, RIPPLE = 150e-6, 1e-3     # ripple case: DC shift and 32 kHz residue, V
F_RIPPLE = 32e3
VCM_OUT = 0.9                    # output common mode, V


def butter5(f: float) -> complex:
    """H(s) = 1 / prod_k (s/wc - p_k), p_k = exp(j pi (2k + 6)/10), k = 0..4: |H(0)| = 1."""
    s = 1j * f / FC
    h = complex(1.0)
    for k in range(5):
        h /= s - cmath.exp(1j * math.pi * (2 * k + 6) / 10)
    return h


def jittered(t0: float, t1: float, step: float, seed: int) -> list[float]:
    """t0 .. t1 (both kept) in steps of step * U(0.4, 1.6)."""
    rng = random.Random(seed)
    t = [t0]
    while t[-1] < t1:
        t.append(t[-1] + step * rng.uniform(0.4, 1.6))
    t[-1] = t1
    return t


def ac_case() -> dict:
    """ac.py's vectors: source 1 V differential, output H split about 0 V, 1 Hz to 100 kHz (the
    ac bench's sweep, 50 points a decade)."""
    freq = [10.0 ** (k / 50) for k in range(251)]
    rows = []
    for f in freq:
        h = butter5(f)
        rows.append([complex(f, 0.0), h / 2, -h / 2, complex(0.5), complex(-0.5)])
    return {"title": "ac case: fifth-order butterworth", "name": "AC Analysis", "complex": True,
            "vars": [("frequency", "frequency"), ("v(outp)", "voltage"), ("v(outn)", "voltage"),
                     ("v(psp)", "voltage"), ("v(psn)", "voltage")],
            "rows": rows}


def thd_case() -> dict:
    """thd.py's vectors over 0.09 to 0.31 s (its window is 0.1 to 0.3 s)."""
    w = 2 * math.pi * F_TONE
    rows = []
    for t in jittered(0.09, 0.31, 2e-4, seed=11):
        x = A_TONE * (math.sin(w * t) + H2 * math.sin(2 * w * t + 0.5) + H3 * math.cos(3 * w * t))
        rows.append([t, VCM_OUT + x / 2, VCM_OUT - x / 2])
    return {"title": "thd case: tone with two harmonics", "name": "Transient Analysis",
            "complex": False,
            "vars": [("time", "time"), ("v(outp)", "voltage"), ("v(outn)", "voltage")],
            "rows": rows}


def ripple_case(with_ripple: bool) -> dict:
    """ripple.py's vectors over 6.9 to 12.1 ms (its window is 7 to 12 ms), each run on its own
    axis; both carry 1 mV of offset and a 50 uV, 200 Hz wander."""
    rows = []
    for t in jittered(6.9e-3, 12.1e-3, 1 / F_RIPPLE / 16, seed=12 if with_ripple else 13):
        d = 1e-3 + 50e-6 * math.sin(2 * math.pi * 200 * t)
        if with_ripple:
            d += SHIFT + RIPPLE * math.sin(2 * math.pi * F_RIPPLE * t)
        rows.append([t, VCM_OUT + d / 2, VCM_OUT - d / 2])
    return {"title": "ripple case", "name": "Transient Analysis", "complex": False,
            "vars": [("time", "time"), ("v(outp)", "voltage"), ("v(outn)", "voltage")],
            "rows": rows}


def cases() -> dict[str, bytes]:
    ac = mc.binary_file(ac_case())
    thd = mc.binary_file(thd_case())
    rw = ripple_case(True)
    mid = len(thd) // 2
    garbled = thd[:mid] + b"\nWarning: a log line written into the raw file\n" + thd[mid:]
    return {
        "ac_butter5.rawcase": ac,
        "thd_tone.rawcase": thd,
        "ripple_with.rawcase": mc.binary_file(rw),
        "ripple_without.rawcase": mc.binary_file(ripple_case(False)),
        "ac_truncated.rawcase": ac[:-100],
        "thd_garbled.rawcase": bytes(garbled),
        "ripple_short.rawcase": mc.binary_file(rw, npoints=len(rw["rows"]) + 10),
    }


def main(argv: list[str]) -> int:
    return mc.write_cases(cases(), argv, HERE / "post")


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""overload bench: the filter after two input overloads, each followed by FSET, at the pins.

The timing is the deck's (benches/overload.sp). For each event (A: common mode at VSS; B:
differential, P at VDD and N at VSS) one whole 50 Hz period from T_REC after FSET falls gives
the offset (its mean) and the 50 Hz gain (output over source, correlated); t_rec is the time
after FSET falls from which the output stays within BAND (the offset row's +-5 mV) of that
window's 50 Hz tone alone, up to the window's end. offset_mv, gain_db and t_rec_ms are the worse
of the two events; each event's own figures are printed beside them.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc import measure as m  # noqa: E402
from habgmc.bench import emit, main, plots  # noqa: E402
from habgmc.fset import check_pulse  # noqa: E402

F_SIG = 50.0
T_REC = 10e-3                   # the stated time after FSET falls
BAND = 5e-3                     # the offset row's +-5 mV
RAIL_TOL = 0.1                  # each pin within 0.1 V of its rail 0.1 ms before the overload ends
N_GRID = 20000                  # 1 us grid over a window
# event: (name, overload start and end, pins' rails at the end: P, N as fractions of VDD); each
# event's FSET (rise, fall) is read from the run: FSET's one length is the deck's (t_fset)
OVERLOADS = (
    ("cm", (11e-3, 21e-3), (0.0, 0.0)),
    ("dm", (63e-3, 73e-3), (1.0, 0.0)),
)
FSET_FIRST_FALL = 1e-3


def events(t, fset):
    """(name, overload, FSET (rise, fall), rails) for each event; FSET must rise once after each
    overload and fall once after it rises, and fall once from the operating point at 1 ms."""
    level = 0.5 * float(np.max(fset))
    falls = m.falling_edges(t, fset, level)
    rises = m.falling_edges(t, -np.asarray(fset), -level)
    if falls.size != len(OVERLOADS) + 1 or rises.size != len(OVERLOADS):
        raise m.MeasureError(f"overload.raw: FSET rises {rises.size} and falls {falls.size} "
                             f"times, not {len(OVERLOADS)} and {len(OVERLOADS) + 1}")
    out = []
    for (name, ovl, rails), r, f in zip(OVERLOADS, rises, falls[1:]):
        if not (ovl[1] < r < f):
            raise m.MeasureError(f"overload.raw: event {name}: FSET from {r * 1e3:.4g} to "
                                 f"{f * 1e3:.4g} ms, not after the overload's end")
        check_pulse(r, f, f"overload.raw: event {name}")
        out.append((name, ovl, (float(r), float(f)), rails))
    return out


def window(fset):
    t0 = fset[1] + T_REC
    return t0, t0 + 1.0 / F_SIG


def at(t, x, tt):
    return float(np.interp(tt, t, x))


def check_stimulus(t, vdd, inp, inn, fset, evs):
    """The run is the one described: FSET high at t = 0 and over each event's FSET, low
    elsewhere; each overload holds both pins at their rails 0.1 ms before its end."""
    v = float(np.max(vdd))
    probes = [(0.5 * FSET_FIRST_FALL, True), (FSET_FIRST_FALL + 0.1e-3, False)]
    for _, ovl, fs, _ in evs:
        probes += [(ovl[1], False), (fs[0] + 0.1e-3, True), (fs[1] - 0.1e-3, True),
                   (fs[1] + 0.1e-3, False), (window(fs)[1], False)]
    for tt, high in probes:
        f = at(t, fset, tt)
        if (f < 0.9 * v) if high else (f > 0.1 * v):
            raise m.MeasureError(f"overload.raw: FSET is {f:.3g} V at {tt * 1e3:.4g} ms, "
                                 f"expected {'high' if high else 'low'}")
    for name, ovl, _, (rp, rn) in evs:
        p, n = at(t, inp, ovl[1] - 0.1e-3), at(t, inn, ovl[1] - 0.1e-3)
        if abs(p - rp * v) > RAIL_TOL or abs(n - rn * v) > RAIL_TOL:
            raise m.MeasureError(
                f"overload.raw: event {name}: the pins are at {p:.3g} V and {n:.3g} V 0.1 ms "
                f"before the overload's end, not at {rp * v:.3g} V and {rn * v:.3g} V")


def event(t, y, x, fset):
    """offset (V), 50 Hz gain (dB) and recovery time (s) after one event's FSET."""
    w0, w1 = window(fset)
    tw, yw = m.resample_uniform(t, y, w0, w1, N_GRID)
    _, xw = m.resample_uniform(t, x, w0, w1, N_GRID)
    ya = m.tone(tw, yw, F_SIG, w0, 1)
    xa = m.tone(tw, xw, F_SIG, w0, 1)
    gain_db = 20 * np.log10(abs(ya) / abs(xa))
    offset = float(np.mean(yw))
    sel = (t >= fset[1]) & (t <= w1)
    ts = t[sel]
    res = y[sel] - np.real(ya * np.exp(2j * np.pi * F_SIG * ts))
    out = np.flatnonzero(np.abs(res) > BAND)
    if out.size and out[-1] == ts.size - 1:
        raise m.MeasureError(
            f"overload: the output is {res[-1] * 1e3:.4g} mV from the tone at "
            f"{ts[-1] * 1e3:.4g} ms, outside +-{BAND * 1e3:g} mV at the window's end")
    t_rec = (ts[out[-1] + 1] if out.size else ts[0]) - fset[1]
    return offset, gain_db, t_rec


def run():
    p = plots("overload.raw")[0]
    t = p.vec("time").real
    evs = events(t, p.vec("v(fset)").real)
    t_end = window(evs[-1][2])[1]
    if t[-1] < t_end:
        raise m.MeasureError(f"overload.raw ends at {t[-1] * 1e3:.4g} ms, before the last "
                             f"window's end at {t_end * 1e3:.4g} ms")
    check_stimulus(t, p.vec("v(vdd)").real, p.vec("v(inp)").real, p.vec("v(inn)").real,
                   p.vec("v(fset)").real, evs)
    y = p.vec("v(outp)").real - p.vec("v(outn)").real
    x = p.vec("v(pdiff)").real
    figs = {}
    res = []
    for name, _, fset, _ in evs:
        off, g, tr = event(t, y, x, fset)
        res.append((off, g, tr))
        figs[f"offset_{name}_mv"] = off * 1e3
        figs[f"gain_{name}_db"] = g
        figs[f"t_rec_{name}_ms"] = tr * 1e3
    emit(offset_mv=max((r[0] for r in res), key=abs) * 1e3,
         gain_db=max((r[1] for r in res), key=abs),
         t_rec_ms=max(r[2] for r in res) * 1e3, **figs)


main(run)

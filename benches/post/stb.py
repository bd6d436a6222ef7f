"""stb bench: common-mode loop phase margin of each OTA in place, the worst of the five.

stb.raw holds ten plots, titled "stb otaK voltage injection" and "stb otaK current injection"
for K = 1..5 (the deck's order). For OTA K, from its two plots (habgmc.loop):
  Tv = -v(cmoK)/v(xK)            (voltage injection, xK the OTA side of the series source)
  Ti = -(-i(vinjK))/i(vlK)       (current injection; -i(vinjK) is the cmfb side's current into xK)
  T  = (Tv Ti - 1)/(Tv + Ti + 2), PM = 180 + arg T at |T| = 1.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc.bench import BenchError, emit, main, plots  # noqa: E402
from habgmc.loop import injection_ratio, middlebrook, phase_margin  # noqa: E402
from habgmc.measure import MeasureError  # noqa: E402

N_OTA = 5


def loop_of(pv, pi, k: int):
    """(freq, T) of OTA k from its voltage- and current-injection plots."""
    f = pv.vec("frequency").real
    fi = pi.vec("frequency").real
    if f.shape != fi.shape or (f != fi).any():
        raise BenchError(f"OTA {k}: the two injections were swept on different frequencies")
    tv = injection_ratio(pv.vec(f"v(cmo{k})"), pv.vec(f"v(x{k})"), f"OTA {k} Tv")
    ti = injection_ratio(-pi.vec(f"i(vinj{k})"), pi.vec(f"i(vl{k})"), f"OTA {k} Ti")
    return f, middlebrook(tv, ti)


def run():
    ps = plots("stb.raw")
    want = [f"stb ota{k} {kind} injection" for k in range(1, N_OTA + 1)
            for kind in ("voltage", "current")]
    got = [p.title for p in ps]
    if got != want:
        raise BenchError(f"stb.raw: plots are {got}, expected {want}")
    pm, ugf = {}, {}
    for k in range(1, N_OTA + 1):
        f, t = loop_of(ps[2 * k - 2], ps[2 * k - 1], k)
        try:
            pm[k], ugf[k] = phase_margin(f, t)
        except MeasureError as e:
            raise MeasureError(f"OTA {k}: {e}") from None
    worst = min(pm, key=pm.get)
    emit(pm_deg=pm[worst], **{f"pm{k}_deg": pm[k] for k in pm}, ugf_hz=ugf[worst])


main(run)

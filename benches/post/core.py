"""core bench: unit weights of the drawn mibd_ota at 10 Hz, rho and g_ns (design review R1, R4).

core.raw holds eight AC plots at 10 Hz, one unit input driven at a time, in the order I1P I2P I3P
I4P I1N I2N I3N I4N; each holds i(vsh), the short-circuit current out of OUTP into OUTN. Per volt:
G_kP = i (P input), G_kN = -i (N input); the differential weight of unit k is G_k = (G_kP + G_kN)/2,
what the ladder sees when the unit's two inputs move by +v/2 and -v/2.
rho: feedback over forward unit weight, |G_fb / G_fw| for fb in {3, 4} and fw in {1, 2}, the one
furthest from 1 (the gain row's rho^-3 takes the worst pair); rho_p and rho_n the same on each side
alone. g_ns: the mean of |G_k| over the four units, nS.
Well diodes (design review R22): every net that the deck's core_wells instance names must be a net
of the mibd_ota that the run simulates (cells.spice, the netlist signoff hands over), not a node
that a misspelt name made ngspice create. core_op.raw, the operating point: wells_min_v, the least
voltage of those nets, and vws_mv, the pair wells' least margin over the common source S.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc.bench import BenchError, check_log, emit, plots, run_dir  # noqa: E402
from habgmc.measure import MeasureError  # noqa: E402
from habgmc.rawfile import RawFileError  # noqa: E402

ORDER = ("1p", "2p", "3p", "4p", "1n", "2n", "3n", "4n")
WELL_NETS = ("wp", "wn", "rb1p", "rb2p", "rb3p", "rb4p", "rb1n", "rb2n", "rb3n", "rb4n",
             "gp", "gn", "rg1p", "rg2p", "rg1n", "rg2n")


def dut_nets() -> set[str]:
    """The net names of subcircuit mibd_ota in the run's cells.spice (lower case)."""
    path = run_dir() / "cells.spice"
    if not path.is_file():
        raise BenchError(f"{path} is missing: cannot show that the well diodes sit on real nets")
    nets, inside = set(), False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == "mibd_ota":
            inside = True
            nets.update(w.lower() for w in words[2:] if "=" not in w)
        elif inside and head == ".ends":
            break
        elif inside:
            nets.update(w.lower() for w in words[1:] if "=" not in w)
    if not nets:
        raise BenchError(f"{path}: no subcircuit mibd_ota")
    return nets


def op_figures() -> dict[str, float]:
    p = plots("core_op.raw")[-1]
    names = {n.lower(): n for n in p.vectors}

    def v(net: str) -> float:
        key = f"v({net})"
        if key not in names:
            raise BenchError(f"core_op.raw: no vector {key}")
        return float(p.vec(names[key]).real[-1])

    vcm, vq = v("vcm"), v("vq")
    if vcm <= 0.0 or vq <= 0.0:
        raise BenchError(f"VCM {vcm:.4g} V, VQ {vq:.4g} V: the bias is not up")
    nets = dut_nets()
    missing = [n for n in WELL_NETS if n not in nets]
    if missing:
        raise BenchError(f"nets {missing} are not nets of mibd_ota: their well diodes float")
    vmin = min(v(f"xdut.{n}") for n in WELL_NETS)
    vws = min(v("xdut.wp"), v("xdut.wn")) - v("xdut.s")
    return {"wells_min_v": vmin, "vws_mv": 1e3 * vws}


def run():
    figures = op_figures()
    ps = plots("core.raw")
    if len(ps) != len(ORDER):
        raise BenchError(f"core.raw holds {len(ps)} plots, expected {len(ORDER)}")
    g = {}
    for name, p in zip(ORDER, ps):
        f = p.vec("frequency").real
        if len(f) != 1 or abs(f[0] - 10.0) > 1e-6:
            raise BenchError(f"plot of input {name}: frequency {list(f)}, expected 10 Hz alone")
        i = complex(p.vec("i(vsh)")[0])
        g[name] = i if name.endswith("p") else -i
        if g[name].real <= 0.0:
            raise BenchError(f"unit input {name}: weight {g[name]} A/V has the wrong sign")
    gd = {k: (g[f"{k}p"] + g[f"{k}n"]) / 2.0 for k in "1234"}

    def worst(w) -> float:
        r = [abs(w[fb] / w[fw]) for fb in "34" for fw in "12"]
        return max(r, key=lambda x: abs(x - 1.0))

    figures["rho"] = worst(gd)
    figures["rho_p"] = worst({k: g[f"{k}p"] for k in "1234"})
    figures["rho_n"] = worst({k: g[f"{k}n"] for k in "1234"})
    figures["g_ns"] = 1e9 * sum(abs(x) for x in gd.values()) / 4.0
    for name in ORDER:
        figures[f"g{name}_ns"] = 1e9 * abs(g[name])
    emit(**figures)


# Not habgmc.bench.main: its well check reads the five OTAs of the whole filter; this deck has one
# OTA, checked by op_figures above.
try:
    check_log()
    run()
except (BenchError, RawFileError, MeasureError, KeyError) as e:
    print(f"error: {type(e).__name__}: {e}", file=sys.stderr)
    sys.exit(1)

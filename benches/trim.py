"""trim: the trim search of habgmc, as a command bench.

At the corner's process, 27 C and 1.8 V, all 16 codes in one ngspice session (alterparam code,
reset: the mismatch sample stays); the code whose f-3dB lies nearest 250 Hz is chosen, as the
SoC would at test. Then the chosen code at the row's temperature and supply (the header's, from
signoff). The deck is benches/ac.sp's circuit (its analysis replaced), with every .include made
absolute, the cells from $SIGNOFF_NETLIST and the models from $SIGNOFF_HEADER.
Each deck first writes its operating point's well-check vectors ($wells, benches/inc/core_wells.sp)
and the run fails where a diode node of core_wells is not a real well (habgmc/wells.py).
Prints: code, f3db_27_hz (at 27 C, 1.8 V), f3db_hz (at the row's temp and vdd), and the row
deck's wells_min_v, wells_min_ratio. Writes trim_search.csv (f-3dB of every code at 27 C, 1.8 V)
in the run folder, for the datasheet's trim table.
Exits non-zero when a simulation, a measure or the well check fails.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from habgmc import measure as m  # noqa: E402
from habgmc.bench import BenchError  # noqa: E402
from habgmc.deck import DeckError, circuit, env, simulate  # noqa: E402
from habgmc.rawfile import RawFileError  # noqa: E402

TARGET_HZ = 250.0
CODES = range(16)


def f3db_of(plot):
    f = plot.vec("frequency").real
    h = (plot.vec("v(outp)") - plot.vec("v(outn)")) / (plot.vec("v(psp)") - plot.vec("v(psn)"))
    return m.f3db(f, h, 10.0)


def main():
    sweep = "set appendwrite\n" + "".join(
        f"alterparam code={c}\nreset\nac dec 50 10 2k\nwrite search.raw v(outp) v(outn) v(psp) v(psn)\n"
        for c in CODES)
    plots, _ = simulate("trim", "search", circuit("ac.sp"), sweep, ".temp 27\n.param vdd=1.8\n")
    if len(plots) != len(CODES):
        raise SystemExit(f"trim: search.raw holds {len(plots)} plots, expected {len(CODES)}")
    f27 = [f3db_of(p) for p in plots]
    code = min(CODES, key=lambda c: abs(f27[c] - TARGET_HZ))
    with open(Path(env("SIGNOFF_DIR")) / "trim_search.csv", "w") as fh:
        fh.write("# written by benches/trim.py: f-3dB of each code at 27 C, 1.8 V\ncode,f3db_hz\n")
        fh.writelines(f"{c},{f27[c]:.6g}\n" for c in CODES)
    if any(b <= a for a, b in zip(f27, f27[1:])):
        print("trim: note: f-3dB is not monotonic in the code at 27 C: "
              + " ".join(f"{x:.1f}" for x in f27), file=sys.stderr)
    row, wells = simulate("trim", "row", circuit("ac.sp"),
                          "ac dec 50 10 2k\nwrite row.raw v(outp) v(outn) v(psp) v(psn)",
                          f".param code={code}\n")
    f_row = f3db_of(row[0])
    # every figure is computed before any is printed: a failure prints none
    print(f"code = {code}")
    print(f"f3db_27_hz = {f27[code]:.6g}")
    print(f"f3db_hz = {f_row:.6g}")
    for k, v in wells.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, BenchError, DeckError, RawFileError, OSError) as e:
        raise SystemExit(f"trim: {type(e).__name__}: {e}")

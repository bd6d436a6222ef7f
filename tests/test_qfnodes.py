"""Run.gmin_ratio (habgmc/qfnodes.py): the current that gmin carries out of a well, over the
kit's junction leakage of the well, on the drawn cell's schematic (netlist/mibd_ota.sp)."""

from __future__ import annotations

import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

from habgmc import junction as J
from habgmc.qfnodes import Run
from habgmc.rawfile import Plot

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def kit_includes() -> list[str]:
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not hold sky130A: the junction arithmetic needs the kit's model files")
    spec = importlib.util.spec_from_file_location("gen", CASES / "make_junction_cases.py")
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    c = "sky130A/libs.tech/combined/continuous"
    files = gen.header("tt") + [f"{c}/models_capacitors.spice"]
    return [f".include {root}/{f}" for f in files]


def deck(tmp: Path, temp: float, gmin: float, wells: str = "both") -> Path:
    """wells: "both" (two n-well diodes on each pair well, one a D line as in the extracted view,
    one the kit's diode subcircuit as in the schematic view), "wn" (on WN only), "none"."""
    lines = ["* gmin ratio", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += kit_includes()
    lines += [f".option gmin={gmin:g}", f".temp {temp:g}", f".include {ROOT}/netlist/mibd_ota.sp"]
    if wells != "none":
        lines += [".subckt core_wells vss wp wn", "dwna vss wn dnw area=1", "xdwnb vss wn dnwsub",
                  "cwwp wp vss 2f"]
        if wells == "both":
            lines += ["dwpa vss wp dnw area=1", "xdwpb vss wp dnwsub"]
        lines += [".ends core_wells"]
    lines += [".subckt wrap vdd vss a b c e op on vbp vq vpr cmc fs",
              "xota1 vdd vss a a b b c c e e op on vbp vq vpr cmc fs mibd_ota", ".ends wrap",
              "xt vdd 0 a b c e op on vbp vq vpr cmc fs wrap", ".end"]
    path = tmp / f"d_{temp:g}_{gmin:g}_{wells}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def op(**volts: float) -> Plot:
    return Plot(title="t", name="Operating Point", flags=("real",),
                vectors={f"v({k})": np.array([v]) for k, v in volts.items()})


# a pair well 0.3 V above the pair's source, its bulk chains forward by a few UT
VOLTS = {"a": 1.2, "b": 1.2, "c": 1.2, "e": 1.2, "xt.xota1.wp": 1.1, "xt.xota1.wn": 1.1,
         "xt.xota1.s": 0.8, "xt.xota1.d1": 0.3, "xt.xota1.d2": 0.3, "vdd": 1.8}
VOLTS.update({f"xt.xota1.rb{i}{s}": 1.15 for i in range(1, 5) for s in "pn"})


def test_gmin_outweighs_the_junctions_at_0c_not_at_70c(tmp_path):
    cold = Run(deck(tmp_path, 0.0, 1e-14), top="xt").gmin_ratio(1, op(**VOLTS), "wp")
    hot = Run(deck(tmp_path, 70.0, 1e-14), top="xt").gmin_ratio(1, op(**VOLTS), "wp")
    assert cold > 100.0
    assert hot < 0.25


def test_ratio_is_linear_in_gmin_and_counts_both_diode_forms(tmp_path):
    r14 = Run(deck(tmp_path, 27.0, 1e-14), top="xt").gmin_ratio(1, op(**VOLTS), "wp")
    r15 = Run(deck(tmp_path, 27.0, 1e-15), top="xt").gmin_ratio(1, op(**VOLTS), "wp")
    assert r15 == pytest.approx(r14 / 10.0, rel=1e-12)
    run = Run(deck(tmp_path, 27.0, 1e-14, wells="wn"), top="xt")
    bare = run.gmin_ratio(1, op(**VOLTS), "wp")
    # gmin across each MOS junction on the well, in volts; the two diodes add 2 x V(wp)
    js = [j for j in run.junctions if "wp" in (j.p, j.n)]
    v = run.volts(1, op(**VOLTS), {j.p for j in js} | {j.n for j in js})
    mos = sum(abs(v[j.p] - v[j.n]) for j in js)
    assert r14 / bare == pytest.approx((mos + 2 * VOLTS["xt.xota1.wp"]) / mos, rel=1e-12)


def test_no_core_wells_raises(tmp_path):
    run = Run(deck(tmp_path, 27.0, 1e-14, wells="none"), top="xt")
    with pytest.raises(J.JunctionError, match="core_wells"):
        run.gmin_ratio(1, op(**VOLTS), "wp")


def test_missing_voltage_raises(tmp_path):
    run = Run(deck(tmp_path, 27.0, 1e-14), top="xt")
    volts = dict(VOLTS)
    del volts["xt.xota1.s"]
    with pytest.raises(J.JunctionError, match="no voltage"):
        run.gmin_ratio(1, op(**volts), "wp")

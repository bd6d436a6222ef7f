"""Known answers of the junction arithmetic (habgmc/junction.py) and its bad inputs.

The known answers are ngspice's own operating point of single kit devices (cases/junction_ngspice.csv,
written by cases/make_junction_cases.py): the module, reading the same kit files under $PDK_ROOT,
must give the same model bin, junction currents and conductances.
"""

from __future__ import annotations

import csv
import math
import os
from functools import lru_cache
from pathlib import Path

import pytest

from habgmc import junction as J
from habgmc import spice

CASES = Path(__file__).parent / "cases"
ROWS = list(csv.DictReader(open(CASES / "junction_ngspice.csv")))


def pdk_root() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not hold sky130A: the known answers need the kit's model files")
    return root


def deck_lines(tmp: Path, process: str, temp: float, cell: list[str]) -> list[str]:
    import importlib.util
    spec = importlib.util.spec_from_file_location("gen", CASES / "make_junction_cases.py")
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    text = "* junction test\n" + "".join(f".include {pdk_root()}/{f}\n" for f in gen.header(process))
    text += f".option gmin=1e-15\n.temp {temp:g}\n" + "\n".join(cell) + "\n"
    path = tmp / f"{process}_{temp:g}.sp"
    path.write_text(text)
    return spice.read(path)


@lru_cache(maxsize=None)
def kit_for(process: str, temp: float, tmpdir: str) -> tuple[J.Kit, list[str]]:
    lines = deck_lines(Path(tmpdir), process, temp, [])
    return J.Kit(lines), lines


@pytest.fixture(scope="module")
def tmpdir_mod(tmp_path_factory):
    return str(tmp_path_factory.mktemp("junction"))


@pytest.mark.parametrize("row", ROWS, ids=[f"{r['corner']}-{r['temp_c']}-{r['device']}-{r['v_drain']}"
                                           for r in ROWS])
def test_against_ngspice(row, tmpdir_mod):
    temp, gmin = float(row["temp_c"]), float(row["gmin"])
    kit, lines = kit_for(row["corner"], temp, tmpdir_mod)
    w, l_, nf = float(row["w"]), float(row["l"]), float(row["nf"])
    assert kit.card(row["subckt"], l_, w, nf).name == row["bin"]
    cell = [".subckt c d b s",
            f"xdut d b s b {row['subckt']} w={row['w']} l={row['l']} nf={row['nf']} ad={row['ad']} "
            f"as={row['as']} pd={row['pd']} ps={row['ps']}", ".ends c"]
    junctions = {j.terminal: j for j in J.cell_junctions(lines + spice._logical(cell), "c", kit, temp)}
    pol = kit.card(row["subckt"], l_, w, nf).polarity
    for term, v_f, i_ref, g_ref in (("d", row["v_drain"], row["ibd"], row["gbd"]),
                                    ("s", row["v_source"], row["ibs"], row["gbs"])):
        j = junctions[term]
        # forward voltage v_f: the p side (pfet: diffusion; nfet: body) v_f above the n side
        volts = {j.p: 1.0 + float(v_f), j.n: 1.0}
        assert (j.p == term) == (pol < 0)
        i, g, s = j.op(volts, temp, gmin)
        # ngspice's junction sits behind the kit's series resistances (about 0.8 kOhm of diffusion
        # at minimum width, 50 Ohm of body): their drop (1e-8 V at 10 pA, 2e-7 of I) and the
        # solver's ~1e-13 V at zero bias are all that may differ
        assert i == pytest.approx(float(i_ref), rel=1e-6, abs=1e-9 * j.isat)
        assert g == pytest.approx(float(g_ref), rel=1e-6)
        i0 = i - gmin * float(v_f)
        assert s == pytest.approx(2 * J.Q_E * (i0 + 2 * j.isat), rel=1e-12)


def test_exact_shot_noise_forms():
    isat, n, temp = 1e-15, 1.3, 27.0
    nvt = n * J.KBOQ * (temp + J.T0C)
    i, g, s = J.junction_op(isat, n, 0.0, temp)
    assert (i, g, s) == (0.0, pytest.approx(isat / nvt), pytest.approx(4 * J.Q_E * isat))
    v = 0.05
    i, g, s = J.junction_op(isat, n, v, temp)
    e = math.exp(v / nvt)
    assert i == pytest.approx(isat * (e - 1))
    assert g == pytest.approx((i + isat) / nvt)
    assert s == pytest.approx(2 * J.Q_E * isat * (e + 1))
    i, g, s = J.junction_op(isat, n, -1.5, temp, gmin=1e-15)   # past ngspice's clamp
    assert g == pytest.approx(1e-15) and s == pytest.approx(2 * J.Q_E * isat, rel=1e-12)


def test_chain_of_two_equal_junctions_passes_half_their_noise():
    assert J.chain_psd([(2e-12, 1e-30), (2e-12, 1e-30)]) == pytest.approx(0.5e-30)
    assert J.chain_conductance([(2e-12, 0), (2e-12, 0)]) == pytest.approx(1e-12)
    assert J.chain_psd([(1e-12, 3e-30)]) == pytest.approx(3e-30)
    with pytest.raises(J.JunctionError):
        J.chain_psd([(0.0, 1e-30)])


def test_temperature_law_is_one_at_tnom():
    side = J.Side(1e-4, 1e-10, 0.0, 1.36, 5.2, 0.1)
    assert J.density_factor(side, 30.0, 30.0) == 1.0
    assert J.density_factor(side, 70.0, 30.0) > 30.0 * J.density_factor(side, 27.0, 30.0)


def test_missing_net_raises(tmpdir_mod):
    kit, lines = kit_for("tt", 27.0, tmpdir_mod)
    cell = [".subckt c d b s", "xdut d b s b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 "
            "pd=1.42 ps=1.42", ".ends c"]
    j = J.cell_junctions(lines + spice._logical(cell), "c", kit, 27.0)[0]
    with pytest.raises(J.JunctionError, match="no voltage for net"):
        j.op({"d": 1.0}, 27.0)


def test_unknown_model_raises(tmpdir_mod):
    kit, lines = kit_for("tt", 27.0, tmpdir_mod)
    cell = [".subckt c d b s", "xdut d b s b sky130_fd_pr__pfet_01v9 w=0.42 l=1", ".ends c"]
    with pytest.raises(J.JunctionError, match="unknown model"):
        J.cell_junctions(lines + spice._logical(cell), "c", kit, 27.0)
    with pytest.raises(J.JunctionError, match="unknown model"):
        kit.card("sky130_fd_pr__pfet_01v9", 1, 0.42, 1)


def test_size_outside_every_bin_raises(tmpdir_mod):
    kit, _ = kit_for("tt", 27.0, tmpdir_mod)
    with pytest.raises(J.JunctionError, match="no bin"):
        kit.card("sky130_fd_pr__pfet_01v8", 1, 0.1, 1)


def test_cell_that_is_not_there_raises(tmpdir_mod):
    kit, lines = kit_for("tt", 27.0, tmpdir_mod)
    with pytest.raises(J.JunctionError, match="no subcircuit"):
        J.cell_junctions(lines, "mibd_ota", kit, 27.0)


def test_deck_without_temperature_raises(tmp_path):
    p = tmp_path / "d.sp"
    p.write_text("* no temp\nR1 a 0 1k\n.end\n")
    with pytest.raises(spice.SpiceError, match="no .temp"):
        spice.temperature(spice.read(p))


def test_net_path_follows_ports(tmp_path):
    p = tmp_path / "d.sp"
    p.write_text("* hierarchy\n.subckt leaf a b\nR1 a n 1k\nR2 n b 1k\n.ends\n"
                 ".subckt mid x y\nxl x m leaf\nR3 m y 1k\n.ends\nx1 top 0 mid\n.end\n")
    lines = spice.read(p)
    assert spice.net_path(lines, "x1.xl", "n") == "x1.xl.n"
    assert spice.net_path(lines, "x1.xl", "b") == "x1.m"
    assert spice.net_path(lines, "x1.xl", "a") == "top"
    with pytest.raises(spice.SpiceError):
        spice.net_path(lines, "x1.xq", "n")

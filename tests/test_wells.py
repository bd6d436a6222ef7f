"""The well check (habgmc/wells.py): a real well passes, a node that ngspice created fails."""

from __future__ import annotations

import pytest

from habgmc.bench import BenchError
from habgmc.wells import GATE_NETS, NETS, OTAS, check

VCM, VQ = 1.18, 0.15


def write_wells(path, levels: dict[str, float], root: str = "x1.xcore"):
    """An operating-point raw file (ASCII) as the decks write $wells: each node at 0.9 VCM
    (wells, bulk chains) or 0.62 VQ (gates, gate chains) unless `levels` names it."""
    names = ["v(vcm)", f"v({root}.vq)"]
    values = [VCM, VQ]
    for k in range(1, OTAS + 1):
        for n in NETS:
            names.append(f"v({root}.xota{k}.{n})")
            values.append(0.62 * VQ if n in GATE_NETS else 0.9 * VCM)
    values = [levels.get(n, v) for n, v in zip(names, values)]
    lines = ["Title: wells case", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45",
             "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]:.15e}"] + [f"\t{v:.15e}" for v in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_real_wells_pass(tmp_path):
    write_wells(tmp_path / "wells.raw", {})
    fig = check(tmp_path / "wells.raw")
    assert fig["wells_min_v"] == pytest.approx(VQ * 0.62)
    assert fig["wells_min_ratio"] == pytest.approx(0.62)


def test_habgmc_core_decks_pass(tmp_path):
    write_wells(tmp_path / "wells.raw", {}, root="x1")
    assert check(tmp_path / "wells.raw")["wells_min_ratio"] == pytest.approx(0.62)


def test_created_node_fails(tmp_path):
    write_wells(tmp_path / "wells.raw", {"v(x1.xcore.xota3.rb2n)": 0.0})
    with pytest.raises(BenchError, match="xota3.rb2n .* not on a real well"):
        check(tmp_path / "wells.raw")


def test_created_gate_node_fails(tmp_path):
    write_wells(tmp_path / "wells.raw", {"v(x1.xcore.xota5.gp)": 1e-12})
    with pytest.raises(BenchError, match="xota5.gp"):
        check(tmp_path / "wells.raw")


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        check(tmp_path / "wells.raw")


def test_bias_not_up_fails(tmp_path):
    write_wells(tmp_path / "wells.raw", {"v(vcm)": 0.0})
    with pytest.raises(BenchError, match="bias is not up"):
        check(tmp_path / "wells.raw")

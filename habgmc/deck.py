"""Decks that a command bench composes and runs itself (trim, model), through signoff's contract.

A command bench starts in the project's root with $SIGNOFF_HEADER (models, temperature, supply,
options), $SIGNOFF_NETLIST (the cells: schematic or extracted) and $SIGNOFF_DIR (the run folder)
set. It takes a plain deck's circuit from benches/ (circuit()), adds its own analyses, and runs
ngspice in the run folder (simulate()). A run fails (DeckError) on a non-zero exit, on any line of
the log that starts with "error", and on a transient operating point, which ngspice falls back on
silently when Newton, gmin and source stepping fail.
"""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .rawfile import read_raw
from .wells import check as check_wells

ROOT = Path(__file__).resolve().parents[1]


class DeckError(RuntimeError):
    """A deck could not be composed or ngspice failed on it."""


def env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise DeckError(f"{name} is not set: run this bench through signoff (command = ...)")
    return v


def circuit(deck: str) -> str:
    """The plain deck benches/<deck> without its title, .control block and .end, with every
    .include made absolute (the run folder is elsewhere)."""
    path = ROOT / "benches" / deck
    try:
        text = path.read_text()
    except OSError as e:
        raise DeckError(f"cannot read {path}: {e}") from None
    body = text.split("\n", 1)[1]
    body = re.sub(r"(?ms)^\.control.*?^\.endc\s*$", "", body)
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    return re.sub(r"(?mi)^\.include\s+(\S+)", lambda mt: f".include {ROOT / mt.group(1)}", body)


def simulate(bench: str, name: str, body: str, control: str, overrides: str = "",
             wells: bool = True, raws: tuple[str, ...] | None = None):
    """Write <run>/<name>.sp (header, cells, body, overrides, control) and run ngspice there.

    With wells (the body places core_wells, benches/inc/core_wells.sp) the control first finds the
    operating point and writes $wells to <name>_wells.raw, and the well check must pass.
    Returns (the plots of <name>.raw, or a list of the plots of each file in raws; the well
    check's figures or None)."""
    run = Path(env("SIGNOFF_DIR"))
    deck = run / f"{name}.sp"
    first = f"op\nwrite {name}_wells.raw $wells\n" if wells else ""
    deck.write_text(
        f"* {bench}: {name}\n.include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"
        f"{body}\n{overrides}.control\n{first}{control}\n.endc\n.end\n")
    log = run / f"{name}.log"
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, stdout=fh,
                           stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if r.returncode != 0 or re.search(r"(?mi)^\s*error|transient op", text):
        raise DeckError(f"ngspice failed on {deck} (exit {r.returncode}); see {log}")
    figures = check_wells(run / f"{name}_wells.raw") if wells else None
    if raws is not None:
        return [read_raw(run / r) for r in raws], figures
    return read_raw(run / f"{name}.raw"), figures

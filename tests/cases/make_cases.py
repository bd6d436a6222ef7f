#!/usr/bin/env python3
"""Generate the raw-file cases in this folder (good references and damaged files).

Usage: python3 tests/cases/make_cases.py [OUTDIR]   (default: this folder)

The files are written in the ngspice raw format (as ngspice's `write` makes
it, with a fixed Date line) from a small synthetic RC low-pass (R = 1 Meg,
C = 1 n); the damaged ones are the good ones cut or edited.  The output is
deterministic: test_rawfile.py checks that rerunning this script reproduces
the committed files byte for byte.
"""

from __future__ import annotations

import math
import random
import struct
import sys
from pathlib import Path

TAU = 1e-3  # R C = 1 Meg * 1 n


def ac_plot(n: int = 6):
    """AC sweep of the RC: 1 Hz .. 100 kHz, H = 1 / (1 + j 2 pi f RC)."""
    freq = [10.0 ** (k * 5.0 / (n - 1)) for k in range(n)]
    vout = [1.0 / complex(1.0, 2 * math.pi * f * TAU) for f in freq]
    return {
        "name": "AC Analysis", "complex": True,
        "vars": [("frequency", "frequency"), ("v(in)", "voltage"), ("v(out)", "voltage")],
        "rows": [[complex(f, 0.0), complex(1.0, 0.0), v] for f, v in zip(freq, vout)],
    }


def tran_plot(n: int = 5):
    """Step response of the RC: v(out) = 1 - exp(-t/RC), t = 0 .. 4 ms."""
    times = [k * 1e-3 for k in range(n)]
    return {
        "name": "Transient Analysis", "complex": False,
        "vars": [("time", "time"), ("v(in)", "voltage"), ("v(out)", "voltage")],
        "rows": [[t, 1.0, 1.0 - math.exp(-t / TAU)] for t in times],
    }


def header(plot, npoints=None, nvars=None, flags=None, extra=()) -> str:
    rows, names = plot["rows"], plot["vars"]
    lines = [
        f"Title: {plot.get('title', 'rc low-pass case')}",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45",
        f"Plotname: {plot['name']}",
        f"Flags: {flags or ('complex' if plot['complex'] else 'real')}",
        f"No. Variables: {len(names) if nvars is None else nvars}",
        f"No. Points: {len(rows) if npoints is None else npoints}",
        *extra,
        "Variables:",
    ]
    lines += [f"\t{i}\t{n}\t{t}" for i, (n, t) in enumerate(names)]
    return "\n".join(lines) + "\n"


def ascii_data(plot, fmt=None) -> str:
    out = []
    for i, row in enumerate(plot["rows"]):
        cells = []
        for v in row:
            if fmt is not None:
                cells.append(fmt(v))
            elif plot["complex"]:
                cells.append(f"{v.real:.15e},{v.imag:.15e}")
            else:
                cells.append(f"{v:.15e}")
        out.append(f" {i}\t" + "\n\t".join(cells) + "\n\n")
    return "".join(out)


def binary_data(plot) -> bytes:
    buf = bytearray()
    for row in plot["rows"]:
        for v in row:
            if plot["complex"]:
                buf += struct.pack("<dd", v.real, v.imag)
            else:
                buf += struct.pack("<d", v)
    return bytes(buf)


def ascii_file(plot, **kw) -> bytes:
    return (header(plot, **kw) + "Values:\n" + ascii_data(plot)).encode()


def binary_file(plot, **kw) -> bytes:
    return (header(plot, **kw) + "Binary:\n").encode() + binary_data(plot)


def cases() -> dict[str, bytes]:
    ac, tr = ac_plot(), tran_plot()
    good_bin = binary_file(ac) + binary_file(tr)
    c = {
        # references that must read back to the synthetic values
        "good_ascii.rawcase": ascii_file(ac) + ascii_file(tr),
        "good_binary.rawcase": good_bin,
        # damaged files
        "empty.rawcase": b"",
        "garbage.rawcase": random.Random(20240101).randbytes(300),
        "truncated_binary.rawcase": binary_file(tr)[:-12],
        "truncated_second_plot.rawcase": good_bin[:-30],
        "wrong_point_count.rawcase": ascii_file(tr, npoints=len(tr["rows"]) + 2),
        "extra_points.rawcase": ascii_file(tr, npoints=len(tr["rows"]) - 2),
        "short_variable_list.rawcase": ascii_file(tr, nvars=4),
        "unknown_header.rawcase": ascii_file(tr, extra=("Voltage: 1.8",)),
        "bad_flags.rawcase": ascii_file(tr, flags="real complex"),
        "nan_value.rawcase": ascii_file(tr).replace(b"1.000000000000000e+00", b"nan", 1),
        "bad_number.rawcase": ascii_file(tr).replace(b"1.000000000000000e+00", b"1.0e+0x", 1),
        "real_in_complex.rawcase": (header(ac) + "Values:\n"
                                + ascii_data(ac, fmt=lambda v: f"{abs(v):.15e}")).encode(),
    }
    return c


def write_cases(made: dict[str, bytes], argv: list[str], default: Path) -> int:
    """Write each case into argv[1], or into `default` when no folder is named."""
    out = Path(argv[1]) if len(argv) > 1 else default
    out.mkdir(parents=True, exist_ok=True)
    for name, data in made.items():
        (out / name).write_bytes(data)
    return 0


def main(argv: list[str]) -> int:
    return write_cases(cases(), argv, Path(__file__).resolve().parent)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

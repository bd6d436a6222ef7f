"""Reader for ngspice raw files.

ngspice's `write` command produces one or more plots in a file.  Each plot is
a text header followed by its data:

    Title: <circuit title>
    Date: <date>
    Plotname: <analysis name>
    Flags: real | complex
    No. Variables: <nvars>
    No. Points: <npoints>
    [Dimensions: ...] [Command: ...] [Option: ...]
    Variables:
    \t<i>\t<name>\t<type>[\t<attr>=<value> ...]     (nvars lines)
    Binary:      -> npoints * nvars little-endian float64 (two per complex value)
    or Values:   -> npoints records "<i>\t<v0>\n\t<v1>\n...\n" (complex "re,im")

The data are point-major: all variables of point 0, then point 1, ...

Any damage raises RawFileError naming the file, the plot and the place; no
partial data are ever returned.
"""

from __future__ import annotations

import os
from dataclasses import dataclass, field

import numpy as np

__all__ = ["RawFileError", "Plot", "read_raw", "plot_named"]

# Header keys that ngspice writes (frontend/rawfile.c, raw_write).
_KNOWN_KEYS = {
    "title", "date", "plotname", "flags", "no. variables", "no. points",
    "dimensions", "command", "option", "offset",
}
_REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")
_KNOWN_FLAGS = {"real", "complex", "padded"}


class RawFileError(ValueError):
    """The raw file is missing, damaged or not an ngspice raw file."""


@dataclass
class Plot:
    """One plot of a raw file.

    vectors: name -> numpy array (float64, or complex128 for complex plots;
    the scale vector of a complex plot, e.g. `frequency`, is returned real
    when its imaginary part is zero, as ngspice writes it).
    """

    title: str
    name: str
    flags: tuple[str, ...]
    date: str = ""
    commands: tuple[str, ...] = ()
    dimensions: str = ""
    types: dict[str, str] = field(default_factory=dict)
    vectors: dict[str, np.ndarray] = field(default_factory=dict)

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def scale_name(self) -> str:
        """Name of the independent variable (the first vector)."""
        return next(iter(self.vectors))

    @property
    def scale(self) -> np.ndarray:
        return self.vectors[self.scale_name]

    def vec(self, name: str) -> np.ndarray:
        """The vector called `name` (case-insensitive); RawFileError if absent."""
        key = name.lower()
        if key not in self.vectors:
            raise RawFileError(
                f"plot '{self.name}' has no vector '{name}'; it has: "
                + ", ".join(self.vectors)
            )
        return self.vectors[key]

    def __repr__(self) -> str:
        n = len(self.scale) if self.vectors else 0
        return (f"Plot(name={self.name!r}, flags={self.flags}, points={n}, "
                f"vectors={list(self.vectors)})")


def plot_named(plots: list[Plot], name: str) -> Plot:
    """The first plot whose plotname starts with `name` (case-insensitive)."""
    for p in plots:
        if p.name.lower().startswith(name.lower()):
            return p
    raise RawFileError(
        f"no plot named '{name}'; plots are: " + ", ".join(repr(p.name) for p in plots)
    )


def read_raw(path: str | os.PathLike) -> list[Plot]:
    """Read every plot of an ngspice raw file (binary or ASCII)."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as fh:
            data = fh.read()
    except OSError as exc:
        raise RawFileError(f"{path}: cannot read raw file: {exc.strerror}") from None
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")
    plots: list[Plot] = []
    pos = 0
    while pos < len(data):
        # Blank lines between plots are allowed.
        while pos < len(data) and data[pos:pos + 1] in (b"\n", b"\r", b" ", b"\t"):
            pos += 1
        if pos >= len(data):
            break
        if plots and not data.startswith(b"Title:", pos):
            last = plots[-1]
            raise RawFileError(
                f"{_where(path, len(plots), data, pos)}: data continue after plot "
                f"'{last.name}' filled its {len(last.scale)} points (point count "
                f"too small, or garbage after the plot)"
            )
        plot, pos = _read_plot(data, pos, path, len(plots) + 1)
        plots.append(plot)
    return plots


def _line_at(data: bytes, pos: int) -> tuple[bytes, int]:
    """The line starting at byte pos (without newline) and the next position."""
    end = data.find(b"\n", pos)
    if end < 0:
        return data[pos:], len(data)
    return data[pos:end], end + 1


def _where(path: str, iplot: int, data: bytes, pos: int) -> str:
    line = data.count(b"\n", 0, pos) + 1
    return f"{path}: plot #{iplot}, line {line} (byte {pos})"


def _decode(raw: bytes, where: str) -> str:
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(
            f"{where}: header line is not text: {raw[:40]!r}"
        ) from None
    return text.rstrip("\r")


def _read_plot(data: bytes, pos: int, path: str, iplot: int) -> tuple[Plot, int]:
    header: dict[str, str] = {}
    commands: list[str] = []
    first = True
    # --- header lines up to "Variables:" ---
    while True:
        if pos >= len(data):
            raise RawFileError(
                f"{_where(path, iplot, data, pos)}: file ends inside the header "
                "(no 'Variables:' line)"
            )
        where = _where(path, iplot, data, pos)
        raw, pos = _line_at(data, pos)
        if first:
            if not raw.startswith(b"Title:"):
                raise RawFileError(
                    f"{where}: not an ngspice raw file: plot header must start "
                    f"with 'Title:', found {raw[:40]!r}"
                )
            first = False
        text = _decode(raw, where)
        if text.strip() == "Variables:":
            break
        if ":" not in text:
            raise RawFileError(f"{where}: bad header line {text[:60]!r}")
        key, value = text.split(":", 1)
        key = key.strip().lower()
        if key not in _KNOWN_KEYS:
            raise RawFileError(f"{where}: unknown header key {key!r}")
        if key == "command":
            commands.append(value.strip())
        elif key in header and key != "option":
            raise RawFileError(f"{where}: header key {key!r} repeated")
        else:
            header[key] = value.strip()
    where = _where(path, iplot, data, pos)
    for key in _REQUIRED_KEYS:
        if key not in header:
            raise RawFileError(f"{where}: header lacks '{key.title()}:'")
    name = header["plotname"]
    flags = tuple(header["flags"].lower().split())
    bad = [f for f in flags if f not in _KNOWN_FLAGS]
    if bad or ("real" in flags) == ("complex" in flags):
        raise RawFileError(
            f"{where}: plot '{name}': unsupported Flags {header['flags']!r} "
            "(expected 'real' or 'complex')"
        )
    nvars = _count(header["no. variables"], "No. Variables", where, name)
    npoints = _count(header["no. points"], "No. Points", where, name)
    if nvars < 1:
        raise RawFileError(f"{where}: plot '{name}': No. Variables is {nvars}")
    if npoints < 1:
        raise RawFileError(f"{where}: plot '{name}': No. Points is {npoints}, no data")
    is_complex = "complex" in flags

    # --- variable list ---
    names: list[str] = []
    types: dict[str, str] = {}
    for i in range(nvars):
        where = _where(path, iplot, data, pos)
        if pos >= len(data):
            raise RawFileError(
                f"{where}: plot '{name}': file ends after {i} of {nvars} variables"
            )
        raw, pos = _line_at(data, pos)
        fields = _decode(raw, where).split()
        if len(fields) < 3 or fields[0] != str(i):
            raise RawFileError(
                f"{where}: plot '{name}': variable line {i} of {nvars} is "
                f"{raw[:60]!r}, expected '<{i}> <name> <type>'"
            )
        vname = fields[1].lower()
        if vname in types:
            raise RawFileError(f"{where}: plot '{name}': variable '{vname}' repeated")
        names.append(vname)
        types[vname] = fields[2]

    # --- data block ---
    where = _where(path, iplot, data, pos)
    raw, pos = _line_at(data, pos)
    marker = _decode(raw, where).strip()
    if marker == "Binary:":
        values, pos = _binary_block(data, pos, nvars, npoints, is_complex,
                                    where, name)
    elif marker == "Values:":
        values, pos = _ascii_block(data, pos, nvars, npoints, is_complex,
                                   path, iplot, name)
    else:
        raise RawFileError(
            f"{where}: plot '{name}': expected 'Binary:' or 'Values:' after "
            f"{nvars} variables, found {marker[:40]!r}"
        )

    vectors: dict[str, np.ndarray] = {}
    for j, vname in enumerate(names):
        col = np.ascontiguousarray(values[:, j])
        bad_idx = np.flatnonzero(~np.isfinite(col))
        if bad_idx.size:
            raise RawFileError(
                f"{path}: plot #{iplot} '{name}': vector '{vname}' has "
                f"{bad_idx.size} non-finite value(s), first at point {bad_idx[0]}"
            )
        if is_complex and j == 0 and not np.any(col.imag):
            col = col.real.copy()
        vectors[vname] = col
    plot = Plot(title=header.get("title", ""), name=name, flags=flags,
                date=header.get("date", ""), commands=tuple(commands),
                dimensions=header.get("dimensions", ""), types=types,
                vectors=vectors)
    return plot, pos


def _count(text: str, label: str, where: str, name: str) -> int:
    try:
        return int(text)
    except ValueError:
        raise RawFileError(
            f"{where}: plot '{name}': {label} is {text!r}, not an integer"
        ) from None


def _binary_block(data, pos, nvars, npoints, is_complex, where, name):
    per = 2 if is_complex else 1
    need = 8 * per * nvars * npoints
    have = len(data) - pos
    if have < need:
        raise RawFileError(
            f"{where}: plot '{name}': binary block truncated: {npoints} points x "
            f"{nvars} variables need {need} bytes, file has {have}"
        )
    flat = np.frombuffer(data, dtype="<f8", count=per * nvars * npoints, offset=pos)
    if is_complex:
        flat = flat[0::2] + 1j * flat[1::2]
    values = flat.reshape(npoints, nvars).copy()
    return values, pos + need


def _ascii_block(data, pos, nvars, npoints, is_complex, path, iplot, name):
    dtype = complex if is_complex else float
    values = np.empty((npoints, nvars), dtype=dtype)
    point = 0
    var = nvars  # nvars means "expecting the point index next"
    while point < npoints:
        if pos >= len(data):
            raise RawFileError(
                f"{_where(path, iplot, data, pos)}: plot '{name}': header says "
                f"{npoints} points but the data end inside point {point}"
            )
        where = _where(path, iplot, data, pos)
        raw, pos = _line_at(data, pos)
        try:
            text = raw.decode("ascii")
        except UnicodeDecodeError:
            raise RawFileError(
                f"{where}: plot '{name}': data line is not text: {raw[:40]!r}"
            ) from None
        tokens = text.split()
        if not tokens:
            continue
        if tokens[0].startswith("Title:"):
            raise RawFileError(
                f"{where}: plot '{name}': header says {npoints} points but the "
                f"data fill only {point} before the next plot"
            )
        for k, tok in enumerate(tokens):
            if var == nvars:
                if tok != str(point):
                    raise RawFileError(
                        f"{where}: plot '{name}': expected index of point {point}, "
                        f"found {tok[:40]!r}"
                    )
                var = 0
                continue
            values[point, var] = _number(tok, is_complex, where, name, point, var)
            var += 1
            if var == nvars:
                point += 1
                var = nvars
                if point == npoints and k != len(tokens) - 1:
                    raise RawFileError(
                        f"{where}: plot '{name}': extra data after point {npoints - 1}"
                    )
    return values, pos


def _number(tok, is_complex, where, name, point, var):
    try:
        if is_complex:
            re, im = tok.split(",")
            return complex(float(re), float(im))
        if "," in tok:
            raise ValueError
        return float(tok)
    except ValueError:
        kind = "'re,im'" if is_complex else "a real number"
        raise RawFileError(
            f"{where}: plot '{name}': point {point}, variable {var}: "
            f"{tok[:40]!r} is not {kind}"
        ) from None


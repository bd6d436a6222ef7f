"""Read SPICE netlists as ngspice does, as far as the benches need: decks, cells and kit models.

A netlist is read into logical lines: `.include` files inlined (relative to the including file,
environment variables expanded), `+` continuations joined, comments dropped, `name = value`
written `name=value`, all in lower case (ngspice folds case; include paths keep theirs). On these
lines:

- subcircuits(lines): each `.subckt` body by name, nested ones included in their parent's;
- Instance: an X line split into its nodes, its subcircuit and its parameters;
- net_path: the name that ngspice gives a net of an instance nested in the deck (x1.xcore.vq,
  or the top-level net that a port reaches);
- value: a number with SPICE's scale suffixes, or a `{expression}` in the `.param` names in scope.

Anything this reader does not follow (an unclosed subcircuit, a missing include, a node name it
cannot place, an expression it cannot evaluate) raises SpiceError, so that a bench fails instead
of reading a wrong netlist.
"""

from __future__ import annotations

import ast
import math
import operator
import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class SpiceError(ValueError):
    """A netlist that this reader cannot read, or in which something asked for is not there."""


_INCLUDE = re.compile(r"^\.inc(?:lude)?\s+(.+)$", re.I)
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


def read(path: str | os.PathLike, _seen: tuple = ()) -> list[str]:
    """The logical lines of a netlist file and of every file it includes, in order."""
    path = Path(path)
    if path in _seen:
        raise SpiceError(f"{path} includes itself")
    try:
        text = path.read_text(errors="replace")
    except OSError as e:
        raise SpiceError(f"cannot read {path}: {e}") from None
    out: list[str] = []
    for line in _logical(text.splitlines()):
        m = _INCLUDE.match(line)
        if m:
            name = os.path.expandvars(m.group(1).strip().strip("\"'"))
            if "$" in name:
                raise SpiceError(f"{path}: unset variable in include {m.group(1)}")
            inc = Path(name) if os.path.isabs(name) else path.parent / name
            out.extend(read(inc, _seen + (path,)))
        else:
            out.append(line)
    return out


def _logical(raw: list[str]) -> list[str]:
    """Join continuations, drop comments and blank lines; lower case except include paths."""
    lines: list[str] = []
    control = False
    for i, line in enumerate(raw):
        s = line.strip()
        if not s or s[0] == "*":
            continue
        low = s.lower()
        if low.startswith(".control"):
            control = True
        if control:  # simulator commands, not netlist
            control = not low.startswith(".endc")
            continue
        if not _INCLUDE.match(s):
            s = re.split(r"\s[$;]|^\$", s, maxsplit=1)[0].rstrip()  # inline comments
        if not s:
            continue
        if s[0] == "+":
            if not lines:
                raise SpiceError(f"continuation line {i + 1} with no line to continue")
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    out = []
    for s in lines:
        if _INCLUDE.match(s):
            out.append(s)
        else:
            out.append(re.sub(r"\s*=\s*", "=", s.lower()))
    return out


def tokens(line: str) -> list[str]:
    """Split a logical line on blanks, keeping {...}, '...' and (...) groups whole."""
    out, cur, depth, quote = [], "", 0, False
    for c in line:
        if c == "'":
            quote = not quote
        elif not quote and c in "{(":
            depth += 1
        elif not quote and c in "})":
            depth -= 1
        if c.isspace() and depth == 0 and not quote:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += c
    if depth != 0 or quote:
        raise SpiceError(f"unbalanced brackets or quotes in: {line}")
    if cur:
        out.append(cur)
    return out


_ASSIGN = re.compile(r"(?:^|\s)([a-z_][\w.]*)=")


def assignments(text: str) -> dict[str, str]:
    """{name: value text} of the name=value pairs in a line; a value runs to the next name=."""
    marks = list(_ASSIGN.finditer(text))
    return {m.group(1): text[m.end():(marks[i + 1].start() if i + 1 < len(marks) else None)].strip()
            for i, m in enumerate(marks)}


def positional(text: str) -> list[str]:
    """The tokens before the first name=value pair."""
    m = _ASSIGN.search(text)
    return tokens(text[:m.start()] if m else text)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    params: dict[str, str]
    body: list[str] = field(default_factory=list)


def subcircuits(lines: list[str]) -> dict[str, Subckt]:
    """Every .subckt by name (the last definition wins, as in ngspice); nested ones too."""
    found: dict[str, Subckt] = {}
    stack: list[Subckt] = []
    for line in lines:
        head = line.split(None, 1)[0]
        if head == ".subckt":
            toks = [t for t in positional(line) if t != "params:"]
            if len(toks) < 2:
                raise SpiceError(f"a .subckt with no name: {line}")
            sub = Subckt(toks[1], toks[2:], assignments(line))
            if stack:
                stack[-1].body.append(line)
            stack.append(sub)
        elif head == ".ends":
            if not stack:
                raise SpiceError(f"{line} with no open .subckt")
            sub = stack.pop()
            found[sub.name] = sub
            if stack:
                stack[-1].body.append(line)
        elif stack:
            stack[-1].body.append(line)
    if stack:
        raise SpiceError(f".subckt {stack[-1].name} is not closed")
    return found


def top_level(lines: list[str]) -> list[str]:
    """The lines outside every .subckt."""
    out, depth = [], 0
    for line in lines:
        head = line.split(None, 1)[0]
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0:
            out.append(line)
    return out


def own_lines(sub: Subckt) -> list[str]:
    """The body of a subcircuit without the subcircuits nested in it."""
    return top_level(sub.body)


@dataclass
class Instance:
    """An X line: name, nodes, subcircuit name, parameters (text)."""
    name: str
    nodes: list[str]
    subckt: str
    params: dict[str, str]

    @classmethod
    def parse(cls, line: str) -> "Instance":
        toks = [t for t in positional(line) if t != "params:"]
        if len(toks) < 2 or toks[0][0] != "x":
            raise SpiceError(f"not a subcircuit instance: {line}")
        return cls(toks[0], toks[1:-1], toks[-1], assignments(line))


def instances(lines: list[str]) -> list[Instance]:
    return [Instance.parse(s) for s in lines if s[0] == "x"]


def find_instance(lines: list[str], name: str) -> Instance:
    hits = [i for i in instances(lines) if i.name == name.lower()]
    if len(hits) != 1:
        raise SpiceError(f"{len(hits)} instances named {name}, expected one")
    return hits[0]


def net_path(lines: list[str], path: str, net: str, subs: dict[str, Subckt] | None = None) -> str:
    """ngspice's name for `net` of the instance at `path` (e.g. "x1.xcore.xota1", "wp").

    An inner net is path.net; a port is followed outwards to the net it is wired to, up to the
    deck's top level; ground (0, gnd) is "0". `subs`: subcircuits(lines), when already read.
    """
    subs = subcircuits(lines) if subs is None else subs
    chain: list[tuple[str, Instance, Subckt]] = []
    scope = top_level(lines)
    prefix = ""
    for part in path.lower().split("."):
        inst = find_instance(scope, part)
        if inst.subckt not in subs:
            raise SpiceError(f"{prefix}{part}: subcircuit {inst.subckt} is not defined")
        sub = subs[inst.subckt]
        if len(inst.nodes) != len(sub.ports):
            raise SpiceError(f"{prefix}{part}: {len(inst.nodes)} nodes, {sub.name} has "
                             f"{len(sub.ports)} ports")
        chain.append((prefix, inst, sub))
        prefix += part + "."
        scope = own_lines(sub)
    net = net.lower()
    for level in range(len(chain) - 1, -1, -1):
        outer_prefix, inst, sub = chain[level]
        if net in ("0", "gnd"):
            return "0"
        if net not in sub.ports:
            return f"{outer_prefix}{inst.name}.{net}"
        net = inst.nodes[sub.ports.index(net)]
    return "0" if net in ("0", "gnd") else net


def number(text: str) -> float:
    """A SPICE number: 1.5, 2e-6, 10f, 1meg, 3.3v (units after the suffix are ignored)."""
    m = _NUMBER.match(text.strip().lower())
    if not m:
        raise SpiceError(f"not a number: {text}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def params(lines: list[str]) -> dict[str, str]:
    """{name: value text} of every top-level .param (the last one wins)."""
    out: dict[str, str] = {}
    for line in top_level(lines):
        if line.startswith(".param"):
            out.update(assignments(line[6:]))
    return out


_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
        ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
        ast.UAdd: operator.pos}
_FUNCS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "abs": abs,
          "min": min, "max": max, "pow": math.pow}


def value(text: str, scope: dict[str, str], _depth: int = 0) -> float:
    """Evaluate a parameter value: a number, or an expression in {...} or '...' over `scope`."""
    if _depth > 50:
        raise SpiceError(f"parameter expression nested too deep: {text}")
    s = text.strip()
    try:
        return number(s)
    except SpiceError:
        pass
    expr = s.replace("{", "(").replace("}", ")").replace("'", "")
    expr = re.sub(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])(?![\w(])",
                  lambda m: repr(number(m.group(0))), expr)
    expr = expr.replace("^", "**")
    try:
        tree = ast.parse(expr, mode="eval")
    except SyntaxError:
        raise SpiceError(f"cannot read the expression {text}") from None

    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.operand))
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise SpiceError(f"unknown parameter {node.id} in {text}")
            return value(scope[node.id], scope, _depth + 1)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in _FUNCS and not node.keywords):
            return float(_FUNCS[node.func.id](*[ev(a) for a in node.args]))
        raise SpiceError(f"cannot evaluate {ast.unparse(node)} in {text}")

    return ev(tree)


def option(lines: list[str], name: str) -> float | None:
    """The last value given to an option (.option/.options NAME=value), or None."""
    found = None
    for line in top_level(lines):
        head = line.split(None, 1)[0]
        if head in (".option", ".options", ".opt"):
            d = assignments(line)
            if name in d:
                found = number(d[name])
    return found


def temperature(lines: list[str]) -> float:
    """The deck's circuit temperature in C (.temp), which signoff sets for every run."""
    temps = [ln.split()[1] for ln in top_level(lines) if ln.split()[0] == ".temp" and len(ln.split()) > 1]
    if not temps:
        raise SpiceError("the deck sets no .temp")
    return number(temps[-1])

"""Strict reader of an ngspice operating point written as an ASCII raw file
(`set filetype=ascii`, `op`, `write FILE.raw`)."""
from __future__ import annotations

import math
import re
from pathlib import Path


class OpError(Exception):
    """An operating point that cannot be used; str() is 'FILE: line N: cause'."""


_HEADER = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points", "Option")
_VAR = re.compile(r"^\t(\d+)\t(\S+)\t(\S+)$")
_FIRST = re.compile(r"^\s*(\d+)\t(\S+)$")
_NEXT = re.compile(r"^\t(\S+)$")
_GROUND = ("0", "gnd")


class Op:
    """One operating point: values by variable name (lower case, as ngspice
    writes them: 'v(xdut.nc)', 'i(@q.xdut.xqr.qnpn13g2[ic])')."""

    def __init__(self, path, values, var_line):
        self.path = Path(path)
        self.values = values
        self._var_line = var_line

    def get(self, name):
        key = name.lower()
        if key not in self.values:
            raise OpError(f"{self.path}: line {self._var_line}: no variable {key} "
                          f"among the {len(self.values)} of the operating point")
        return self.values[key]

    def v(self, node):
        """Voltage of a node by its full name ('xdut.nc', 'y'); ground is 0."""
        n = node.lower()
        if n in _GROUND:
            return 0.0
        return self.get(f"v({n})")

    def ic(self, device_path):
        """Collector current of an npn13G2 at 'xdut.xqr' (its Qnpn13G2 inside)."""
        return self.get(f"i(@q.{device_path.lower()}.qnpn13g2[ic])")


def _number(text, path, lineno):
    try:
        x = float(text)
    except ValueError:
        raise OpError(f"{path}: line {lineno}: not a number: {text!r}") from None
    if not math.isfinite(x):
        raise OpError(f"{path}: line {lineno}: value is {text} (not a finite number)")
    return x


def read(path) -> Op:
    """Read one ASCII raw file holding one operating point."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as e:
        raise OpError(f"{path}: line 0: cannot read: {e.strerror}") from None
    except UnicodeDecodeError:
        raise OpError(f"{path}: line 0: not a text file (an ASCII raw file is read; "
                      "set filetype=ascii before write)") from None
    if not any(l.strip() for l in lines):
        raise OpError(f"{path}: line 1: empty file")
    head = {}
    i = 0
    n = len(lines)

    def err(k, msg):
        return OpError(f"{path}: line {k + 1}: {msg}")

    # header, up to 'Variables:'
    while i < n:
        line = lines[i]
        if line == "Variables:":
            break
        key, sep, val = line.partition(":")
        if not sep or key not in _HEADER:
            raise err(i, f"unparsed line: {line[:60]!r}")
        if key in head:
            raise err(i, f"second '{key}:' line (one plot is read)")
        head[key] = (val.strip(), i)
        i += 1
    else:
        raise err(n - 1, "no 'Variables:' line")
    for key in ("Title", "Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in head:
            raise err(i, f"no '{key}:' line before 'Variables:'")
    plot, k = head["Plotname"]
    if plot != "Operating Point":
        raise err(k, f"plot is {plot!r}, not 'Operating Point'")
    flags, k = head["Flags"]
    if flags != "real":
        raise err(k, f"flags {flags!r}: a real operating point is read")
    try:
        nvar = int(head["No. Variables"][0])
        npts = int(head["No. Points"][0])
    except ValueError:
        raise err(head["No. Variables"][1], "counts are not integers") from None
    if npts != 1:
        raise err(head["No. Points"][1], f"{npts} points: an operating point has one")
    if nvar < 1:
        raise err(head["No. Variables"][1], "no variables")
    var_line = i + 1
    i += 1
    names = []
    while i < n and len(names) < nvar:
        m = _VAR.match(lines[i])
        if not m:
            raise err(i, f"unparsed variable line: {lines[i][:60]!r}")
        if int(m.group(1)) != len(names):
            raise err(i, f"variable index {m.group(1)}, expected {len(names)}")
        name = m.group(2).lower()
        if name in names:
            raise err(i, f"variable {name} twice")
        names.append(name)
        i += 1
    if len(names) != nvar:
        raise err(i - 1, f"{len(names)} variables, the header says {nvar}")
    if i >= n or lines[i] != "Values:":
        raise err(min(i, n - 1), "no 'Values:' line after the variables")
    i += 1
    vals = []
    if i >= n:
        raise err(i - 1, "no values")
    m = _FIRST.match(lines[i])
    if not m or m.group(1) != "0":
        raise err(i, f"unparsed first value line: {lines[i][:60]!r}")
    vals.append(_number(m.group(2), path, i + 1))
    i += 1
    while len(vals) < nvar:
        if i >= n:
            raise err(n - 1, f"{len(vals)} values, the header says {nvar}")
        m = _NEXT.match(lines[i])
        if not m:
            raise err(i, f"unparsed value line: {lines[i][:60]!r}")
        vals.append(_number(m.group(1), path, i + 1))
        i += 1
    while i < n:
        if lines[i].strip():
            raise err(i, f"unparsed line after the values: {lines[i][:60]!r}")
        i += 1
    return Op(path, dict(zip(names, vals)), var_line)

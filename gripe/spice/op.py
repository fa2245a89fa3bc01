"""Strict reader of an ngspice operating point written as an ASCII raw file
(`set filetype=ascii`, `op`, `write FILE.raw`), and of the last point of a
transient written the same way."""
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


def _parse(path, plot_name, single):
    """(names, rows, line of the variables) of an ASCII raw file holding one
    plot named plot_name; single: exactly one point."""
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
    if plot != plot_name:
        raise err(k, f"plot is {plot!r}, not {plot_name!r}")
    flags, k = head["Flags"]
    if flags != "real":
        raise err(k, f"flags {flags!r}: a real {'operating point' if single else 'plot'} is read")
    try:
        nvar = int(head["No. Variables"][0])
        npts = int(head["No. Points"][0])
    except ValueError:
        raise err(head["No. Variables"][1], "counts are not integers") from None
    if single and npts != 1:
        raise err(head["No. Points"][1], f"{npts} points: an operating point has one")
    if npts < 1:
        raise err(head["No. Points"][1], "no points")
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
    rows = []
    while len(rows) < npts:
        # a blank line ends each point of a plot
        while rows and i < n and not lines[i].strip():
            i += 1
        if i >= n:
            raise err(n - 1, f"{len(rows)} points, the header says {npts}" if rows else "no values")
        m = _FIRST.match(lines[i])
        if not m or int(m.group(1)) != len(rows):
            raise err(i, f"unparsed first value line: {lines[i][:60]!r}")
        vals = [_number(m.group(2), path, i + 1)]
        i += 1
        while len(vals) < nvar:
            if i >= n:
                raise err(n - 1, f"{len(vals)} values, the header says {nvar}")
            m = _NEXT.match(lines[i])
            if not m:
                raise err(i, f"unparsed value line: {lines[i][:60]!r}")
            vals.append(_number(m.group(1), path, i + 1))
            i += 1
        rows.append(vals)
    while i < n:
        if lines[i].strip():
            raise err(i, f"unparsed line after the values: {lines[i][:60]!r}")
        i += 1
    return names, rows, var_line


def read(path) -> Op:
    """Read one ASCII raw file holding one operating point."""
    names, rows, var_line = _parse(path, "Operating Point", True)
    return Op(path, dict(zip(names, rows[0])), var_line)


class Tran(Op):
    """The last point of a transient, read as an operating point, with every
    saved point behind it (`series`)."""

    def __init__(self, path, names, rows, var_line):
        super().__init__(path, dict(zip(names, rows[-1])), var_line)
        self._index = {name: k for k, name in enumerate(names)}
        self._rows = rows

    def series(self, name):
        self.get(name)
        k = self._index[name.lower()]
        return [r[k] for r in self._rows]

    def v_series(self, node):
        """A node's voltage at every saved point; ground is 0."""
        n = node.lower()
        if n in _GROUND:
            return [0.0] * len(self._rows)
        return self.series(f"v({n})")

    @property
    def times(self):
        return self.series("time")

    def without_short_end(self, min_step):
        """The transient without its last point when ngspice reached it by a
        step shorter than min_step (s): after a step that much shorter than
        the ones before, the extracted latch's nodes jump by tens of uV."""
        t = self.times
        if len(t) < 3 or t[-1] - t[-2] >= min_step:
            return self
        names = sorted(self._index, key=self._index.get)
        return Tran(self.path, names, self._rows[:-1], self._var_line)


def read_tran(path) -> Tran:
    """Read one ASCII raw file holding one transient ('tran' then 'write'):
    its last point, and the points saved before it. Time must increase."""
    names, rows, var_line = _parse(path, "Transient Analysis", False)
    if names[0] != "time":
        raise OpError(f"{path}: line {var_line + 1}: the first variable is {names[0]}, not time")
    for k in range(1, len(rows)):
        if rows[k][0] <= rows[k - 1][0]:
            raise OpError(f"{path}: line 0: point {k}: time {rows[k][0]:.6g} s does not increase")
    return Tran(path, names, rows, var_line)

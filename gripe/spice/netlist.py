"""Strict reader of a flat SPICE netlist of subcircuits."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path


class NetlistError(Exception):
    """A netlist that cannot be read; str() is one line, 'FILE: line N: cause'."""


@dataclass
class Element:
    name: str
    nodes: list         # every token after the name but the parameters
    line: int

    @property
    def kind(self):
        return self.name[0].lower()

    @property
    def model(self):
        """The subcircuit an X line places (its last node token)."""
        return self.nodes[-1] if self.kind == "x" else None


@dataclass
class Subckt:
    name: str
    ports: list
    body: list          # Element, in file order
    path: Path
    line: int


def logical_lines(path):
    """(line number, tokens) of every line that is not blank or a comment,
    continuation lines joined and inline comments cut."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise NetlistError(f"{path}: line 0: cannot read: {e.strerror}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: line 0: not a text file") from None
    out = []
    for k, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = re.split(r"\s[$;]", s, 1)[0].strip()
        if s.startswith("+"):
            if not out:
                raise NetlistError(f"{path}: line {k}: continuation with no line before it")
            out[-1][1].extend(s[1:].split())
            continue
        out.append((k, s.split()))
    return out


def _element(sub, k, toks, seen):
    name = toks[0]
    if name.lower() in seen:
        raise NetlistError(f"{sub.path}: line {k}: instance {name} twice in {sub.name}")
    seen.add(name.lower())
    nodes = [t for t in toks[1:] if "=" not in t]
    if name[0].lower() == "x" and not nodes:
        raise NetlistError(f"{sub.path}: line {k}: instance {name} with no subcircuit")
    return Element(name, nodes, k)


def read(path) -> dict:
    """Subcircuits of a netlist by lower-case name. The file may hold only
    comments, subcircuits and .end; anything else is an unparsed line."""
    path = Path(path)
    subs, cur, seen = {}, None, set()
    for k, toks in logical_lines(path):
        head = toks[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise NetlistError(f"{path}: line {k}: .subckt inside .subckt {cur.name}")
            if len(toks) < 2:
                raise NetlistError(f"{path}: line {k}: .subckt with no name")
            name = toks[1]
            if name.lower() in subs:
                raise NetlistError(f"{path}: line {k}: subcircuit {name} defined twice")
            cur, seen = Subckt(name, [t for t in toks[2:] if "=" not in t], [], path, k), set()
        elif head == ".ends":
            if cur is None:
                raise NetlistError(f"{path}: line {k}: .ends with no .subckt")
            subs[cur.name.lower()] = cur
            cur = None
        elif head == ".end" and cur is None:
            continue
        elif cur is not None and head[0].isalpha():
            cur.body.append(_element(cur, k, toks, seen))
        else:
            raise NetlistError(f"{path}: line {k}: unparsed line: {' '.join(toks)[:60]}")
    if cur is not None:
        raise NetlistError(f"{path}: line {cur.line}: .subckt {cur.name} has no .ends")
    if not subs:
        raise NetlistError(f"{path}: line 1: no subcircuit in the file")
    return subs

"""Level check of a structural netlist against the table's pin levels."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class LevelError(Exception):
    """The check cannot run; str() names the file and the cause."""


@dataclass
class Module:
    name: str
    ports: dict                                     # port -> input/output/inout
    instances: list = field(default_factory=list)   # (cell, inst, {pin: net})


_COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
_ID = r"[A-Za-z_][A-Za-z0-9_$]*|\\\S+"


def parse_verilog(path) -> Module:
    """Read one structural module: port directions and named-port instances."""
    path = Path(path)
    try:
        text = _COMMENT.sub(" ", path.read_text())
    except OSError as e:
        raise LevelError(f"{path}: cannot read: {e.strerror}") from None
    m = re.search(rf"\bmodule\s+({_ID})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise LevelError(f"{path}: no module ... endmodule found")
    name, header, body = m.group(1), m.group(2), m.group(3)
    ports = {p.strip(): None for p in header.split(",") if p.strip()}
    mod = Module(name, {})
    for stmt in body.split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        d = re.match(r"^(input|output|inout)\s+(?:wire\s+)?(.*)$", s)
        if d:
            for p in d.group(2).split(","):
                p = p.strip()
                if p not in ports:
                    raise LevelError(f"{path}: {d.group(1)} {p} is not in the port list of {name}")
                mod.ports[p] = d.group(1)
            continue
        if re.match(r"^wire\s", s):
            continue
        i = re.match(rf"^({_ID})\s+({_ID})\s*\((.*)\)$", s)
        if not i:
            raise LevelError(f"{path}: cannot parse statement: {s[:60]}")
        conns = {}
        for pin, net in re.findall(rf"\.({_ID})\s*\(\s*({_ID})?\s*\)", i.group(3)):
            if pin in conns:
                raise LevelError(f"{path}: {i.group(2)} connects pin {pin} twice")
            conns[pin] = net
        rest = re.sub(rf"\.({_ID})\s*\(\s*({_ID})?\s*\)", "", i.group(3)).replace(",", "").strip()
        if rest:
            raise LevelError(f"{path}: {i.group(2)}: only named connections are read, got {rest[:40]}")
        mod.instances.append((i.group(1), i.group(2), conns))
    missing = [p for p, d in ports.items() if p not in mod.ports]
    if missing:
        raise LevelError(f"{path}: ports with no direction: {', '.join(missing)}")
    return mod


def check(mod: Module, table, path="netlist") -> list[str]:
    """Findings of one module. A driver is a cell's OUTPUT pin or a block input
    port, a receiver a cell's INPUT pin or a block output port. A netlist that
    cannot be read, an unknown cell or pin and a pin with no level raise
    LevelError: the check cannot run."""
    blk = table.block["levels"]
    drivers, receivers = {}, {}
    for p, d in mod.ports.items():
        if p not in blk:
            raise LevelError(f"{path}: block port {p} has no level in the table (block.levels)")
        end = (f"port {p}", blk[p])
        (drivers if d == "input" else receivers).setdefault(p, []).append(end)
    # LVL.a a net joins two levels; LVL.b a net has other than one driver;
    # LVL.c an input is not connected
    findings = []
    for cell, inst, conns in mod.instances:
        if cell not in table.cells:
            raise LevelError(f"{path}: {inst}: unknown cell {cell}")
        c = table.cells[cell]
        for pin in conns:
            if pin not in c["ports"]:
                raise LevelError(f"{path}: {inst}: {cell} has no pin {pin}")
        # an input left out or left empty floats
        for pin, d in sorted(c["directions"].items()):
            if d == "INPUT" and not conns.get(pin):
                findings.append(f"LVL.c {inst}.{pin}: input not connected")
        for pin, net in conns.items():
            if pin not in c["levels"]:
                raise LevelError(f"{path}: {inst}.{pin}: no level in the table (cells.{cell}.levels)")
            if not net:
                continue
            d = c["directions"].get(pin)
            end = (f"{inst}.{pin}", c["levels"][pin])
            if d == "OUTPUT":
                drivers.setdefault(net, []).append(end)
            elif d == "INPUT":
                receivers.setdefault(net, []).append(end)
            else:
                raise LevelError(f"{path}: {inst}.{pin}: direction {d} is neither INPUT nor OUTPUT")
    for net in sorted(set(drivers) | set(receivers)):
        ds = drivers.get(net, [])
        if len(ds) != 1:
            findings.append(f"LVL.b {net}: {len(ds)} drivers ({', '.join(e for e, _ in ds) or 'none'})")
            continue
        dname, dlv = ds[0]
        for rname, rlv in receivers.get(net, []):
            if rlv != dlv:
                findings.append(f"LVL.a {net}: {dname} ({dlv}) drives {rname} ({rlv})")
    return findings

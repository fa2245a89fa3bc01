"""Verilog models of the GRIPE cells, written from a Liberty file: ports
from the rule table, the function from Liberty, and a specify path for every
Liberty arc whose delays are the tables' middle grid point."""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from gripe import table
from gripe.views import liberty as lib


class VerilogError(ValueError):
    """A model cannot be written; str() names the file and the cause."""


def expression(function, where):
    """A Liberty function in Verilog's operators."""
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*|[\sA-Za-z0-9_!&|^()']+", function):
        raise VerilogError(f"{where}: cannot write the function {function!r}")
    if "'" in function:
        raise VerilogError(f"{where}: a postfix complement in {function!r} is not written")
    if re.search(r"[A-Za-z0-9_)]\s+[!A-Za-z0-9_(]", function):
        raise VerilogError(f"{where}: an implied AND in {function!r} is not written")
    return function.replace("!", "~")


def module(cell, ports, directions, liberty, source):
    """The text of one cell's model. `ports` are the signal ports in order,
    `directions` maps each to INPUT, OUTPUT or INOUT."""
    cs = liberty.find("cell", cell)
    if not cs:
        raise VerilogError(f"{source}: no cell {cell}")
    pins = {p.args[0]: p for p in cs[0].find("pin")}
    missing = [p for p in ports if p not in pins]
    if missing:
        raise VerilogError(f"{source}: cell {cell} has no pin {', '.join(missing)}")
    arcs = lib.arc_tables(liberty, cell, source)
    for pin, rel in arcs:
        if pin not in ports or rel not in ports:
            raise VerilogError(f"{source}: cell {cell} has an arc from {rel} to {pin}, "
                               "not both among its ports")
    out = [f"// {cell}: written by python3 -m gripe.views.verilog from {source}; do not edit",
           "`timescale 1ns/10fs", "`celldefine", f"module {cell} ({', '.join(ports)});"]
    for d in ("INPUT", "OUTPUT", "INOUT"):
        names = [p for p in ports if directions[p] == d]
        if names:
            out.append(f"  {d.lower()} {', '.join(names)};")
    for p in ports:
        f = pins[p].attrs.get("function")
        if f:
            out.append(f"  assign {p} = {expression(f, f'{source}: {cell}/{p}')};")
    if arcs:
        out += ["", "  // delays: the middle point of the Liberty tables (slew by load)", "  specify"]
        for (pin, rel), t in sorted(arcs.items(), key=lambda kv: (ports.index(kv[0][0]),
                                                                  ports.index(kv[0][1]))):
            w = f"{source}: {cell} {rel} to {pin}"
            rise = lib.middle(*t["cell_rise"], w)[0]
            fall = lib.middle(*t["cell_fall"], w)[0]
            out.append(f"    ({rel} => {pin}) = ({rise:.5f}, {fall:.5f});")
        out.append("  endspecify")
    out += ["endmodule", "`endcelldefine"]
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m gripe.views.verilog",
                                 description="Verilog models of the cells from a Liberty file")
    ap.add_argument("liberty")
    ap.add_argument("--out", default="build/verilog")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    try:
        tbl = table.load()
        liberty = lib.read(a.liberty)
        for cell in a.cells:
            c = tbl.cell(cell)
            rails = set(tbl.template["rails"])
            ports = [p for p in c["ports"] if p not in rails]
            text = module(cell, ports, c["directions"], liberty, a.liberty)
            path = Path(a.out) / f"{cell}.v"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    except (VerilogError, lib.LibertyError, table.TableError, KeyError) as e:
        print(f"verilog: cannot write: {e}", file=sys.stderr)
        return 2
    print(f"verilog: {len(a.cells)} model(s) in {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

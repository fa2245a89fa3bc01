"""python -m gripe build|lef|site-lef ...: the project's command line.

Every command exits 0 on success and non-zero with one line naming the file
and the cause on error (a missing or garbled table, an unknown cell, a
missing kit file, an unreadable GDS).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from gripe import table as table_mod
from gripe.levels import LevelError


def _table(args):
    return table_mod.load(args.table)


def cmd_build(args):
    from gripe.draw import GENERATORS
    t = _table(args)
    for cell in args.cells:
        if cell not in GENERATORS or cell not in t.cells:
            raise table_mod.TableError(f"{args.table}: cells.{cell}: no such cell to draw")
        cv = GENERATORS[cell](t)
        out = Path(args.out) / f"{cell}.gds"
        out.parent.mkdir(parents=True, exist_ok=True)
        cv.write(out)
        print(f"gripe build: {out}")


def lef_args(t, cell):
    """The arguments of views.lef.cell_lef for one cell of the table."""
    tp = t.template
    c = t.cell(cell)
    supplies = {}
    for net, r in tp["rails"].items():
        supplies[net] = "POWER" if r["edge"] == "top" else "GROUND"
    names = ("Metal1", "Metal2", "Metal3", "prBoundary")
    return dict(site=tp["site"]["name"], site_width=tp["site"]["width"], height=tp["height"],
                layers={n: t.layer(n) for n in names},
                pin_layers=["Metal1", "Metal2", "Metal3"],
                label_purpose=t.kit["label_purpose"], supplies=supplies,
                directions=dict(c["directions"]))


def cmd_lef(args):
    from gripe.views.lef import cell_lef
    t = _table(args)
    for cell in args.cells:
        gds = Path(args.gds_dir) / f"{cell}.gds"
        text = cell_lef(str(gds), cell, **lef_args(t, cell))
        out = Path(args.out) / f"{cell}.lef"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(f"gripe lef: {out}")


def cmd_site_lef(args):
    from gripe.views.lef import site_lef
    t = _table(args)
    s = t.template["site"]
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(site_lef(s["name"], s["width"], t.template["height"]))
    print(f"gripe site-lef: {out}")


def cmd_levels(args):
    from gripe.levels import check, parse_verilog
    t = _table(args)
    path = args.verilog or t.block["verilog"]
    findings = check(parse_verilog(path), t, path)
    for f in findings:
        print(f)
    print(f"gripe levels: {path}: {len(findings)} finding(s)")
    return 1 if findings else 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gripe")
    ap.add_argument("--table", default=str(table_mod.DEFAULT_PATH))
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="draw cells into GDS")
    b.add_argument("cells", nargs="+")
    b.add_argument("--out", default="build/gds")
    lf = sub.add_parser("lef", help="LEF of built cells")
    lf.add_argument("cells", nargs="+")
    lf.add_argument("--gds-dir", default="build/gds")
    lf.add_argument("--out", default="build/lef")
    sl = sub.add_parser("site-lef", help="the row site's LEF")
    sl.add_argument("--out", default="build/lef/gripe_site.lef")
    lv = sub.add_parser("levels", help="check the levels of a structural netlist")
    lv.add_argument("verilog", nargs="?")
    args = ap.parse_args(argv)
    try:
        cmds = {"build": cmd_build, "lef": cmd_lef, "site-lef": cmd_site_lef, "levels": cmd_levels}
        return cmds[args.cmd](args) or 0
    except (table_mod.TableError, OSError, ValueError, RuntimeError, LevelError) as e:
        print(f"gripe {args.cmd}: error: {e}", file=sys.stderr)
        return 2

"""Merge the routed block's DEF with the row cells' GDS into one GDS."""
import argparse
import glob
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SHARED = ["npn13G2"]


def kit_paths():
    missing = [name for name in ("PDK_ROOT", "FLOW_HOME") if not os.environ.get(name)]
    if missing:
        sys.exit(f"merge: set {' and '.join(missing)}")
    pdk, flow = os.environ["PDK_ROOT"], os.environ["FLOW_HOME"]
    tech_lef = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    layer_map = os.path.join(flow, "platforms", "ihp-sg13g2", "sg13g2.map")
    for path in (tech_lef, layer_map):
        if not os.path.isfile(path):
            sys.exit(f"merge: missing {path}")
    return tech_lef, layer_map


def _alone(layout, name):
    """The cell NAME and the cells under it in a layout of their own, with
    only the layers that hold shapes there."""
    out = db.Layout()
    out.dbu = layout.dbu
    out.create_cell(name).copy_tree(layout.cell(name))
    for li in list(out.layer_indexes()):
        if all(cell.shapes(li).is_empty() for cell in out.each_cell()):
            out.delete_layer(li)
    return out


def same_cell(first, second, name):
    """True when the cell NAME and its subcells are equal in both layouts,
    by KLayout's LayoutDiff (cells matched by their content)."""
    flags = db.LayoutDiff.Silent | db.LayoutDiff.SmartCellMapping
    return db.LayoutDiff().compare(_alone(first, name), _alone(second, name), flags)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--def", dest="def_file", default="build/block/6_final.def")
    parser.add_argument("--out", default="build/block/6_final.gds")
    parser.add_argument("--top", default="gripe_slice")
    args = parser.parse_args()

    tech_lef, layer_map = kit_paths()
    lefs = [os.path.join(ROOT, "build", "lef", "gripe_site.lef")]
    lefs += sorted(p for p in glob.glob(os.path.join(ROOT, "build", "lef", "gripe_*.lef")) if p not in lefs)
    gds_files = sorted(glob.glob(os.path.join(ROOT, "build", "gds", "gripe_*.gds")))
    def_file = os.path.abspath(args.def_file)

    # Every cell GDS carries a copy of the kit's npn13G2: each later copy must
    # equal the first, and the merge keeps one.
    firsts = {}
    for path in gds_files:
        one = db.Layout()
        one.read(path)
        name = os.path.splitext(os.path.basename(path))[0]
        if not one.has_cell(name):
            sys.exit(f"merge: {path} has no cell {name}")
        for shared in SHARED:
            if not one.has_cell(shared):
                continue
            if shared not in firsts:
                firsts[shared] = (path, one)
            elif not same_cell(firsts[shared][1], one, shared):
                sys.exit(f"merge: {shared} in {path} differs from the one in {firsts[shared][0]}")

    # The DEF: routing, pins and the macros as empty (FOREIGN) cells.
    config = db.LEFDEFReaderConfiguration()
    config.lef_files = [tech_lef] + [os.path.abspath(p) for p in lefs]
    config.map_file = layer_map
    config.read_lef_with_def = False
    config.paths_relative_to_cwd = True
    config.macro_resolution_mode = 2  # never LEF geometry: the GDS brings each macro
    config.create_other_layers = False
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(def_file, options)
    top = layout.cell(args.top)
    if top is None:
        sys.exit(f"merge: {def_file} has no design {args.top}")
    used = {layout.cell(i).name for i in top.called_cells()}

    # The cells' GDS: a macro cell is filled; a shared kit cell already read is kept.
    gds_options = db.LoadLayoutOptions()
    gds_options.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    for path in gds_files:
        name = os.path.splitext(os.path.basename(path))[0]
        if name in used:
            layout.read(path, gds_options)

    for name in sorted(used):
        cell = layout.cell(name)
        if cell.is_ghost_cell() or (cell.is_empty() and cell.child_cells() == 0):
            sys.exit(f"merge: {name} has no layout after the merge")
    for shared in SHARED:
        copies = [c.name for c in layout.each_cell() if c.name == shared or c.name.startswith(shared + "$")]
        if len(copies) > 1:
            sys.exit(f"merge: {shared} is held {len(copies)} times: {copies}")
    for index in [c.cell_index() for c in layout.each_cell()]:
        cell = layout.cell(index)
        if cell is not None and cell.name != args.top and cell.parent_cells() == 0:
            sys.exit(f"merge: stray top cell {cell.name}")

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    layout.write(args.out)
    print(f"merge: wrote {args.out}: {args.top} with {len(used)} cells")


if __name__ == "__main__":
    main()

"""Merge the routed block's DEF with the row cells' GDS into one GDS.

    python3 block/merge.py [--def build/block/6_final.def] [--out build/block/6_final.gds]

The DEF is read with the kit's technology LEF and the GRIPE LEFs; each macro
becomes a cell of its name, which the cell's own GDS then fills, so the
block holds the drawn layout and not the LEF abstract. Every cell GDS carries
a copy of the kit's fixed npn13G2 cell: each later copy is checked to equal the
first, and the merge keeps one.
"""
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


def _content(layout, cell):
    """A cell's content for comparison: per layer (GDS layer/datatype), its
    merged flattened shapes and its texts; and its instances by name and
    transformation."""
    out = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        key = (info.layer, info.datatype)
        region = db.Region(cell.begin_shapes_rec(li)).merged()
        texts = sorted(str(t) for t in db.Texts(cell.begin_shapes_rec(li)).each())
        if not region.is_empty() or texts:
            out[key] = (region, texts)
    insts = sorted((i.cell.name, str(i.cplx_trans)) for i in cell.each_inst())
    return out, insts


def same_cell(first, second, name):
    """True when the cell NAME has the same shapes and texts on every layer,
    flattened, and the same instances, in both layouts. A layer that one
    layout has and the other lacks counts only if it holds shapes."""
    (a, ia), (b, ib) = _content(first, first.cell(name)), _content(second, second.cell(name))
    if ia != ib or set(a) != set(b):
        return False
    return all((a[k][0] ^ b[k][0]).is_empty() and a[k][1] == b[k][1] for k in a)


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

    # Each cell's GDS alone: its top cell, and the shared kit cells to compare.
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

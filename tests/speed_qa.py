"""Speed of the QA decks, a benchmark outside the tests: python3 tests/speed_qa.py [GDS_DIR]

The four rules on gripe_chef_1 (GDS_DIR, default build/gds), then the whole-cell
work on every cell of sg13g2_stdcell: the whole-cell XOR against the
reflection, HBT.a, and the search for resistor bodies and HBTs that MAT.a and
NX.a start from. Prints wall time and the process's peak memory."""
import os
import resource
import sys
import time
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gripe import table as table_mod  # noqa: E402
from gripe.qa import deck, hbt_intact, symmetry  # noqa: E402
from gripe.qa.layout import CellLayout  # noqa: E402

STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
REPEAT = 5


def peak_mb():
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024


def main():
    t = table_mod.load()
    gds_dir = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds"
    chef = gds_dir / "gripe_chef_1.gds"
    if not chef.is_file():
        sys.exit(f"speed_qa: {chef} is missing (make build first)")

    start = time.perf_counter()
    for _ in range(REPEAT):
        runs = deck.run_cell(t, chef, "gripe_chef_1")
    each = (time.perf_counter() - start) / REPEAT
    if deck.exit_code(runs):
        sys.exit("speed_qa: gripe_chef_1 does not pass the decks")
    print(f"gripe_chef_1, four rules: {each:.3f} s a run (mean of {REPEAT}), peak {peak_mb():.0f} MB")

    path = Path(os.environ["PDK_ROOT"]) / STDCELL
    start = time.perf_counter()
    ly = db.Layout()
    ly.read(str(path))
    cells = sorted(c.name for c in ly.each_cell() if c.name.startswith("sg13g2_"))
    asym = 0
    for name in cells:
        cl = CellLayout(t, path, name, layout=ly)
        xor = symmetry.whole_cell(cl)
        asym += any(xor.values())
        rr = hbt_intact.run(cl, {}, t.limits["HBT.a"])
        if rr.status == "error":
            sys.exit(f"speed_qa: HBT.a could not run on {name}: {rr.error}")
        cl.bodies()
        cl.hbts()
    took = time.perf_counter() - start
    print(f"sg13g2_stdcell, {len(cells)} cells, whole-cell mode: {took:.2f} s, peak {peak_mb():.0f} MB; "
          f"{asym} cells not mirror-symmetric on some layer")


if __name__ == "__main__":
    main()

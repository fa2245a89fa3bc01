"""Speed of the QA decks, a benchmark outside the tests: python3 tests/speed_qa.py [GDS_DIR]

Every rule on gripe_chef_1 (GDS_DIR, default build/gds), then every rule in
report mode on every cell of sg13g2_stdcell. Prints wall time and the
process's peak memory."""
import os
import resource
import sys
import time
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gripe import table as table_mod  # noqa: E402
from gripe.qa import deck  # noqa: E402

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
    print(f"gripe_chef_1, {len(deck.RULES)} rules: {each:.3f} s a run (mean of {REPEAT}), "
          f"peak {peak_mb():.0f} MB")

    lib = t.library("sg13g2_stdcell")
    path = Path(os.environ["PDK_ROOT"]) / lib["gds"]
    start = time.perf_counter()
    ly = db.Layout()
    ly.read(str(path))
    cells = deck.library_cells(ly, lib, path)
    asym = 0
    for name in cells:
        runs = deck.run_library_cell(t, lib, path, ly, name, list(deck.RULES))
        if any(rr.status == "error" for rr in runs):
            sys.exit(f"speed_qa: a rule could not run on {name}")
        asym += any(rr.rule == "SYM.a" and rr.status == "fail" for rr in runs)
    took = time.perf_counter() - start
    print(f"sg13g2_stdcell, {len(cells)} cells, every rule in report mode: {took:.2f} s, "
          f"peak {peak_mb():.0f} MB; {asym} cells not mirror-symmetric on some layer")


if __name__ == "__main__":
    main()

"""The command line's errors: one line naming the file and the cause."""
import shutil
import subprocess
import sys
from pathlib import Path

import yaml

from gripe import table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cli"


def gripe(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "gripe", *args], cwd=cwd, capture_output=True,
                          text=True)


def one_line_error(p):
    assert p.returncode == 2, p.stdout + p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "Traceback" not in p.stderr, p.stderr
    return lines[0]


def test_broken_schematic(project_copy):
    """The CHEF's generator reads its schematic: a garbled one is an error
    that names the schematic."""
    tmp_path = project_copy
    shutil.copy(CASES / "gripe_chef_1.spice", tmp_path / "cells" / "gripe_chef_1.spice")
    line = one_line_error(gripe("build", "gripe_chef_1", "--out", str(tmp_path / "gds"), cwd=tmp_path))
    assert "gripe_chef_1.spice: line " in line, line
    assert not (tmp_path / "gds" / "gripe_chef_1.gds").exists()


def test_route_that_fails(tmp_path):
    """With the first signal track moved up under the VB rail, the CHEF's nets
    find no free track."""
    d = yaml.safe_load(table.DEFAULT_PATH.read_text())
    d["template"]["signal_tracks"]["first"] = 8000
    t = tmp_path / "t.yaml"
    t.write_text(yaml.safe_dump(d))
    line = one_line_error(gripe("--table", str(t), "build", "gripe_chef_1", "--out", str(tmp_path)))
    assert line.startswith(f"gripe build: error: {t}: cells.gripe_chef_1: cannot route: "), line
    assert "no free track" in line, line


def test_unknown_cell():
    line = one_line_error(gripe("build", "gripe_nocell_1", "--out", "/nonexistent"))
    assert "cells.gripe_nocell_1: no such cell to draw" in line

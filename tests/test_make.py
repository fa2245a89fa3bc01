"""The main command: bare `make` ends in the whole sign-off, and a cell's GDS
is redrawn when its schematic changes."""
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def environment(**drop):
    """The environment without what an enclosing make passes down (`make test`)."""
    return {k: v for k, v in os.environ.items()
            if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", *drop)}


def make(*args, cwd=ROOT):
    return subprocess.run(["make", "-n", *args], cwd=cwd, env=environment(), capture_output=True,
                          text=True)


def test_bare_make_runs_the_sign_off():
    """The sign-off runs last of the build, and the figure table is written
    from it."""
    p = make()
    assert p.returncode == 0, p.stderr
    lines = [l for l in p.stdout.splitlines() if l.strip()]
    assert lines[-2:] == ["signoff run signoff/gripe.toml", "python3 -m gripe report"], lines[-3:]


def test_a_cell_is_redrawn_when_its_schematic_changes(project_copy):
    tmp_path = project_copy
    gds = tmp_path / "build" / "gds" / "gripe_chef_1.gds"
    gds.parent.mkdir(parents=True)
    gds.write_text("")
    later = max(p.stat().st_mtime for p in tmp_path.rglob("*") if p.is_file()) + 10
    os.utime(gds, (later, later))
    target = "build/gds/gripe_chef_1.gds"
    assert "gripe build" not in make(target, cwd=tmp_path).stdout
    assert "-m gripe build gripe_chef_1" in make("-W", "cells/gripe_chef_1.spice", target, cwd=tmp_path).stdout
    assert "gripe build" not in make("-W", "cells/gripe_bias_1.spice", target, cwd=tmp_path).stdout


def test_a_missing_kit_folder_is_one_line():
    p = subprocess.run(["make", "build"], cwd=ROOT, env=environment(PDK_ROOT=True), capture_output=True,
                       text=True)
    assert p.returncode != 0
    assert p.stdout.strip() == "make: PDK_ROOT is not set (the folder that holds ihp-sg13g2)"

"""python -m gripe report on a small specification, run and Liberty of its own."""
import csv
import json
import re
import shutil
from pathlib import Path

import pytest

from gripe import cli, report

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "report"
KIT = {corner: CASE / "kit" / name for corner, name in report.KIT_FILES.items()}


def figures(root=CASE, kit=KIT):
    return report.collect(root, root / "run", kit, ("sg13g2_buf_1",))


def row(f, name):
    return next(r for s in f.sections for r in s.rows if r.row["name"] == name)


def section(f, name):
    return next(s for s in f.sections if s.name == name)


def case_copy(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def write_values(root, lines):
    """values.csv from (row, where, value, unit) and report.json's spec figures to match."""
    with open(root / "run" / "spec" / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows([*line, "layout"] for line in lines)
    spec = {r["name"]: r for r in report.read_spec(root)["spec"]}
    data = json.loads((root / "run" / "report.json").read_text())
    data["figures"] = {k: v for k, v in data["figures"].items() if not k.startswith("spec.")}
    for name in dict.fromkeys(line[0] for line in lines):
        numbers = [float(line[2]) for line in lines if line[0] == name]
        data["figures"][f"spec.{name}"] = min(numbers, key=lambda v: report.margin(spec[name], v))
    (root / "run" / "report.json").write_text(json.dumps(data))


def case_lines():
    with open(CASE / "run" / "spec" / "values.csv") as stream:
        return [line[:4] for line in list(csv.reader(stream))[1:]]


def run_cli(monkeypatch, root, *args):
    monkeypatch.chdir(root)
    monkeypatch.setattr(report, "KIT_CELLS", ("sg13g2_buf_1",))
    return cli.main(["report", "--kit-lib-dir", str(root / "kit"), *args])


def one_line_error(capsys):
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1, err
    return err[0]


# SPECIFICATION ROWS

def test_min_and_max_rows():
    f = figures()
    bw = row(f, "efbuf_bw")
    assert (bw.worst["tt"].number, bw.worst["ss"].number) == (104.5, 81.25)
    assert bw.margin == pytest.approx(1.25) and bw.status == "met"
    vce = row(f, "efbuf_vce_max")
    assert (vce.worst["tt"].number, vce.worst["ss"].number) == (1.3125, 1.25)
    assert vce.margin == pytest.approx(0.0875) and vce.status == "met"
    text = report.markdown(f)
    assert ("| efbuf_bw | -3 dB bandwidth | 104.5 GHz | 81.25 GHz | at least 80 GHz | 1.25 GHz "
            "| met |") in text
    assert ("| efbuf_vce_max | efbuf_vce_max | 1.3125 V | 1.25 V | at most 1.4 V | 0.0875 V "
            "| met |") in text


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_two_values_at_a_corner(tmp_path, reverse):
    """Each corner of these rows has two values, the worst first at one corner
    and second at the other; the file is also read in the opposite order."""
    root = case_copy(tmp_path)
    write_values(root, case_lines()[::-1] if reverse else case_lines())
    f = figures(root)
    gain = row(f, "efbuf_gain")
    assert (gain.worst["tt"].number, gain.worst["ss"].number) == (-0.75, -1.125)
    assert gain.margin == pytest.approx(0.375)
    tail = row(f, "bias_tail_error")
    assert (tail.worst["tt"].number, tail.worst["ss"].number) == (-3.625, 4.625)
    assert tail.margin == pytest.approx(0.375) and tail.status == "met"
    high = row(f, "efbuf_vce_max_high_supply")
    assert (high.worst["tt"].number, high.worst["ss"].number) == (1.45, 1.5625)
    assert high.margin == pytest.approx(-0.0625) and high.status == "missed"
    assert ("| 1.45 V (tt vdd=3.465) | 1.5625 V (ss vdd=3.465) | at most 1.5 V | -0.0625 V "
            "| missed |") in report.markdown(f)


@pytest.mark.parametrize("value, status", [(1.4, "met"), (1.4001, "missed")])
def test_max_row_at_and_just_past_its_limit(tmp_path, value, status):
    root = case_copy(tmp_path)
    lines = [line for line in case_lines() if line[0] != "efbuf_vce_max"]
    write_values(root, lines + [["efbuf_vce_max", "tt", str(value), "V"],
                                ["efbuf_vce_max", "ss", "1.25", "V"]])
    vce = row(figures(root), "efbuf_vce_max")
    assert vce.status == status
    assert vce.margin == pytest.approx(1.4 - value, abs=1e-12)


@pytest.mark.parametrize("value, status", [(80, "met"), (79.999, "missed")])
def test_min_row_at_and_just_past_its_limit(tmp_path, value, status):
    root = case_copy(tmp_path)
    lines = [line for line in case_lines() if line[0] != "efbuf_bw"]
    write_values(root, lines + [["efbuf_bw", "tt", "104.5", "GHz"],
                                ["efbuf_bw", "ss", str(value), "GHz"]])
    assert row(figures(root), "efbuf_bw").status == status


def test_stretch_row_missed():
    f = figures()
    goal = row(f, "chef_gbw_goal")
    assert goal.status == "missed (stretch)" and goal.margin == pytest.approx(-245.5)
    assert ("chef_gbw_goal (gripe_chef_1): missed (stretch), 254.5 GHz at ss against at least "
            "500 GHz (margin -245.5 GHz)") in f.misses


def test_row_not_measured():
    f = figures()
    toggle = row(f, "dlatch_toggle")
    assert toggle.status == "not measured" and toggle.worst == {} and toggle.margin is None
    assert ("dlatch_toggle (gripe_dlatch_1): not measured, there is no [[bench]] named "
            "dlatch_toggle yet") in f.misses
    assert row(f, "dlatch_qcrit").status == "not measured (stretch)"
    assert ("| dlatch_toggle | dlatch_toggle | not measured | not measured | at least 60 GHz |  "
            "| not measured |") in report.markdown(f)


def test_row_missing_at_one_corner(tmp_path):
    root = case_copy(tmp_path)
    write_values(root, [line for line in case_lines() if line[:2] != ["efbuf_bw", "ss"]])
    bw = row(figures(root), "efbuf_bw")
    assert bw.status == "not measured" and bw.reason == "no value at ss"


def test_rows_go_to_their_cells():
    f = figures()
    assert [s.name for s in f.sections] == ["gripe_bias_1", "gripe_efbuf_1", "gripe_chef_1",
                                           "gripe_dlatch_1", report.SLICE]
    assert [r.row["name"] for r in section(f, report.SLICE).rows] == ["slice_vce_min"]
    assert [r.row["name"] for r in section(f, "gripe_bias_1").rows] == ["bias_tail_error"]


# LIBERTY

def test_middle_point_of_our_tables():
    """The tables' entries all differ: the first point is 10 ps, the last 18 ps."""
    arcs = section(figures(), "gripe_efbuf_1").arcs
    tt, ss = arcs["tt"][0], arcs["ss"][0]
    assert tt.name == "A to Y"
    assert (tt.slew_ps, tt.load_ff) == (pytest.approx(15), pytest.approx(8))
    assert (tt.rise_ps, tt.fall_ps) == (pytest.approx(14.0), pytest.approx(14.4))
    assert (ss.rise_ps, ss.fall_ps) == (pytest.approx(24.0), pytest.approx(24.4))
    assert "| A to Y | tt | 15 | 8 | 14.00 | 14.40 |" in report.markdown(figures())


def test_cell_with_no_liberty_entry():
    f = figures()
    assert section(f, "gripe_dlatch_1").arcs == {"tt": None, "ss": None}
    assert "gripe_dlatch_1: no Liberty entry at tt or ss" in f.misses
    assert section(f, "gripe_bias_1").arcs == {"tt": [], "ss": []}
    assert not any(m.startswith("gripe_bias_1") for m in f.misses)


def test_kit_units():
    """Worked out: 1234.5 pW is 0.0012345 uW, and (0.0031 + 0.0052) V2 pF is 8.3 fJ;
    in the slow file 2.5 nW is 0.0025 uW and (4.0 + 6.5) V2 fF is 10.5 fJ."""
    tt, ss = figures().kit
    assert (tt.corner, tt.arc, ss.corner) == ("tt", "A to X", "ss")
    assert tt.leakage_uw == pytest.approx(0.0012345, rel=1e-9)
    assert tt.energy_fj == pytest.approx(8.3, rel=1e-9)
    assert (tt.slew_ps, tt.load_ff) == (pytest.approx(18.6), pytest.approx(1.0))
    assert (tt.rise_ps, tt.fall_ps) == (pytest.approx(49.7), pytest.approx(52.7))
    assert ss.leakage_uw == pytest.approx(0.0025, rel=1e-9)
    assert ss.energy_fj == pytest.approx(10.5, rel=1e-9)
    assert (ss.slew_ps, ss.load_ff) == (pytest.approx(18.6), pytest.approx(1.0))
    assert (ss.rise_ps, ss.fall_ps) == (pytest.approx(74.5), pytest.approx(78.25))


def test_kit_energy_goes_with_the_square_of_the_voltage_unit(tmp_path):
    text = KIT["tt"].read_text().replace('voltage_unit : "1V"', 'voltage_unit : "1mV"')
    (tmp_path / "typ.lib").write_text(text)
    tt = figures(kit={"tt": tmp_path / "typ.lib"}).kit[0]
    assert tt.energy_fj == pytest.approx(8.3e-6, rel=1e-9)


def test_kit_library_with_no_leakage_unit(tmp_path):
    text = KIT["tt"].read_text().replace('leakage_power_unit : "1pW";', "")
    (tmp_path / "typ.lib").write_text(text)
    with pytest.raises(report.ReportError, match="typ.lib: no leakage_power_unit"):
        figures(kit={"tt": tmp_path / "typ.lib"})


# COMMAND

def test_command_writes_the_table(monkeypatch, tmp_path, capsys):
    out = tmp_path / "figures.md"
    assert run_cli(monkeypatch, CASE, "--run", "run", "--out", str(out)) == 0
    text = out.read_text()
    assert re.search(r"read at (commit [0-9a-f]{4,}( plus uncommitted changes)?|no git commit "
                     r"\([^)]*\)) from the sign-off run gripe of \d{4}-\d\d-\d\d \d\d:\d\d UTC "
                     r"\(signoff 1\.6c\), whose verdict is OPEN\.", text), text.splitlines()[2]
    assert "\n## Routed slice chain\n" in text and "\n## Kit cells for comparison\n" in text


def test_command_prints_the_misses(monkeypatch, tmp_path, capsys):
    out = tmp_path / "figures.md"
    assert run_cli(monkeypatch, CASE, "--run", "run", "--out", str(out), "--misses") == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"- {m}" for m in figures().misses] and len(printed) == 5
    assert not out.exists()


def test_unknown_prefix_fails(monkeypatch, tmp_path, capsys):
    root = case_copy(tmp_path)
    with open(root / "signoff" / "gripe.toml", "a") as stream:
        stream.write('\n[[spec]]\nname = "mux_gain"\nfigure = "mux_ac.gain_db"\nmin = 1\n'
                     'unit = "dB"\n')
    assert run_cli(monkeypatch, root, "--run", "run", "--out", str(tmp_path / "f.md")) == 2
    line = one_line_error(capsys)
    assert "signoff/gripe.toml: spec row mux_gain: the prefix mux_ belongs to no cell" in line
    assert not (tmp_path / "f.md").exists()


def test_missing_report_json_fails(monkeypatch, tmp_path, capsys):
    root = case_copy(tmp_path)
    (root / "run" / "report.json").unlink()
    assert run_cli(monkeypatch, root, "--run", "run", "--misses") == 2
    assert "run/report.json: cannot read" in one_line_error(capsys)
    assert capsys.readouterr().out == ""


def test_garbled_report_json_fails(monkeypatch, tmp_path, capsys):
    root = case_copy(tmp_path)
    path = root / "run" / "report.json"
    path.write_text(path.read_text()[:200])
    assert run_cli(monkeypatch, root, "--run", "run", "--misses") == 2
    assert "run/report.json: not JSON" in one_line_error(capsys)


@pytest.mark.parametrize("line, says", [
    ("efbuf_bw,ss,8l.25,GHz,layout", "values.csv: line 17: '8l.25' is not a number"),
    ("efbuf_bw,ss,81.25,GHz", "values.csv: line 17: 4 fields, not 5"),
    ("efbuf_bw,ff,81.25,GHz,layout", "values.csv: line 17: 'ff' is at no corner"),
    ("efbuf_bw,ss,81.25,MHz,layout", "values.csv: line 17: efbuf_bw is in 'MHz'"),
])
def test_garbled_values_fail(monkeypatch, tmp_path, capsys, line, says):
    root = case_copy(tmp_path)
    path = root / "run" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    assert lines[16] == "efbuf_bw,ss,81.25,GHz,layout"
    lines[16] = line
    path.write_text("\n".join(lines) + "\n")
    assert run_cli(monkeypatch, root, "--run", "run", "--misses") == 2
    assert says in one_line_error(capsys)


def test_report_json_from_another_run_fails(monkeypatch, tmp_path, capsys):
    root = case_copy(tmp_path)
    path = root / "run" / "report.json"
    path.write_text(path.read_text().replace('"spec.efbuf_bw": 81.25', '"spec.efbuf_bw": 82.5'))
    assert run_cli(monkeypatch, root, "--run", "run", "--misses") == 2
    assert "report.json: spec.efbuf_bw is 82.5, but the worst of" in one_line_error(capsys)


@pytest.mark.parametrize("missing, says", [("lib/gripe_ss.lib", "lib/gripe_ss.lib: there is no"),
                                           ("kit/sg13g2_stdcell_slow_1p08V_125C.lib",
                                            "sg13g2_stdcell_slow_1p08V_125C.lib: there is no")])
def test_missing_liberty_fails(monkeypatch, tmp_path, capsys, missing, says):
    root = case_copy(tmp_path)
    (root / missing).unlink()
    assert run_cli(monkeypatch, root, "--run", "run", "--misses") == 2
    assert says in one_line_error(capsys)


def test_garbled_liberty_fails(monkeypatch, tmp_path, capsys):
    root = case_copy(tmp_path)
    path = root / "lib" / "gripe_tt.lib"
    text = path.read_text().replace('"0.01300, 0.01400, 0.01500"', '"0.01300, 0.0x4, 0.01500"')
    path.write_text(text)
    assert run_cli(monkeypatch, root, "--run", "run", "--misses") == 2
    assert "lib/gripe_tt.lib: line " in one_line_error(capsys)

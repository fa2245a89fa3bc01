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


def add_spec_item(root, item):
    """Put a spec item of report.json in place of the one of that name."""
    path = root / "run" / "report.json"
    data = json.loads(path.read_text())
    items = data["checks"]["spec"]["items"]
    items[:] = [i for i in items if i["name"] != item["name"]] + [item]
    path.write_text(json.dumps(data))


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


def bilinear(x, y, x0, x1, y0, y1, v00, v01, v10, v11):
    """The closed form through four corners: v01 is at (x0, y1), v10 at (x1, y0)."""
    t, u = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return v00 * (1 - t) * (1 - u) + v01 * (1 - t) * u + v10 * t * (1 - u) + v11 * t * u


def kit_energy_fj(corner):
    """rise_power plus fall_power of the kit-like buffer at 20 ps and 10 fF, from
    the four entries of each table: pJ in the typical file, fJ in the slow one."""
    if corner == "tt":
        at = (0.020, 0.010, 0.0186, 0.5, 0.001, 0.1)
        return 1e3 * (bilinear(*at, 0.0031, 0.0091, 0.0042, 0.0113) +
                      bilinear(*at, 0.0052, 0.0097, 0.0063, 0.0124))
    at = (20, 10, 18.6, 500, 1, 100)
    return bilinear(*at, 4.0, 9.5, 4.4, 11.7) + bilinear(*at, 6.5, 9.9, 6.7, 12.8)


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
    order = "1.5625, 1.25" if reverse else "1.25, 1.5625"
    assert ("efbuf_vce_max_high_supply (gripe_efbuf_1): missed, 1.5625 V at ss vdd=3.465 "
            "against at most 1.5 V (margin -0.0625 V; the worst of 2 values there, in the "
            f"bench's order {order})") in f.misses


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


@pytest.mark.parametrize("values", [("45.5", "19.25"), ("19.25", "45.5")])
def test_a_missed_row_names_every_value_at_its_worst_corner(tmp_path, values):
    """A bench that prints a row's figure once for each use (efbuf_ac: the buffer into
    a CHEF input, then into the latches' clock pairs) has its miss line give them all,
    in the order printed, whichever is worse; a corner of one value names none."""
    root = case_copy(tmp_path)
    lines = [line for line in case_lines() if line[0] != "efbuf_bw"]
    write_values(root, lines + [["efbuf_bw", "tt", "63", "GHz"],
                                *[["efbuf_bw", "ss", v, "GHz"] for v in values]])
    add_spec_item(root, {"name": "efbuf_bw", "status": "fail", "text": "19.25 GHz (at least 80)",
                         "pending": "the buffer's two uses are under 80 GHz in this case"})
    f = figures(root)
    assert row(f, "efbuf_bw").worst["ss"].number == 19.25
    assert ("efbuf_bw (gripe_efbuf_1): missed, 19.25 GHz at ss against at least 80 GHz "
            f"(margin -60.75 GHz; the worst of 2 values there, in the bench's order "
            f"{values[0]}, {values[1]}); open in signoff/pending: the buffer's two uses are "
            "under 80 GHz in this case") in f.misses
    assert ("chef_gbw_goal (gripe_chef_1): missed (stretch), 254.5 GHz at ss against at least "
            "500 GHz (margin -245.5 GHz)") in f.misses


def test_a_missed_row_not_pending_has_no_reason(tmp_path):
    """efbuf_vce_max is missed just past its limit and sign-off gave its item no open
    reason, so its line ends at the margin."""
    root = case_copy(tmp_path)
    lines = [line for line in case_lines() if line[0] != "efbuf_vce_max"]
    write_values(root, lines + [["efbuf_vce_max", "tt", "1.4001", "V"],
                                ["efbuf_vce_max", "ss", "1.25", "V"]])
    line = next(m for m in figures(root).misses if m.startswith("efbuf_vce_max "))
    assert line.endswith("against at most 1.4 V (margin -0.0001 V)"), line


@pytest.mark.parametrize("pending", [None, 3, " "])
def test_a_garbled_pending_reason_fails(tmp_path, pending):
    root = case_copy(tmp_path)
    add_spec_item(root, {"name": "div2_fmax", "status": "fail", "text": "no bench",
                         "pending": pending})
    with pytest.raises(report.ReportError, match=r"spec item div2_fmax: pending is not a reason"):
        figures(root)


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
                                           "gripe_dlatch_1", "gripe_div2_1", report.SLICE]
    assert [r.row["name"] for r in section(f, report.SLICE).rows] == ["slice_vce_min"]
    assert [r.row["name"] for r in section(f, "gripe_bias_1").rows] == ["bias_tail_error"]
    assert [r.row["name"] for r in section(f, "gripe_div2_1").rows] == ["div2_fmax"]


def test_cell_not_built_yet():
    f = figures()
    div2 = section(f, "gripe_div2_1")
    assert div2.area is None and div2.arcs == {"tt": None, "ss": None}
    assert div2.power == {"tt": None, "ss": None}
    assert row(f, "div2_fmax").status == "not measured"
    assert ("div2_fmax (gripe_div2_1): not measured, there is no [[bench]] named div2_toggle "
            "yet") in f.misses
    assert "gripe_div2_1: no Liberty entry at tt or ss" in f.misses
    text = report.markdown(f)
    assert ("## gripe_div2_1\n\nNothing of this cell is in the run yet: report.json has no area "
            "for it, our Liberty has no entry for it and none of its rows has a value.\n") in text
    assert ("| div2_fmax | highest input clock at which the output divides | not measured "
            "| not measured | at least 70 GHz |  | not measured |") in text
    assert ("- gripe_div2_1 is paired with sg13g2_dfrbp_1, but our Liberty has no entry for it "
            "yet, so there is no standing power to compare.") in text


# LIBERTY

def test_our_delay_at_the_common_point():
    """20 ps lies between the 15 and 40 ps entries and 10 fF between 8 and 20 fF.
    The tt rise table bends at its (40 ps, 20 fF) entry, 21 ps, so a lookup in
    another pair of entries gives another value. Fall is 0.4 ps above rise
    elsewhere, and the first entry is 10 ps."""
    f = figures()
    tt, ss = section(f, "gripe_efbuf_1").arcs["tt"][0], section(f, "gripe_efbuf_1").arcs["ss"][0]
    assert tt.name == "A to Y"
    at = (20, 10, 15, 40, 8, 20)
    assert tt.rise_ps == pytest.approx(bilinear(*at, 14.0, 15.0, 17.0, 21.0), rel=1e-6)
    assert tt.fall_ps == pytest.approx(bilinear(*at, 14.4, 15.4, 17.4, 18.4), rel=1e-6)
    assert ss.rise_ps == pytest.approx(bilinear(*at, 24.0, 25.0, 27.0, 28.0), rel=1e-6)
    assert ss.fall_ps == pytest.approx(bilinear(*at, 24.4, 25.4, 27.4, 28.4), rel=1e-6)
    text = report.markdown(f)
    assert "| Arc | Corner | Rise at 20 ps, 10 fF (ps) | Fall at 20 ps, 10 fF (ps) |" in text
    assert "| A to Y | tt | 14.87 | 15.17 |" in text


def test_our_standing_power():
    f = figures()
    assert section(f, "gripe_efbuf_1").power == {"tt": pytest.approx(6.6, rel=1e-9),
                                                 "ss": pytest.approx(6.24, rel=1e-9)}
    assert section(f, "gripe_bias_1").power == {"tt": pytest.approx(3.0), "ss": pytest.approx(3.0)}
    assert "Standing power 6.6 mW at tt and 6.24 mW at ss (cell_leakage_power" in \
        report.markdown(f)


def test_cell_with_no_liberty_entry():
    f = figures()
    assert section(f, "gripe_dlatch_1").arcs == {"tt": None, "ss": None}
    assert "gripe_dlatch_1: no Liberty entry at tt or ss" in f.misses
    assert section(f, "gripe_bias_1").arcs == {"tt": [], "ss": []}
    assert not any(m.startswith("gripe_bias_1") for m in f.misses)
    text = report.markdown(f)
    assert ("- gripe_dlatch_1 is paired with sg13g2_dlhq_1, but our Liberty has no entry for it "
            "yet") in text
    assert ("- gripe_bias_1 draws 3 mW at tt and 3 mW at ss but has no logic function, so no "
            "kit cell is paired with it.") in text


def test_kit_delay_and_energy_at_the_common_point():
    """The typical file is in ns, pF and pW, the slow one in ps, fF and nW:
    1234.5 pW is 0.0012345 uW and 2.5 nW is 0.0025 uW."""
    tt, ss = figures().kit
    assert (tt.corner, tt.arc, ss.corner) == ("tt", "A to X", "ss")
    at = (0.020, 0.010, 0.0186, 0.5, 0.001, 0.1)
    assert tt.rise_ps == pytest.approx(1e3 * bilinear(*at, 0.0497, 0.31, 0.083, 0.35), rel=1e-6)
    assert tt.fall_ps == pytest.approx(1e3 * bilinear(*at, 0.0527, 0.29, 0.085, 0.33), rel=1e-6)
    at = (20, 10, 18.6, 500, 1, 100)
    assert ss.rise_ps == pytest.approx(bilinear(*at, 74.5, 310, 112, 352), rel=1e-6)
    assert ss.fall_ps == pytest.approx(bilinear(*at, 78.25, 290, 115, 333), rel=1e-6)
    assert tt.leakage_uw == pytest.approx(0.0012345, rel=1e-9)
    assert ss.leakage_uw == pytest.approx(0.0025, rel=1e-9)
    assert tt.energy_fj == pytest.approx(kit_energy_fj("tt"), rel=1e-6)
    assert ss.energy_fj == pytest.approx(kit_energy_fj("ss"), rel=1e-6)


def test_kit_power_and_break_even_rate():
    """At 1 GHz the buffer draws its energy of one cycle times 1e9 plus its leakage.
    gripe_efbuf_1's 6.6 mW at tt, less that leakage, over the same energy is the
    rate at which the two draw alike."""
    f = figures()
    tt, ss = f.kit
    assert tt.power_mw == pytest.approx((kit_energy_fj("tt") * 1e-15 * 1e9 + 1234.5e-12) / 1e-3,
                                        rel=1e-6)
    rates = {(b.cell, b.corner): b.rate_hz for b in f.break_even}
    assert set(rates) == {("gripe_efbuf_1", "tt"), ("gripe_efbuf_1", "ss"),
                          ("gripe_chef_1", "tt"), ("gripe_chef_1", "ss")}
    efbuf_tt = (6.6e-3 - 1234.5e-12) / (kit_energy_fj("tt") * 1e-15)
    efbuf_ss = (6.24e-3 - 2.5e-9) / (kit_energy_fj("ss") * 1e-15)
    assert rates["gripe_efbuf_1", "tt"] == pytest.approx(efbuf_tt, rel=1e-6)
    assert rates["gripe_efbuf_1", "ss"] == pytest.approx(efbuf_ss, rel=1e-6)
    text = report.markdown(f)
    assert (f"- gripe_efbuf_1 draws 6.6 mW at tt and 6.24 mW at ss. sg13g2_buf_1 would draw as "
            f"much at {efbuf_tt / 1e9:.4g} GHz at tt and {efbuf_ss / 1e9:.4g} GHz at ss.") in text
    assert f"| 0.001235 | {kit_energy_fj('tt'):.4g} | {tt.power_mw:.4g} |" in text


def test_kit_leakage_alone_matches_ours(tmp_path):
    text = KIT["tt"].read_text().replace("cell_leakage_power : 1234.5;",
                                         "cell_leakage_power : 7e9;")
    (tmp_path / "typ.lib").write_text(text)
    f = figures(kit={"tt": tmp_path / "typ.lib"})
    assert {b.rate_hz for b in f.break_even} == {0.0}
    assert "sg13g2_buf_1 would draw as much at rest (its leakage alone) at tt." in \
        report.markdown(f)


def test_kit_energy_goes_with_the_square_of_the_voltage_unit(tmp_path):
    text = KIT["tt"].read_text().replace('voltage_unit : "1V"', 'voltage_unit : "1mV"')
    (tmp_path / "typ.lib").write_text(text)
    tt = figures(kit={"tt": tmp_path / "typ.lib"}).kit[0]
    assert tt.energy_fj == pytest.approx(kit_energy_fj("tt") * 1e-6, rel=1e-6)


def test_kit_scalar_and_one_dimensional_tables(tmp_path):
    """rise_power as a scalar and fall_power indexed by input slew alone. At 20 ps
    the latter is 1.4/481.4 of the way from 0.0050 to 0.0090 pJ."""
    text = KIT["tt"].read_text()
    text = text.replace("  cell (sg13g2_buf_1) {", "  power_lut_template (POWER_2x1) {\n"
                        "    variable_1 : input_transition_time;\n"
                        '    index_1 ("0.0186, 0.5");\n  }\n  cell (sg13g2_buf_1) {')
    text = text.replace('rise_power (POWER_2x2) {\n          values ("0.0031, 0.0091", '
                        '"0.0042, 0.0113");',
                        'rise_power (scalar) {\n          values ("0.0040");')
    text = text.replace('fall_power (POWER_2x2) {\n          values ("0.0052, 0.0097", '
                        '"0.0063, 0.0124");',
                        'fall_power (POWER_2x1) {\n          values ("0.0050, 0.0090");')
    assert "(scalar)" in text and "fall_power (POWER_2x1)" in text
    (tmp_path / "typ.lib").write_text(text)
    tt = figures(kit={"tt": tmp_path / "typ.lib"}).kit[0]
    slope = (0.020 - 0.0186) / (0.5 - 0.0186)
    assert tt.energy_fj == pytest.approx(1e3 * (0.0040 + 0.0050 + slope * 0.0040), rel=1e-6)


def test_kit_library_with_no_leakage_unit(tmp_path):
    text = KIT["tt"].read_text().replace('leakage_power_unit : "1pW";', "")
    (tmp_path / "typ.lib").write_text(text)
    with pytest.raises(report.ReportError, match="typ.lib: no leakage_power_unit"):
        figures(kit={"tt": tmp_path / "typ.lib"})


def test_slew_thresholds_are_stated(tmp_path):
    assert ("Our Liberty and the kit's both measure slews from 20 to 80 % of the swing." in
            figures().kit_note)
    text = KIT["tt"].read_text()
    text = text.replace("slew_lower_threshold_pct_fall : 20", "slew_lower_threshold_pct_fall : 10")
    text = text.replace("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 90")
    (tmp_path / "typ.lib").write_text(text)
    note = figures(kit={"tt": tmp_path / "typ.lib"}).kit_note
    assert ("Note that the slew thresholds differ, so an input slew of the same number is a "
            "different edge in the two tables: lib/gripe_tt.lib gives 20 to 80 % and "
            "kit_like_typ 20 to 80 % rising and 10 to 90 % falling.") in note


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
    assert printed == [f"- {m}" for m in figures().misses] and len(printed) == 7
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


@pytest.mark.parametrize("path, old, new, says", [
    ("lib/gripe_tt.lib", 'index_1 ("0.00500, 0.01500, 0.04000")',
     'index_1 ("0.02500, 0.03000, 0.04000")',
     "lib/gripe_tt.lib: line 89: cell gripe_efbuf_1 A to Y cell_rise: the common point "
     "(20 ps, 10 fF) is outside its slew index, 25 to 40 ps"),
    ("kit/sg13g2_stdcell_slow_1p08V_125C.lib", 'input_transition_time;\n'
     '    variable_2 : total_output_net_capacitance;\n    index_1 ("18.6, 500");\n'
     '    index_2 ("1, 100");',
     'input_transition_time;\n    variable_2 : total_output_net_capacitance;\n'
     '    index_1 ("18.6, 500");\n    index_2 ("12, 100");',
     "sg13g2_stdcell_slow_1p08V_125C.lib: line 65: cell sg13g2_buf_1 pin X internal_power "
     "from A rise_power: the common point (20 ps, 10 fF) is outside its load index, 12 to "
     "100 fF"),
])
def test_common_point_outside_a_table_fails(monkeypatch, tmp_path, capsys, path, old, new, says):
    root = case_copy(tmp_path)
    text = (root / path).read_text()
    assert text.count(old) == 1
    (root / path).write_text(text.replace(old, new))
    assert run_cli(monkeypatch, root, "--run", "run", "--misses") == 2
    assert says in one_line_error(capsys)


def test_table_of_other_indexes_fails(monkeypatch, tmp_path, capsys):
    root = case_copy(tmp_path)
    path = root / "kit" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    path.write_text(path.read_text().replace("variable_1 : input_transition_time",
                                             "variable_1 : constrained_pin_transition"))
    assert run_cli(monkeypatch, root, "--run", "run", "--misses") == 2
    assert ("internal_power from A rise_power: it is indexed by constrained_pin_transition, not "
            "by input slew and load") in one_line_error(capsys)


@pytest.mark.parametrize("path, old, new, says", [
    ("lib/gripe_tt.lib", "cell_leakage_power : 6600.000;", "cell_leakage_power : 66OO.000;",
     "lib/gripe_tt.lib: line 60: cell gripe_efbuf_1: cell_leakage_power '66OO.000' is not "
     "a power"),
    ("lib/gripe_tt.lib", "cell_leakage_power : 6600.000;", "cell_leakage_power : -6600;",
     "cell gripe_efbuf_1: cell_leakage_power '-6600' is not a power"),
    ("lib/gripe_tt.lib", "    cell_leakage_power : 6600.000;\n", "",
     "lib/gripe_tt.lib: cell gripe_efbuf_1: no cell_leakage_power"),
    ("kit/sg13g2_stdcell_typ_1p20V_25C.lib", "cell_leakage_power : 1234.5;",
     "cell_leakage_power : 12x4.5;", "cell sg13g2_buf_1: cell_leakage_power '12x4.5' is not "
     "a power"),
])
def test_garbled_leakage_fails(monkeypatch, tmp_path, capsys, path, old, new, says):
    root = case_copy(tmp_path)
    text = (root / path).read_text()
    (root / path).write_text(text.replace(old, new, 1))
    assert run_cli(monkeypatch, root, "--run", "run", "--misses") == 2
    assert says in one_line_error(capsys)

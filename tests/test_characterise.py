import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gripe import table
from gripe.spice import characterise as ch
from gripe.spice.characterise import CharError, Edge, Levels
from gripe.views import liberty as lib

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
T = table.load()
BUFFER = "gripe_efbuf_1"


# CROSSING

def test_crossing_rising():
    assert ch.crossing([0, 1, 2, 3], [0, 0, 1, 1], 0.25) == pytest.approx(1.25)


def test_crossing_falling():
    assert ch.crossing([0, 1, 2, 3], [1, 1, 0, 0], 0.25) == pytest.approx(1.75)


def test_crossing_on_a_sample():
    assert ch.crossing([0, 1, 2], [0, 0.5, 1], 0.5) == 1
    assert ch.crossing([0, 1, 2], [1, 0.5, 0], 0.5) == 1


def test_crossing_none():
    assert ch.crossing([0, 1, 2], [0, 0.4, 0.3], 0.5) is None
    assert ch.crossing([0, 1, 2], [0.5, 0.5, 0.5], 0.5) is None


@pytest.mark.parametrize("after,expected", [(0.0, 0.5), (0.5, 0.5), (0.7, 1.5), (1.0, 1.5),
                                            (1.6, 2.5), (2.6, None), (3.0, None)])
def test_crossing_after(after, expected):
    got = ch.crossing([0, 1, 2, 3], [0, 1, 0, 1], 0.5, after=after)
    assert got == (None if expected is None else pytest.approx(expected))


# EDGES

def edge_file(name):
    w = ch.read_wrdata(CASES / name, ["v(a)", "v(y)"])
    return w["time"], w["v(a)"], w["v(y)"]


def test_measure_rising_edge():
    # input 2.97 to 3.26 V from 1.0 to 1.4 ns: 50 % at 1.2 ns
    # output 2.17 to 2.37 V by (2.0, 2.17) (2.4, 2.25) (3.4, 2.35), overshoot 2.39 at 4.0 ns:
    # 20 % 2.21 V at 2.2 ns, 50 % 2.27 V at 2.6 ns, 80 % 2.33 V at 3.2 ns
    e = ch.measure_edge(*edge_file("edge_rise.txt"))
    assert e.delay == pytest.approx(1.4e-9, abs=1e-15)
    assert e.slew == pytest.approx(1.0e-9, abs=1e-15)
    assert (e.start, e.end) == (2.17, 2.37)


def test_measure_falling_edge():
    # input 3.26 to 2.97 V from 1.0 to 1.2 ns: 50 % at 1.1 ns
    # output 2.37 to 2.17 V by (1.5, 2.37) (2.0, 2.29) (2.2, 2.19), undershoot 2.16 at 2.5 ns:
    # 20 % 2.33 V at 1.75 ns, 50 % 2.27 V at 2.04 ns, 80 % 2.21 V at 2.16 ns
    e = ch.measure_edge(*edge_file("edge_fall.txt"))
    assert e.delay == pytest.approx(0.94e-9, abs=1e-15)
    assert e.slew == pytest.approx(0.41e-9, abs=1e-15)
    assert (e.start, e.end) == (2.37, 2.17)


def test_measure_edge_other_shares():
    times, vin, vout = edge_file("edge_rise.txt")
    e = ch.measure_edge(times, vin, vout, lower=0.1, upper=0.9)
    # 10 % 2.19 V at 2.1 ns, 90 % 2.35 V at 3.4 ns
    assert e.slew == pytest.approx(1.3e-9, abs=1e-15)


def test_measure_edge_output_does_not_switch():
    times, vin, _ = edge_file("edge_rise.txt")
    flat = [2.17 + 0.0004 * k / len(times) for k in range(len(times))]
    with pytest.raises(CharError, match="does not switch"):
        ch.measure_edge(times, vin, flat)


def test_measure_edge_input_never_crosses():
    times, _, vout = edge_file("edge_rise.txt")
    with pytest.raises(CharError, match="input never crosses"):
        ch.measure_edge(times, [2.97] * len(times), vout)


# INPUT CHARGE

@pytest.mark.parametrize("sign", [1, -1])
def test_input_charge(sign):
    # standing -1 mA, then -3 mA from 5.0 ns; a triangle of 2 mA peak from 5.0 to 5.4 ns
    # on top: 0.5 x 0.4 ns x 2 mA = 0.4 pC
    times = [k * 1e-10 for k in range(101)]
    pulse = {51: 1e-3, 52: 2e-3, 53: 1e-3}
    current = [(-1e-3 if k < 50 else -3e-3) + sign * pulse.get(k, 0.0) for k in range(101)]
    assert ch.input_charge(times, current, times[50]) == pytest.approx(0.4e-12, rel=1e-9, abs=0)


def test_input_charge_no_pulse():
    times = [k * 1e-10 for k in range(101)]
    current = [1e-3 if k < 50 else 3e-3 for k in range(101)]
    assert ch.input_charge(times, current, times[50]) == pytest.approx(0.0, abs=1e-20)


# WRDATA

def test_read_wrdata():
    w = ch.read_wrdata(CASES / "edge_rise.txt", ["v(a)", "v(y)"])
    assert list(w) == ["time", "v(a)", "v(y)"]
    assert len(w["time"]) == 9
    assert w["time"][4] == 2.4e-9
    assert w["v(a)"][1] == 2.97
    assert w["v(y)"][6] == 2.39


@pytest.mark.parametrize("name,msg", [("columns.txt", "line 2: 2 columns, expected 3"),
                                      ("number.txt", "line 3: not a number"),
                                      ("nan.txt", "line 2: NaN"),
                                      ("inf.txt", "line 2: NaN or infinite"),
                                      ("backwards.txt", "line 3: time does not increase"),
                                      ("two_points.txt", "fewer than three time points"),
                                      ("missing.txt", "ngspice wrote no data")])
def test_read_wrdata_fails(name, msg):
    with pytest.raises(CharError, match=re.escape(msg)):
        ch.read_wrdata(CASES / name, ["v(a)", "v(y)"])


# LEVELS

def test_pin_levels():
    lv = ch.pin_levels(T, BUFFER, 3.3)
    assert set(lv) == {"A", "A_N", "Y", "Y_N"}
    assert (lv["A"].low, lv["A"].high) == (pytest.approx(2.97), pytest.approx(3.26))
    assert (lv["Y"].low, lv["Y"].high) == (pytest.approx(2.17), pytest.approx(2.37))


LV = {"Y": Levels(2.17, 2.37), "Y_N": Levels(2.17, 2.37)}


@pytest.mark.parametrize("value,volts,bad", [(1, 2.37 - 2e-6, True), (1, 2.37 - 0.5e-6, False),
                                             (1, 2.37, False), (0, 2.17 + 2e-6, True),
                                             (0, 2.17 + 0.5e-6, False), (0, 2.17, False)])
def test_check_levels_bounds(value, volts, bad):
    found = ch.check_levels(BUFFER, "tt", [("A=1", "Y", value, volts)], LV)
    assert len(found) == int(bad)
    if bad:
        assert found[0].startswith(f"{BUFFER} tt A=1: Y = {value} settles at")


def test_check_levels_two_findings_in_both_orders():
    high = ("A=1", "Y", 1, 2.30)
    low = ("A=1", "Y_N", 0, 2.25)
    one = ch.check_levels(BUFFER, "tt", [high, low], LV)
    two = ch.check_levels(BUFFER, "tt", [low, high], LV)
    assert len(one) == 2 and one == two[::-1]
    assert "Y = 1 settles at 2.3000 V, under the level's high 2.3700 V" in one[0]
    assert "Y_N = 0 settles at 2.2500 V, above the level's low 2.1700 V" in one[1]


def test_settled_outputs_follow_the_edge():
    runs = {(True, 5): [{"load": 2, "y": Edge(1e-11, 1e-11, 2.17, 2.37),
                         "y_n": Edge(1e-11, 1e-11, 2.37, 2.17)}],
            (False, 5): [{"load": 2, "y": Edge(1e-11, 1e-11, 2.37, 2.17),
                          "y_n": Edge(1e-11, 1e-11, 2.17, 2.37)}]}
    s = ch.settled_outputs(BUFFER, runs)
    assert ("A=0 (slew 5 ps load 2 fF)", "Y", 0, 2.17) in s
    assert ("A=1 (slew 5 ps load 2 fF)", "Y", 1, 2.37) in s
    assert ("A=0 (slew 5 ps load 2 fF)", "Y_N", 1, 2.37) in s
    assert ("A=1 (slew 5 ps load 2 fF)", "Y_N", 0, 2.17) in s
    assert len(s) == 8
    assert ch.check_levels(BUFFER, "tt", s, LV) == []

    # Y_N stuck low after A falls
    runs[(False, 5)][0]["y_n"] = Edge(1e-11, 1e-11, 2.17, 2.17)
    found = ch.check_levels(BUFFER, "tt", ch.settled_outputs(BUFFER, runs), LV)
    assert len(found) == 1 and "A=0 (slew 5 ps load 2 fF): Y_N = 1" in found[0]


# LOGS

DONE = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
        "Note: Starting true gmin stepping", "Note: True gmin stepping completed",
        "Initial Transient Solution"]


def test_log_failed_stepping_then_completed():
    assert ch.log_failure(DONE) is None


def test_log_failed_stepping_not_completed():
    lines = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
             "Note: Starting source stepping", "Warning: source stepping failed"]
    assert ch.log_failure(lines) == (2, "Warning: Dynamic gmin stepping failed")


def test_log_completed_before_the_failure_does_not_count():
    lines = ["Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed"]
    assert ch.log_failure(lines) == (2, "Warning: Dynamic gmin stepping failed")


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut a a_n y y_n vb vcc vee gripe_efbuf_1",
                                  "tran simulation(s) aborted",
                                  "doAnalyses: TRAN:  Timestep too small; time = 5.2e-11",
                                  "Warning: iteration limit reached"])
def test_log_error_line(line):
    assert ch.log_failure(["Circuit: gripe_efbuf_1 tt rise of A", line, "Done"]) == (2, line)


def test_log_clean():
    assert ch.log_failure(["Circuit: gripe_efbuf_1 tt rise of A", "Note: Dynamic gmin stepping completed",
                           "Initial Transient Solution", "No. of Data Rows : 98"]) is None


# NETLISTS

def test_floored(tmp_path):
    out = tmp_path / "wires.spice"
    ch.floored(CASES / "wires.spice", out)
    src = (CASES / "wires.spice").read_text().splitlines()
    got = out.read_text().splitlines()
    assert len(got) == len(src)
    raised = {2: "Rw0 A n1 0.05", 3: "rw1 n1 n2 0.05"}
    for k, (a, b) in enumerate(zip(src, got)):
        assert b == raised.get(k, a), k


def test_floored_raises_a_value_with_a_suffix(tmp_path):
    # Magic writes the substrate tie of a filler as 1m (one milliohm)
    out = tmp_path / "fill.spice"
    ch.floored(CASES / "fill.spice", out)
    assert "Rsubstrate untied_substrate 0 0.05" in out.read_text().splitlines()


def test_floored_missing(tmp_path):
    with pytest.raises(CharError, match="cannot read"):
        ch.floored(CASES / "missing.spice", tmp_path / "out.spice")


def test_netlist_cap():
    # Cw0 4.96e-18 + Cw1 6.2e-17; not the commented card, VBX, the other filler or Cstray
    assert ch.netlist_cap(CASES / "fill.spice", "gripe_fill_1", "VB") == pytest.approx(6.696e-17, rel=1e-12, abs=0)
    assert ch.netlist_cap(CASES / "fill.spice", "gripe_fill_2", "VB") == pytest.approx(1.34e-16, rel=1e-12, abs=0)
    assert ch.netlist_cap(CASES / "fill.spice", "gripe_fill_4", "VB") == 0.0


def test_netlist_cap_missing():
    with pytest.raises(CharError, match="cannot read"):
        ch.netlist_cap(CASES / "missing.spice", "gripe_fill_1", "VB")


def test_lef_area():
    assert ch.lef_area(CASES / "lef" / "gripe_efbuf_1.lef") == pytest.approx(4.32 * 10.8)


@pytest.mark.parametrize("name,msg", [("no_size.lef", "no MACRO with a SIZE"), ("missing.lef", "cannot read")])
def test_lef_area_fails(name, msg):
    with pytest.raises(CharError, match=msg):
        ch.lef_area(CASES / name)


def test_lef_area_garbled_size():
    with pytest.raises(CharError, match="size_garbled.lef"):
        ch.lef_area(CASES / "size_garbled.lef")


# CORNERS AND HEADER

def test_corners():
    cs = ch.corners()
    assert list(cs) == ["tt", "ss"]
    assert (cs["ss"].vdd, cs["ss"].temp, cs["ss"].res) == (3.135, 125.0, "wcs")


@pytest.mark.parametrize("name,msg", [("garbled.limits.toml", "garbled TOML"),
                                      ("no_corner.limits.toml", r"no \[\[corner\]\] entries"),
                                      ("corner_no_vdd.limits.toml", "lacks name, process, vdd or temp"),
                                      ("missing.limits.toml", "cannot read")])
def test_corners_fail(name, msg):
    with pytest.raises(CharError, match=msg):
        ch.corners(CASES / name)


@pytest.mark.parametrize("corner,sections,temp,vdd", [
    ("tt", ("mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"), "25", "3.3"),
    ("ss", ("mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"), "125", "3.135")])
def test_header(corner, sections, temp, vdd):
    lines = ch.header(ch.corners()[corner]).splitlines()
    files = ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT", "cornerDIO")
    assert lines[0] == f"* {corner}"
    assert lines[1:7] == [f".lib {MODELS}/{f}.lib {s}" for f, s in zip(files, sections)]
    assert lines[7:] == [f".include {MODELS}/sg13g2_bondpad.lib", ".option seed=1",
                         f".temp {temp}", f".param vdd={vdd}"]

    # every section is one of the kit's
    for line in lines[1:7]:
        _, path, section = line.split()
        text = Path(path).read_text()
        assert re.search(rf"(?im)^\.lib\s+{section}\s*$", text), line


def test_header_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CharError, match="PDK_ROOT is not set"):
        ch.header(ch.corners()["tt"])


def signoff_header(out):
    """Sign-off's header lines, without its comment line. It writes header.spice
    for a command bench; a deck bench such as bias_mirror gets the same lines at
    the top of its run.sp, up to the corner's .param cards."""
    files = sorted(out.rglob("header.spice"))
    if files:
        return files[0], files[0].read_text().splitlines()[1:]
    files = sorted(out.rglob("run.sp"))
    assert files, f"signoff wrote neither header.spice nor run.sp under {out}"
    lines = files[0].read_text().splitlines()
    end = next(k for k, line in enumerate(lines) if line.startswith(".param vdd="))
    while end + 1 < len(lines) and lines[end + 1].startswith(".param "):
        end += 1
    return files[0], lines[1:end + 1]


@pytest.mark.slow
def test_header_matches_signoff(tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    out = tmp_path / "signoff"
    p = subprocess.run(["signoff", "sim", "signoff/gripe.toml", "bias_mirror", "--corner", "ss",
                        "--schematic", "-j", "1", "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    where, theirs = signoff_header(out)
    ours = ch.header(ch.corners()["ss"]).splitlines()[1:]
    assert [" ".join(line.split()) for line in ours] == [" ".join(line.split()) for line in theirs], where


def test_fixture():
    assert ch.fixture(BUFFER).splitlines() == ["VFXCC fxcc 0 {vdd}", "IFXREF fxcc fxiref 0.5m",
                                               "XFXBIAS fxiref VB fxcc 0 gripe_bias_1"]
    assert ch.fixture("gripe_fill_1") == ""
    with pytest.raises(CharError, match="no \\[\\[cell\\]\\] named gripe_nope_1"):
        ch.fixture("gripe_nope_1")


# RUNNING

def test_run_ngspice_without_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CharError, match="PDK_ROOT is not set"):
        ch.run_ngspice(tmp_path / "run.sp")


def test_run_ngspice_without_spiceinit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharError, match="the kit's .spiceinit is missing"):
        ch.run_ngspice(tmp_path / "run.sp")


def test_run_ngspice_not_on_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(CharError, match="ngspice is not on PATH"):
        ch.run_ngspice(tmp_path / "run.sp")


def fake_ngspice(tmp_path, monkeypatch, log, code):
    """An ngspice on PATH that prints the given log and exits with the given code."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "log.txt").write_text(log)
    script = bin_dir / "ngspice"
    script.write_text(f"#!/bin/sh\ncat {bin_dir / 'log.txt'}\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    deck = tmp_path / "run" / "run.sp"
    deck.parent.mkdir()
    deck.write_text("* fake\n.end\n")
    return deck


def test_run_ngspice_clean(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "\n".join(DONE) + "\n", 0)
    assert ch.run_ngspice(deck).splitlines() == DONE
    assert (deck.parent / ".spiceinit").is_file()
    assert (deck.parent / "run.log").read_text().splitlines() == DONE


def test_run_ngspice_error_in_log(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "Circuit: x\nError: no such vector v(y)\n", 0)
    with pytest.raises(CharError, match="run.log: line 2: Error: no such vector"):
        ch.run_ngspice(deck)


def test_run_ngspice_exit_code(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "Circuit: x\n", 1)
    with pytest.raises(CharError, match="ngspice exited with 1"):
        ch.run_ngspice(deck)


def test_run_jobs(tmp_path, monkeypatch):
    def fake(deck):
        title = deck.read_text().splitlines()[0]
        if title.startswith("bad"):
            raise CharError(f"{deck}: {title}")
        return title

    monkeypatch.setattr(ch, "run_ngspice", fake)
    parse = lambda job, out: out.upper()
    good = ch.Job(("good",), tmp_path / "good", ["good run", ".end"], parse)
    assert ch.run_jobs([good], 2) is None
    assert good.result == "GOOD RUN"

    jobs = [ch.Job((k,), tmp_path / f"job{k}", [title, ".end"], parse)
            for k, title in enumerate(["first", "bad one", "third", "bad two"])]
    with pytest.raises(CharError) as e:
        ch.run_jobs(jobs, 1)
    assert str(e.value).endswith("job1/run.sp: bad one (and 1 more failed runs)")
    assert [j.result for j in jobs] == ["FIRST", None, "THIRD", None]


# LIBERTY

SLEWS = T.runs["delay_grid"]["slew_ps"]
LOADS = T.runs["delay_grid"]["load_ff"]
OUTS = {"y": 1, "y_n": 2}
EDGES = {True: 1, False: 2}


def code_ps(out, rise, i, j):
    """A distinct delay for every output, edge, slew and load."""
    return 1000 * OUTS[out] + 100 * EDGES[rise] + 10 * i + j


def caps(rise, i, j):
    return (1e-15 * (1 + 0.1 * EDGES[rise] + 0.01 * i + 0.001 * j),
            1e-15 * (5 + 0.1 * EDGES[rise] + 0.01 * i + 0.001 * j))


def powers(rise, i, j):
    return [1e-3 * (4 + 0.1 * EDGES[rise] + 0.01 * i + 0.001 * j), 1e-3 * (6 + 0.001 * i)]


def fake_results(corner):
    results = {}
    for rise in (True, False):
        for i, s in enumerate(SLEWS):
            results[("tran", BUFFER, corner, rise, s)] = [
                {"load": load,
                 **{out: Edge(code_ps(out, rise, i, j) * 1e-12, (code_ps(out, rise, i, j) + 5000) * 1e-12,
                              2.17, 2.37) for out in OUTS},
                 "caps": caps(rise, i, j), "power": powers(rise, i, j)}
                for j, load in enumerate(LOADS)]
    results[("vb", BUFFER, corner)] = 3.5e-15
    results[("bias", corner)] = {"power": 5.2e-3, "cap": 7.25e-15}
    return results


def same(rows, expected):
    """Two tables of one shape, entry by entry to 0.01 ps."""
    return ([len(r) for r in rows] == [len(r) for r in expected]
            and all(abs(a - b) < 1e-5 for r, e in zip(rows, expected) for a, b in zip(r, e)))


def expected_ns(out, rise, slew=False):
    return [[(code_ps(out, rise, i, j) + 5000 * slew) / 1000 for j in range(len(LOADS))]
            for i in range(len(SLEWS))]


@pytest.fixture
def built():
    corner = ch.corners()["tt"]
    return ch.build_library(corner, T, fake_results("tt"), {"gripe_fill_1": CASES / "fill.spice"},
                            CASES / "lef", [BUFFER, "gripe_bias_1", "gripe_fill_1"])


def test_build_library_grid(built):
    assert len(SLEWS) == 3 and len(LOADS) == 3
    assert built.slews_ns == pytest.approx([s / 1000 for s in SLEWS])
    assert built.loads_ff == [float(x) for x in LOADS]
    assert (built.name, built.vdd, built.temp) == ("gripe_tt", 3.3, 25.0)
    assert built.supplies == {"VCC": 3.3, "VEE": 0.0}


def test_build_library_tables_from_the_right_runs(built):
    pins = {p.name: p for p in built.cells[0].pins}
    y = {a.related: a for a in pins["Y"].arcs}
    n = {a.related: a for a in pins["Y_N"].arcs}

    # Y rises with A, Y_N when A falls
    for arc in y.values():
        assert same(arc.cell_rise.values, expected_ns("y", True))
        assert same(arc.rise_transition.values, expected_ns("y", True, slew=True))
        assert same(arc.cell_fall.values, expected_ns("y", False))
        assert same(arc.fall_transition.values, expected_ns("y", False, slew=True))
    for arc in n.values():
        assert same(arc.cell_rise.values, expected_ns("y_n", False))
        assert same(arc.rise_transition.values, expected_ns("y_n", False, slew=True))
        assert same(arc.cell_fall.values, expected_ns("y_n", True))
        assert same(arc.fall_transition.values, expected_ns("y_n", True, slew=True))

    # the A and A_N arcs of one output share their tables
    for arcs in (y, n):
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            assert getattr(arcs["A"], kind).values == getattr(arcs["A_N"], kind).values


def test_build_library_senses(built):
    pins = {p.name: p for p in built.cells[0].pins}
    senses = {(p, a.related): a.sense for p in ("Y", "Y_N") for a in pins[p].arcs}
    assert senses == {("Y", "A"): "positive_unate", ("Y", "A_N"): "negative_unate",
                      ("Y_N", "A_N"): "positive_unate", ("Y_N", "A"): "negative_unate"}
    assert pins["Y"].function == "A & !A_N"
    assert pins["Y_N"].function == "A_N & !A"


def test_build_library_caps_and_power(built):
    buf, bias, fill = built.cells
    every = [(rise, i, j) for rise in (True, False) for i in range(len(SLEWS)) for j in range(len(LOADS))]
    pins = {p.name: p for p in buf.pins}
    assert pins["A"].capacitance == pytest.approx(sum(caps(*k)[0] for k in every) / len(every) * 1e15)
    assert pins["A_N"].capacitance == pytest.approx(sum(caps(*k)[1] for k in every) / len(every) * 1e15)
    assert pins["VB"].capacitance == pytest.approx(3.5)
    watts = [w for k in every for w in powers(*k)]
    assert buf.leakage_uw == pytest.approx(sum(watts) / len(watts) * 1e6)
    assert buf.area == pytest.approx(4.32 * 10.8)

    assert bias.leakage_uw == pytest.approx(5200.0)
    assert {p.name: p.capacitance for p in bias.pins} == {"IREF": pytest.approx(7.25), "VB": None}
    assert bias.area == pytest.approx(2.88 * 10.8)

    assert fill.leakage_uw == 0.0
    assert fill.pins[0].capacitance == pytest.approx(0.06696)
    assert fill.area == pytest.approx(0.48 * 10.8)
    assert buf.supplies == {"VCC": "primary_power", "VEE": "primary_ground"}


def test_build_library_writes_and_reads_back(built):
    text = lib.write(built)
    assert text.splitlines()[0] == ch.first_line("tt")
    arcs = lib.arc_tables(lib.parse(text), BUFFER, "built")
    assert same(arcs[("Y", "A")]["cell_rise"][0], expected_ns("y", True))
    assert same(arcs[("Y_N", "A")]["cell_rise"][0], expected_ns("y_n", False))
    assert arcs[("Y_N", "A")]["sense"] == "negative_unate"


# MAIN

def test_main_unknown_corner(tmp_path, capsys):
    code = ch.main(["--corner", "xx", "--run-dir", str(tmp_path / "run"), "--out", str(tmp_path / "lib")])
    err = capsys.readouterr().err
    assert code == 2
    assert len(err.strip().splitlines()) == 1
    assert err.startswith("characterise: cannot run: ") and "no corner 'xx' (corners: tt, ss)" in err


def test_main_unknown_cell(tmp_path, capsys):
    code = ch.main(["--corner", "tt", "--run-dir", str(tmp_path / "run"), "--out", str(tmp_path / "lib"),
                    "gripe_nope_1"])
    assert code == 2
    assert "no characterisation for cell gripe_nope_1" in capsys.readouterr().err


def test_main_missing_netlist(tmp_path, capsys):
    code = ch.main(["--corner", "tt", "--extracted", str(tmp_path / "extracted"),
                    "--run-dir", str(tmp_path / "run"), "--lef-dir", str(CASES / "lef"),
                    "--out", str(tmp_path / "lib"), BUFFER])
    err = capsys.readouterr().err
    assert code == 2
    assert len(err.strip().splitlines()) == 1
    assert "gripe_bias_1.spice: no extracted netlist" in err
    assert not (tmp_path / "lib").exists()

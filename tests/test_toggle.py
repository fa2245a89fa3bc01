import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from gripe import table
from gripe.spice import characterise as char
from gripe.spice import toggle
from gripe.spice import vce

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "toggle"
T = table.load()
ST = toggle.settings(T)
NUMBER = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"
CELLS = ("gripe_bias_1", "gripe_efbuf_1", "gripe_dlatch_1")


def swing_row():
    rows = tomllib.loads((ROOT / "signoff" / "gripe.limits.toml").read_text())["spec"]
    return next(r for r in rows if r["name"] == "dlatch_swing")


def wave(freq_hz, amplitudes, skip=(), glitch=None, samples=50):
    """A made-up differential output of a divide-by-two: a trapezoid that
    crosses zero at (j + 1/2) clock periods, half way along a ramp of a tenth
    of a period. amplitudes[k] is the half swing of output period k of the
    judged cycles (the last one repeats; a sample on the boundary of two takes
    the lesser); a crossing j in `skip` is left out, so the output holds one
    period more; glitch = (time, width) flips the output for that width."""
    period = 1 / freq_hz
    start = ST.settle_cycles * period
    stop = (ST.settle_cycles + ST.judged_cycles + 1) * period
    ramp = 0.1 * period
    edges = [(j + 0.5) * period for j in range(int(stop / period) + 1) if j not in skip]

    def amplitude(t):
        x = (t - start) / (2 * period)
        at = lambda k: amplitudes[min(max(k, 0), len(amplitudes) - 1)]
        if abs(x - round(x)) < 1e-9:
            return min(at(round(x) - 1), at(round(x)))
        return at(math.floor(x))

    def level(t):
        done = sum(1 for e in edges if e + ramp / 2 <= t)
        sign = 1 if done % 2 else -1
        a = amplitude(t)
        for e in edges:
            if e - ramp / 2 < t < e + ramp / 2:
                return sign * a * (1 - 2 * (t - (e - ramp / 2)) / ramp)
        return sign * a

    times = [k * period / samples for k in range(int(stop / period * samples) + 1)]
    values = [level(t) for t in times]
    if glitch:
        at, width = glitch
        values = [-v if at <= t <= at + width else v for t, v in zip(times, values)]
    return times, values


F = 50e9


# JUDGE

def test_correct_division():
    times, vout = wave(F, [0.3])
    v = toggle.judge(times, vout, F, ST)
    assert v.timed and v.divides, v.why
    assert v.swing == pytest.approx(0.6, abs=1e-9)
    assert len(toggle.crossings(times, vout, ST.settle_cycles / F,
                                (ST.settle_cycles + ST.judged_cycles) / F)) == ST.judged_cycles


def test_missed_edge_fails():
    """The output holds one clock period too long in the middle of the judged cycles."""
    times, vout = wave(F, [0.3], skip={ST.settle_cycles + 7})
    v = toggle.judge(times, vout, F, ST)
    assert not v.timed and not v.divides
    assert "2.00 clock periods apart" in v.why


def test_missed_edge_at_the_start_fails():
    times, vout = wave(F, [0.3], skip={ST.settle_cycles})
    v = toggle.judge(times, vout, F, ST)
    assert not v.divides and "no crossing in the first 1.50 clock periods" in v.why


def test_missed_edge_at_the_end_fails():
    last = ST.settle_cycles + ST.judged_cycles - 1
    times, vout = wave(F, [0.3], skip={last})
    v = toggle.judge(times, vout, F, ST)
    assert not v.divides and "no crossing in the last 1.50 clock periods" in v.why


def test_glitch_fails():
    """Two extra crossings 2 ps apart: more than one in a clock period."""
    at = (ST.settle_cycles + 4.1) / F
    times, vout = wave(F, [0.3], glitch=(at, 2e-12))
    v = toggle.judge(times, vout, F, ST)
    assert not v.divides and "clock periods apart" in v.why


def test_stuck_output_fails():
    times, vout = wave(F, [0.3], skip=set(range(200)))
    v = toggle.judge(times, vout, F, ST)
    assert not v.divides and v.why.startswith("0 zero crossings")


def test_swing_row_read_from_the_specification():
    assert ST.swing_min == swing_row()["min"]


@pytest.mark.parametrize("half,passes", [(0.2495, False), (0.2505, True)])
def test_swing_just_under_and_over_the_limit(half, passes):
    times, vout = wave(F, [half])
    v = toggle.judge(times, vout, F, ST)
    assert v.timed
    assert v.swing == pytest.approx(2 * half, abs=1e-9)
    assert v.divides is passes
    if not passes:
        assert v.why == "swing 0.4990 Vppd under 0.5"


@pytest.mark.parametrize("amplitudes", [[0.24, 0.3], [0.3] * 7 + [0.24], [0.3, 0.3, 0.24, 0.3]])
def test_least_swing_over_output_periods(amplitudes):
    """One output period of 0.48 Vppd among 0.6 Vppd ones, first, in the
    middle or last: the least is the figure and the run fails."""
    times, vout = wave(F, amplitudes)
    v = toggle.judge(times, vout, F, ST)
    assert v.swing == pytest.approx(0.48, abs=1e-9)
    assert v.timed and not v.divides


def test_data_short_of_the_judged_cycles_fails():
    times, vout = wave(F, [0.3])
    cut = len(times) - 2 * 50
    with pytest.raises(toggle.ToggleError, match=r"the data cover 0\.\.\S+ s, not the judged"):
        toggle.judge(times[:cut], vout[:cut], F, ST, "run")


# RUN OUTPUT

@pytest.mark.parametrize("name,message", [
    ("garbled.txt", r"garbled.txt: line 3: not a number"),
    ("nan.txt", r"nan.txt: line 2: NaN or infinite"),
    ("columns.txt", r"columns.txt: line 2: 2 columns, expected 3"),
    ("empty.txt", r"empty.txt: fewer than three time points"),
    ("absent.txt", r"absent.txt: ngspice wrote no data"),
    ("supply.txt", r"supply.txt: v\(VCC\) = 3.1350 V, not the supply 3.3 V")])
def test_garbled_or_missing_output_fails(name, message):
    with pytest.raises(toggle.ToggleError, match=message):
        toggle.read_run(CASES / name, 3.3)


def test_short_output_fails():
    times, vout = toggle.read_run(CASES / "short.txt", 3.3)
    with pytest.raises(toggle.ToggleError, match=r"short.txt: the data cover"):
        toggle.judge(times, vout, F, ST, str(CASES / "short.txt"))


def test_failed_simulation_fails(tmp_path):
    """A header with no models: ngspice cannot run the deck."""
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=3.3\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "cells" / f"{c}.spice").read_text() for c in CELLS))
    bench = toggle.Bench(cells, header, tmp_path / "run", 3.3, out=lambda s: None)
    with pytest.raises(toggle.ToggleError, match=r"run01_10.0000ghz/run.log: "):
        bench.run(10)


# SETTINGS

def test_swing_row_missing_or_garbled_fails():
    with pytest.raises(toggle.ToggleError, match=r"no \[\[spec\]\] row named dlatch_swing"):
        toggle.swing_limit(CASES / "no_swing_row.limits.toml")
    with pytest.raises(toggle.ToggleError, match=r"garbled.limits.toml: garbled TOML"):
        toggle.swing_limit(CASES / "garbled.limits.toml")


def test_odd_judged_cycles_and_reversed_search_fail(monkeypatch):
    runs = dict(T.runs, toggle=dict(T.runs["toggle"], judged_cycles=15))
    monkeypatch.setattr(T, "runs", runs)
    with pytest.raises(toggle.ToggleError, match=r"judged_cycles: 15 is odd"):
        toggle.settings(T)
    runs["toggle"] = dict(runs["toggle"], judged_cycles=16, search_ghz=[200, 10])
    with pytest.raises(toggle.ToggleError, match=r"search_ghz: expected \[low, high\]"):
        toggle.settings(T)


def test_deck_clock_and_latches():
    """The clock pair is the table's cml pair in antiphase; latch 1 takes
    CLK, latch 2 the swapped pair, and each takes the other's outputs."""
    subs = {}
    for c in CELLS:
        subs.update(vce.read_netlist(ROOT / "cells" / f"{c}.spice"))
    lines = toggle.deck(50e9, "cells.spice", "header.spice", T, ST, "vout.txt", subs)
    hi, lo = T.level_offset("cml", "high"), T.level_offset("cml", "low")
    source = {l.split()[0]: l for l in lines if l.startswith("VCK")}
    centre, amplitude = f"{(hi + lo) / 2:.6g}", f"{(hi - lo) / 2:.6g}"
    assert source["VCK"].endswith(f"SIN({centre} {amplitude} 5e+10 0 0 90)")
    assert source["VCK_N"].endswith(f"SIN({centre} {amplitude} 5e+10 0 0 270)")
    inst = {l.split()[0]: l.split()[1:] for l in lines if l[0] == "X"}
    assert inst["Xbias"] == ["IREF", "VB", "VCC", "0", "gripe_bias_1"]
    assert inst["Xclk"][:4] == ["ck", "ck_n", "clk", "clk_n"]
    assert inst["Xl1"][:6] == ["q2_n", "q2", "clk", "clk_n", "q1", "q1_n"]
    assert inst["Xl2"][:6] == ["q1", "q1_n", "clk_n", "clk", "q2", "q2_n"]
    assert inst["Xout"][:2] == ["q2", "q2_n"]
    tran = next(l for l in lines if l.startswith("tran "))
    step, stop = map(float, tran.split()[1:3])
    assert step == pytest.approx(1 / 50e9 / toggle.STEPS_PER_CYCLE)
    assert stop > (ST.settle_cycles + ST.judged_cycles) / 50e9


def test_ports_connected_by_name(tmp_path):
    """A netlist whose gripe_dlatch_1 lists its ports in another order (as an
    extracted one may) is placed by port name."""
    text = "".join((ROOT / "cells" / f"{c}.spice").read_text() for c in CELLS)
    old = ".subckt gripe_dlatch_1 D D_N CLK CLK_N Q Q_N VB VCC VEE"
    assert old in text
    cells = tmp_path / "cells.spice"
    cells.write_text(text.replace(old, ".subckt gripe_dlatch_1 Q Q_N VB VCC VEE D D_N CLK CLK_N"))
    lines = toggle.instances(vce.read_netlist(cells))
    assert "Xl1 q1 q1_n VB VCC 0 q2_n q2 clk clk_n gripe_dlatch_1" in lines


def test_cell_missing_from_the_netlist_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "cells" / f"{c}.spice").read_text() for c in CELLS[:2]))
    (tmp_path / "header.spice").write_text("* no models\n")
    with pytest.raises(toggle.ToggleError, match=r"no .subckt gripe_dlatch_1"):
        toggle.Bench(cells, tmp_path / "header.spice", tmp_path / "run", 3.3)


# SEARCH

def fake(limit_ghz, swing=0.6, calls=None):
    def run(ghz):
        if calls is not None:
            calls.append(ghz)
        ok = ghz <= limit_ghz
        return toggle.Verdict(ghz, ok, swing if ok else 0.3, ok, "divides" if ok else "made up")
    return run


def test_bisection_finds_the_highest_passing_clock():
    calls = []
    top = toggle.fmax(fake(73.3, calls=calls), ST)
    low, high = ST.search_ghz
    ratio = (high / low) ** (1 / 2 ** ST.bisection_steps)
    assert top <= 73.3 < top * ratio
    assert calls[:2] == [low, high] and len(calls) == 2 + ST.bisection_steps


@pytest.mark.parametrize("limit,message", [
    (5, r"fails at the bottom of the search, 10 GHz"),
    (500, r"passes at the top of the search, 200 GHz")])
def test_bracket_failure_at_either_end(limit, message):
    with pytest.raises(toggle.ToggleError, match=message):
        toggle.fmax(fake(limit), ST)


class FakeBench:
    limit = 73.3

    def __init__(self, *args, **kwargs):
        self.st = ST
        self.run = fake(self.limit)


@pytest.mark.parametrize("limit", [5, 500, 20])
def test_no_number_when_the_bench_cannot_decide(limit, monkeypatch, capsys, tmp_path):
    """The bracket fails at either end, or the divider does not divide at the
    swing's clock: exit 2, one line on stderr, no figure printed."""
    monkeypatch.setattr(toggle, "Bench", type("Bench", (FakeBench,), {"limit": limit}))
    args = ["--netlist", "n", "--header", "h", "--dir", str(tmp_path), "--vdd", "3.3",
            "--corner", "tt"]
    assert toggle.main(args) == 2
    out, err = capsys.readouterr()
    assert "=" not in out
    assert err.count("\n") == 1 and err.startswith("toggle: cannot decide: ")


def test_figures_printed_as_name_equals_number(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(toggle, "Bench", FakeBench)
    args = ["--netlist", "n", "--header", "h", "--dir", str(tmp_path), "--vdd", "3.3",
            "--corner", "tt"]
    assert toggle.main(args) == 0
    figures = re.findall(rf"^(\w+) = ({NUMBER})$", capsys.readouterr().out, re.M)
    assert [f[0] for f in figures] == ["fmax_ghz", "swing_vppd"]
    assert float(figures[0][1]) <= 73.3 and float(figures[1][1]) == 0.6


def test_no_inputs_fails(monkeypatch, capsys):
    for k in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(k, raising=False)
    assert toggle.main([]) == 2
    assert "no --netlist and no $SIGNOFF_NETLIST" in capsys.readouterr().err


# SECOND METHOD: A PLAIN DECK THAT MEASURES WITH meas

def meas_run(folder, corner, freq_hz, cells):
    """tests/cases/toggle/divider_meas.sp at one clock: (divides, why, least
    swing). A crossing that its measure cannot find is a wrong period; any
    other failure of the run fails the test."""
    folder.mkdir(parents=True)
    shutil.copy(CASES / "divider_meas.sp", folder)
    hi, lo = T.level_offset("cml", "high"), T.level_offset("cml", "low")
    (folder / "toggle.spice").write_text(
        char.header(corner) + cells
        + f".param f={freq_hz!r} settle={ST.settle_cycles} judged={ST.judged_cycles} "
          f"ck_centre={(hi + lo) / 2!r} ck_amplitude={(hi - lo) / 2!r}\n")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    p = subprocess.run(["ngspice", "-b", "divider_meas.sp"], cwd=folder, env=env,
                       capture_output=True, text=True, timeout=600)
    out = p.stdout + p.stderr
    (folder / "divider_meas.log").write_text(out)
    assert p.returncode == 0, out
    got = {m[0]: float(m[1]) for m in re.findall(rf"^(\w+)\s*=\s*({NUMBER})", out, re.M)}
    failed = re.findall(r"^\s*\.meas tran (\w+) .*failed!", out, re.M)
    assert all(re.fullmatch(r"c\d+", name) for name in failed), failed
    for line in out.splitlines():
        if re.search(r"\berror\b", line, re.I):
            assert re.search(r"measure\s+c\d+\s+when", line), line
    swings = [got[f"hi{k}"] - got[f"lo{k}"] for k in range(1, 9)]
    assert ST.judged_cycles == 16, "the deck measures 16 clock periods and 8 output periods"
    if failed:
        return False, f"crossing {failed[0]} not found", min(swings)
    period = 1 / freq_hz
    cross = [got[f"c{k}"] for k in range(1, 18)]
    if cross[0] - ST.settle_cycles * period > (1 + toggle.PERIOD_TOLERANCE) * period:
        return False, "first crossing late", min(swings)
    for a, b in zip(cross, cross[1:]):
        if abs(b - a - period) > toggle.PERIOD_TOLERANCE * period:
            return False, f"crossings {(b - a) / period:.2f} periods apart", min(swings)
    if min(swings) < swing_row()["min"]:
        return False, f"swing {min(swings):.4f} Vppd", min(swings)
    return True, "divides", min(swings)


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_fmax_against_meas_deck(corner, tmp_path):
    """The bench's fmax on the schematics, then the plain deck at 0.98 x and
    1.02 x that clock: it divides with the specification's swing below and
    does not above."""
    c = char.corners()[corner]
    cells = "".join((ROOT / "cells" / f"{n}.spice").read_text() for n in CELLS)
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "header.spice").write_text(char.header(c))
    bench = toggle.Bench(tmp_path / "cells.spice", tmp_path / "header.spice", tmp_path / "bench",
                         c.vdd, out=lambda s: None)
    top = toggle.fmax(bench.run, bench.st)
    below = meas_run(tmp_path / "below", c, 0.98 * top * 1e9, cells)
    above = meas_run(tmp_path / "above", c, 1.02 * top * 1e9, cells)
    assert below[0], (top, below)
    assert not above[0], (top, above)

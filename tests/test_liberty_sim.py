"""The levels and the Liberty tables against ngspice on freshly extracted cells:
the rule table's level pairs at both corners, and one grid point of each CHEF
arc that sign-off does not re-simulate (the largest slew and load), by a deck
of its own."""
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from gripe import table
from gripe.spice import characterise as ch
from gripe.views import liberty as lib

ROOT = Path(__file__).resolve().parent.parent
BUFFERS = ["gripe_efbuf_1", "gripe_chef_1"]
CELLS = ["gripe_bias_1", *BUFFERS, "gripe_fill_1"]
T = table.load()
ARC_PS = 0.5           # the specification's arc tolerance
ARC_SHARE = 0.05


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The cells drawn and extracted by `signoff extract` in a copy of the
    project."""
    copy = tmp_path_factory.mktemp("extract")
    for part in ("gripe", "rules", "cells", "block", "signoff"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    b = subprocess.run(["python3", "-m", "gripe", "build", *CELLS, "--out", "build/gds"], cwd=copy,
                       capture_output=True, text=True)
    assert b.returncode == 0, b.stderr
    e = subprocess.run(["signoff", "extract", "signoff/gripe.toml", "--out", "build/extract", *CELLS],
                       cwd=copy, capture_output=True, text=True)
    assert e.returncode == 0, e.stdout + e.stderr
    return copy / "build" / "extracted"


def run_deck(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return ch.run_ngspice(deck)


def printed(out, name):
    m = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", out, re.M)
    assert m, f"{name} not printed:\n{out[-2000:]}"
    return float(m.group(1))


# LEVELS

def test_the_configuration_drives_the_table_levels():
    """Sign-off's levels of each buffer are the rule table's level pairs."""
    conf = tomllib.loads((ROOT / "signoff" / "gripe.toml").read_text())
    cells = {c["name"]: c for c in conf["cell"]}
    for cell in BUFFERS:
        want = {}
        for pin, level in T.cell(cell)["levels"].items():
            if level != "bias":
                want[pin] = [T.levels[level]["low"], T.levels[level]["high"]]
        got = {p: [" ".join(v.split()) for v in pair] for p, pair in cells[cell]["levels"].items()}
        assert got == want, cell


@pytest.mark.parametrize("bench", ["bias_mirror", "efbuf_ac", "chef_ac", "chef_tran"])
def test_the_benches_drive_the_table_levels(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    m = re.search(r"^\.param cml_high=(\S+) cml_low=(\S+)$", text, re.M)
    assert m, bench
    assert float(m.group(1)) == T.level_offset("cml", "high")
    assert float(m.group(2)) == T.level_offset("cml", "low")


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", BUFFERS)
def test_each_output_meets_its_level_at_both_corners(extracted, tmp_path, cell, corner):
    """Each buffer, driven with its input level's pair in both states, settles
    its outputs within its output level: a 0 at most low, a 1 at least high."""
    c = ch.corners()[corner]
    lv = ch.pin_levels(T, cell, c.vdd)
    (tmp_path / "header.spice").write_text(ch.header(c))
    settled = []
    for a in (0, 1):
        hi, lo = lv["A"].high, lv["A"].low
        out = run_deck(tmp_path / f"a{a}", [
            f"{cell} with A = {a}", f".include {tmp_path / 'header.spice'}",
            f".include {extracted / (cell + '.spice')}", f".include {extracted / 'gripe_bias_1.spice'}",
            f"xdut a a_n y y_n VB vcc 0 {cell}", "vvcc vcc 0 {vdd}",
            *ch.fixture(cell).splitlines(),
            f"va a 0 {hi if a else lo:.6g}", f"va_n a_n 0 {lo if a else hi:.6g}",
            ".control", "set num_threads=1", "op", "print v(y) v(y_n)", ".endc", ".end"])
        settled += [(f"A={a}", "Y", a, printed(out, "v(y)")),
                    (f"A={a}", "Y_N", 1 - a, printed(out, "v(y_n)"))]
    assert ch.check_levels(cell, corner, settled, lv) == []


# THE LARGEST GRID POINT OF THE CHEF AT TT

def test_chef_largest_point_against_the_table(extracted, tmp_path):
    """Each CHEF arc at the largest slew and load, by an ngspice deck with the
    default tolerances and a 0.5 ps step ceiling, measured by ngspice's own
    `meas`, against the committed tt tables (5 % or 0.5 ps)."""
    cell, c = "gripe_chef_1", ch.corners()["tt"]
    grid = T.runs["delay_grid"]
    slew, load = grid["slew_ps"][-1] * 1e-12, grid["load_ff"][-1] * 1e-15
    lv = ch.pin_levels(T, cell, c.vdd)["A"]
    ramp = slew / 0.6
    (tmp_path / "header.spice").write_text(ch.header(c))
    measured = {}
    for rise in (True, False):
        a0, a1 = (lv.low, lv.high) if rise else (lv.high, lv.low)
        t0, stop = 100e-12, 600e-12
        src = lambda v0, v1: f"pwl(0 {v0:.6g} {t0:.6g} {v0:.6g} {t0 + ramp:.6g} {v1:.6g} 1 {v1:.6g})"
        lines = [f"{cell} largest grid point, A {'rises' if rise else 'falls'}",
                 f".include {tmp_path / 'header.spice'}",
                 f".include {extracted / (cell + '.spice')}", f".include {extracted / 'gripe_bias_1.spice'}",
                 f"xdut a a_n y y_n VB vcc 0 {cell}", "vvcc vcc 0 {vdd}",
                 *ch.fixture(cell).splitlines(),
                 f"va a 0 {src(a0, a1)}", f"va_n a_n 0 {src(a1, a0)}",
                 f"cy y 0 {load:g}", f"cyn y_n 0 {load:g}",
                 ".control", "set num_threads=1", f"tran 0.1p {stop:g} 0 0.5p",
                 f"let tin = {t0 + ramp / 2:g}"]
        for node in ("y", "y_n"):
            lines += [f"meas tran {node}0 find v({node}) at=1p",
                      f"meas tran {node}1 find v({node}) at={stop - 1e-12:g}",
                      f"let {node}_50 = {node}0 + 0.5 * ({node}1 - {node}0)",
                      f"let {node}_20 = {node}0 + 0.2 * ({node}1 - {node}0)",
                      f"let {node}_80 = {node}0 + 0.8 * ({node}1 - {node}0)",
                      f"meas tran {node}t50 when v({node})=$&{node}_50",
                      f"meas tran {node}t20 when v({node})=$&{node}_20",
                      f"meas tran {node}t80 when v({node})=$&{node}_80",
                      f"let {node}_delay_ps = ({node}t50 - tin) * 1e12",
                      f"let {node}_slew_ps = abs({node}t80 - {node}t20) * 1e12",
                      f"print {node}_delay_ps {node}_slew_ps"]
        lines += [".endc", ".end"]
        out = run_deck(tmp_path / ("rise" if rise else "fall"), lines)
        for node in ("y", "y_n"):
            measured[(node, rise)] = (printed(out, f"{node}_delay_ps"), printed(out, f"{node}_slew_ps"))

    tables = lib.arc_tables(lib.read(ROOT / "lib" / "gripe_tt.lib"), cell, "lib/gripe_tt.lib")
    # Y rises with A; Y_N rises when A falls
    want = {("Y", "A"): {"rise": ("y", True), "fall": ("y", False)},
            ("Y", "A_N"): {"rise": ("y", True), "fall": ("y", False)},
            ("Y_N", "A_N"): {"rise": ("y_n", False), "fall": ("y_n", True)},
            ("Y_N", "A"): {"rise": ("y_n", False), "fall": ("y_n", True)}}
    assert set(tables) == set(want)
    bad = []
    for arc, edges in want.items():
        for edge, key in edges.items():
            delay, trans = measured[key]
            for kind, sim in ((f"cell_{edge}", delay), (f"{edge}_transition", trans)):
                rows, i1, i2 = tables[arc][kind]
                assert (i1[-1], i2[-1]) == (pytest.approx(slew * 1e9), pytest.approx(load * 1e15))
                tab = rows[-1][-1] * 1e3
                if abs(tab - sim) > max(ARC_PS, ARC_SHARE * abs(sim)):
                    bad.append(f"{arc[1]}->{arc[0]} {kind}: table {tab:.3f} ps, ngspice {sim:.3f} ps")
    assert not bad, bad


# FIGURES SIGN-OFF DOES NOT RE-SIMULATE

def liberty_pin(corner, cell, pin):
    g = lib.read(ROOT / "lib" / f"gripe_{corner}.lib")
    p = g.find("cell", cell)[0].find("pin", pin)[0]
    return float(p.attrs["capacitance"])


def liberty_leakage(corner, cell):
    g = lib.read(ROOT / "lib" / f"gripe_{corner}.lib")
    return float(g.find("cell", cell)[0].attrs["cell_leakage_power"])


@pytest.mark.parametrize("cell", BUFFERS)
def test_vb_capacitance_by_a_voltage_drive(extracted, tmp_path, cell):
    """VB's capacitance at tt, by a second simulation: the pin driven by an
    ideal source at its operating point, the capacitance from the source's
    AC current (the table's figure comes from an AC current into the pin)."""
    c = ch.corners()["tt"]
    lv = ch.pin_levels(T, cell, c.vdd)["A"]
    (tmp_path / "header.spice").write_text(ch.header(c))
    common = [f".include {tmp_path / 'header.spice'}", f".include {extracted / (cell + '.spice')}",
              f".include {extracted / 'gripe_bias_1.spice'}", "vvcc vcc 0 {vdd}",
              f"va a 0 {lv.high:.6g}", f"va_n a_n 0 {lv.low:.6g}"]
    op = run_deck(tmp_path / "op", [f"{cell} VB operating point", *common,
                                     f"xdut a a_n y y_n VB vcc 0 {cell}", *ch.fixture(cell).splitlines(),
                                     ".control", "set num_threads=1", "op", "print v(VB)", ".endc", ".end"])
    vb = printed(op, "v(vb)")
    out = run_deck(tmp_path / "ac", [f"{cell} VB driven", *common, f"xdut a a_n y y_n vbp vcc 0 {cell}",
                                     f"vvb vbp 0 dc {vb:.6g} ac 1",
                                     ".control", "set num_threads=1", "ac lin 1 1e9 1e9",
                                     "let cap_ff = imag(-i(vvb)) / (2 * 3.14159265 * 1e9) * 1e15",
                                     "print cap_ff", ".endc", ".end"])
    assert printed(out, "cap_ff") == pytest.approx(liberty_pin("tt", cell, "VB"), rel=0.02)


def test_iref_capacitance_by_a_voltage_drive(extracted, tmp_path):
    """IREF's capacitance at tt and 100 GHz, by a second simulation: the pin
    driven by an ideal source at the voltage that 0.5 mA sets."""
    c = ch.corners()["tt"]
    (tmp_path / "header.spice").write_text(ch.header(c))
    common = [f".include {tmp_path / 'header.spice'}", f".include {extracted / 'gripe_bias_1.spice'}",
              "vvcc vcc 0 {vdd}", "xdut iref vb vcc 0 gripe_bias_1", ".nodeset v(iref)=1.9 v(vb)=1.1"]
    op = run_deck(tmp_path / "op", ["bias operating point", *common, "iref vcc iref dc 0.5m",
                                    ".control", "set num_threads=1", "op", "print v(iref)", ".endc", ".end"])
    viref = printed(op, "v(iref)")
    out = run_deck(tmp_path / "ac", ["IREF driven", *common, f"vref iref 0 dc {viref:.6g} ac 1",
                                     ".control", "set num_threads=1", "ac lin 1 1e11 1e11",
                                     "let cap_ff = imag(-i(vref)) / (2 * 3.14159265 * 1e11) * 1e15",
                                     "print cap_ff", ".endc", ".end"])
    assert printed(out, "cap_ff") == pytest.approx(liberty_pin("tt", "gripe_bias_1", "IREF"), rel=0.02)


def test_bias_standing_power_against_a_closed_form(extracted, tmp_path):
    """The bias cell's standing power at tt against a closed form: QH carries RPD's current
    (VB over RPD, the kit's rppd sheet and end values) from VCC, and the
    reference enters at IREF = VB + VBE(QH); base currents are left out.
    VB and IREF come from one operating point."""
    c = ch.corners()["tt"]
    (tmp_path / "header.spice").write_text(ch.header(c))
    op = run_deck(tmp_path / "op", [
        "bias operating point", f".include {tmp_path / 'header.spice'}",
        f".include {extracted / 'gripe_bias_1.spice'}", "vvcc vcc 0 {vdd}",
        "xdut iref vb vcc 0 gripe_bias_1", "iref vcc iref dc 0.5m", ".nodeset v(iref)=1.9 v(vb)=1.1",
        ".control", "set num_threads=1", "op", "print v(vb) v(iref)", ".endc", ".end"])
    vb, viref = printed(op, "v(vb)"), printed(op, "v(iref)")
    rpd = T.cell("gripe_bias_1")["devices"]["RPD"]
    w, l = rpd["w"] / 1000, rpd["l"] / 1000
    r_rpd = rpd["segments"] * (260 * l / w + 2 * 35 / w)
    hand_uw = (c.vdd * vb / r_rpd + viref * ch.IREF_A) * 1e6
    assert liberty_leakage("tt", "gripe_bias_1") == pytest.approx(hand_uw, rel=0.02)


def test_filler_vb_capacitance_is_its_capacitors(extracted):
    """gripe_fill_1's VB capacitance is its two extracted capacitors on VB
    (to VCC and to the substrate), added up."""
    text = (extracted / "gripe_fill_1.spice").read_text()
    caps = [float(t[3]) for t in (l.split() for l in text.splitlines())
            if t and t[0].startswith("C") and "VB" in t[1:3]]
    assert len(caps) == 2
    assert liberty_pin("tt", "gripe_fill_1", "VB") == pytest.approx(sum(caps) * 1e15, abs=1e-4)

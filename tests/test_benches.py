import json
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from gripe import table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
CONFIG = "signoff/gripe.toml"
T = table.load()
VT25 = 1.380649e-23 * 298.15 / 1.602176634e-19
NUMBER = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"

# the kit's npn13G2 model card, Nx = 1
NPN_IS = 4.81e-17 * 0.25
NPN_NF = 1.018
NPN_IKF = 0.009 * 0.25
NPN_RE = 7.13 * 4
UNIT_A = 0.5e-3        # one tail unit's design current


def limits():
    return tomllib.loads((ROOT / "signoff" / "gripe.limits.toml").read_text())


def spec_row(name):
    return next(row for row in limits()["spec"] if row["name"] == name)


def corner_vdd(name):
    return next(c["vdd"] for c in limits()["corner"] if c["name"] == name)


# SIGNOFF SIM
def parse_figures(stdout, bench):
    """The figures of `BENCH tt: name=value, name=lo..hi, ...` as name -> (lo, hi)."""
    lines = [l for l in stdout.splitlines() if l.startswith(f"{bench} tt:")]
    assert len(lines) == 1, stdout
    body = lines[0].split(":", 1)[1]
    out = {}
    for item in body.split(","):
        m = re.fullmatch(rf"\s*(\w+)=({NUMBER})(?:\.\.({NUMBER}))?\s*", item)
        assert m, f"unparsed figure {item!r} in {lines[0]!r}"
        out[m[1]] = (float(m[2]), float(m[3] or m[2]))
    return out


def sim(config, bench, out, *options):
    """Run one bench on the schematics at tt, from the project's root (where signoff
    resolves a configuration's paths), logs under `out`; return its figures. A missed
    row also exits 1; that verdict is signoff's, and the figures are still checked here.
    A voided run prints no figures and fails the parse."""
    p = subprocess.run(["signoff", "sim", str(config), bench, "--schematic", "--corner", "tt",
                        "-j", "1", "--out", str(out), *options],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    missed = re.search(r"^row \w+, missed", p.stdout, re.M)
    assert p.returncode == 0 or (p.returncode == 1 and missed), p.stdout + p.stderr
    return parse_figures(p.stdout, bench)


def toml_value(value):
    """A value of the configuration as TOML: strings, lists and inline tables."""
    if isinstance(value, dict):
        return "{" + ", ".join(f"{k} = {toml_value(v)}" for k, v in value.items()) + "}"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    return json.dumps(value)


def case_config(folder, bench, deck):
    """A configuration that runs `deck` as `bench` on the project's cells and limits: the
    include, [library] and [[cell]] entries of signoff/gripe.toml, one [[bench]]. Its
    paths stay relative to the project's root."""
    main = tomllib.loads((ROOT / CONFIG).read_text())
    lines = [f"include = {json.dumps(main['include'])}", 'name = "gripe_case"', "", "[library]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in main["library"].items()]
    for cell in main["cell"]:
        lines += ["", "[[cell]]"] + [f"{key} = {toml_value(value)}" for key, value in cell.items()]
    lines += ["", "[[bench]]", f"name = {json.dumps(bench)}", f"deck = {json.dumps(str(deck))}"]
    path = folder / "case.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Figures of a bench of signoff/gripe.toml, one run per bench for the module."""
    runs = {}

    def figures(name):
        if name not in runs:
            runs[name] = sim(CONFIG, name, tmp_path_factory.mktemp(name))
        return runs[name]
    return figures


def deck_parts(name):
    """A bench's lines before its .control block, and the lines inside it."""
    lines = (ROOT / "benches" / name).read_text().splitlines()
    start = lines.index(".control")
    end = lines.index(".endc", start)
    return lines[:start], lines[start + 1:end]


# HAND MODELS
def rppd_ohm(dev):
    """Sheet 260 ohm/sq (RSRPPD), 35 ohm*um at each end (RCRPPD)."""
    w, l, n = dev["w"] / 1000, dev["l"] / 1000, dev["segments"]
    return n * (260 * l / w + 2 * 35 / w)


def rsil_ohm(dev):
    """Sheet 7 ohm/sq (RSNRSIL), 4.5 ohm*um at each end (RCRSIL)."""
    w, l, n = dev["w"] / 1000, dev["l"] / 1000, dev["segments"]
    return n * (7 * l / w + 2 * 4.5 / w)


def npn_vbe(ic):
    """VBE of one npn13G2 at 25 C: NF VT ln(IC qb / IS) + IC RE, with the high-injection
    charge qb = 1 + IC/IKF of the VBIC model at low VBC."""
    return NPN_NF * VT25 * math.log(ic * (1 + ic / NPN_IKF) / NPN_IS) + ic * NPN_RE


def npn_gm(ic):
    """Intrinsic gm of one npn13G2 at 25 C: d IC / d VBE = IC / (NF VT) x (1 + y) / (1 + 2 y),
    y = IC/IKF (IC = ITF / qb, qb = (1 + sqrt(1 + 4 ITF/IKF)) / 2)."""
    y = ic / NPN_IKF
    return ic / (NPN_NF * VT25) * (1 + y) / (1 + 2 * y)


def hand_tail(vb, re_ohm, dvee=0.0):
    """One unit's current, I = (VB - VEE - VBE(I)) / RE, by fixed-point steps."""
    i = UNIT_A
    for _ in range(30):
        i = (vb - dvee - npn_vbe(i)) / re_ohm
    return i


def units(cell, prefix):
    return sum(1 for name in T.cells[cell]["devices"] if re.fullmatch(rf"{prefix}[A-Z]", name))


# BIAS MIRROR
@pytest.mark.slow
def test_bias_mirror_tail_current_against_hand(bench):
    """The bench prints four tail errors: one load, eight loads, eight loads with their
    VEE 10 mV above and 10 mV below the bias cell's. The least is the +10 mV case, the
    greatest the -10 mV case. Each against (VB - VEE - VBE) / RE within 10 %: the hand
    leaves out the tail device's self-heating and base resistance."""
    f = bench("bias_mirror")
    vb = f["vb_v"][0]
    re_ohm = rppd_ohm(T.cells["gripe_bias_1"]["devices"]["RE"])
    drop = T.limits["vee_drop_mv"] / 1000
    lo, hi = f["tail_error_pct"]
    for e, dvee in ((lo, drop), (hi, -drop)):
        i_sim = UNIT_A * (1 + e / 100)
        i_hand = hand_tail(vb, re_ohm, dvee)
        assert abs(i_sim / i_hand - 1) < 0.10, (e, i_sim, i_hand)

    # the shift the VEE offset makes, against the hand's
    d_sim = (hi - lo) / 100 * UNIT_A
    d_hand = hand_tail(vb, re_ohm, -drop) - hand_tail(vb, re_ohm, drop)
    assert 0.7 < d_sim / d_hand < 1.3, (d_sim, d_hand)


# EF BUFFER
@pytest.mark.slow
def test_efbuf_gain_against_hand(bench):
    """gm Ro / (1 + gm Ro) with Ro the two tail units' collector resistors alone (the
    least Ro can be), within 0.5 dB, for both buffers of the bench. A factor of 2 is 6 dB."""
    gains = bench("efbuf_ac")["gain_db"]
    dev = T.cells["gripe_efbuf_1"]["devices"]
    ro = rppd_ohm(dev["RCT1A"]) / 2
    gm = 1e-3 / VT25
    hand = 20 * math.log10(gm * ro / (1 + gm * ro))
    for gain_db in gains:
        assert abs(gain_db - hand) < 0.5, (gains, hand)


def f3_of(points):
    """The 1 GHz gain of a `wrdata` file of (frequency, dB) and its -3 dB point, by
    log-frequency interpolation."""
    rows = [tuple(map(float, l.split())) for l in points.read_text().splitlines() if l.strip()]
    assert len(rows) > 2000 and rows[0][0] == pytest.approx(1e9)
    g0 = rows[0][1]
    k = next(k for k, (_, g) in enumerate(rows) if g < g0 - 3)
    (fa, ga), (fb, gb) = rows[k - 1], rows[k]
    t = (g0 - 3 - ga) / (gb - ga)
    return g0, math.exp(math.log(fa) + t * (math.log(fb) - math.log(fa)))


@pytest.mark.slow
def test_efbuf_bandwidth_against_own_ac_run(bench, tmp_path):
    """The bench's circuit (the slice's chain and the divider's latches) with a control
    block of our own: a finer AC sweep of each buffer's pin-to-pin response written to a
    file, the 1 GHz gain and its -3 dB point read here. The bench's two values must agree
    within 0.01 dB and 0.3 %: the buffer into the latches' clock pairs (Xef2) is the lower
    bandwidth, the one into a CHEF input (Xef1) the higher."""
    f = bench("efbuf_ac")
    circuit, _ = deck_parts("efbuf_ac.sp")
    first, clock = tmp_path / "ef1.txt", tmp_path / "ef2.txt"
    deck = tmp_path / "efbuf_points.sp"
    deck.write_text("\n".join(circuit + [
        ".control",
        "set num_threads=1",
        "ac dec 1000 1e9 1e12",
        "let g1 = db((v(a1) - v(a1_n)) / (v(A) - v(A_N)))",
        "let g2 = db((v(Y) - v(Y_N)) / (v(c1) - v(c1_n)))",
        f"wrdata {first} g1",
        f"wrdata {clock} g2",
        "let points = length(g1)",
        "print points",
        ".endc",
        ".end"]) + "\n")
    sim(case_config(tmp_path, "efbuf_points", deck), "efbuf_points", tmp_path / "out")

    g1, f1 = f3_of(first)
    g2, f2 = f3_of(clock)
    assert f2 < f1, (f1, f2)
    (glo, ghi), (blo, bhi) = f["gain_db"], f["bw_ghz"]
    assert abs(glo - min(g1, g2)) < 0.01 and abs(ghi - max(g1, g2)) < 0.01, (f["gain_db"], g1, g2)
    assert abs(blo / (f2 / 1e9) - 1) < 0.003, (f["bw_ghz"], f2)
    assert abs(bhi / (f1 / 1e9) - 1) < 0.003, (f["bw_ghz"], f1)


# CHEF STAGE
@pytest.mark.slow
@pytest.mark.parametrize("q", [0.577, 0.707])
def test_chef_ac_fit_on_known_network(q, tmp_path):
    """chef_ac's lines from `ac dec` to the end of its control block, on an ideal
    second-order network (series R, L into C, gain 8 differentially) of pole Q `q` at
    f0 = 50 GHz. The fitted q and f0_ghz within 1 %, bw_ghz within 1 % of the -3 dB
    frequency of that Q and f0, f3 = f0 sqrt(a + sqrt(a^2 + 1)) with a = 1 - 1/(2 Q^2),
    and gbw_ghz within 1 % of 8 f3."""
    _, control = deck_parts("chef_ac.sp")
    start = next(k for k, l in enumerate(control) if l.startswith("ac dec"))
    f0 = 50e9
    c = 100e-15
    l = 1 / ((2 * math.pi * f0) ** 2 * c)
    r = math.sqrt(l / c) / q
    deck = tmp_path / "network.sp"
    deck.write_text("\n".join([
        "second-order network for the measuring lines of chef_ac",
        "VA A 0 DC 0 AC 1",
        "VAN A_N 0 DC 0",
        "EP dp 0 A A_N 4",
        f"RP dp lp {r!r}",
        f"LP lp Y {l!r}",
        f"CP Y 0 {c!r}",
        "EN dn 0 A A_N -4",
        f"RN dn ln {r!r}",
        f"LN ln Y_N {l!r}",
        f"CN Y_N 0 {c!r}",
        ".control",
        "set num_threads=1"] + control[start:] + [".endc", ".end"]) + "\n")
    p = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    got = {m[0]: float(m[1]) for m in re.findall(rf"^(\w+)\s*=\s*({NUMBER})\s*$", p.stdout, re.M)}
    for name in ("gain_db", "q", "f0_ghz", "bw_ghz", "gbw_ghz"):
        assert name in got, p.stdout

    a = 1 - 1 / (2 * q * q)
    bw = f0 * math.sqrt(a + math.sqrt(a * a + 1)) / 1e9
    assert got["gain_db"] == pytest.approx(20 * math.log10(8), abs=0.01)
    assert got["q"] == pytest.approx(q, rel=0.01)
    assert got["f0_ghz"] == pytest.approx(f0 / 1e9, rel=0.01)
    assert got["bw_ghz"] == pytest.approx(bw, rel=0.01)
    assert got["gbw_ghz"] == pytest.approx(8 * bw, rel=0.01)


@pytest.mark.slow
def test_chef_ac_gain_against_hand(bench):
    """Low-frequency differential gain of Holdenried, Haslett and Lynch, Analysis and Design
    of HBT Cherry-Hooper Amplifiers With Emitter-Follower Feedback, Section IV (the product
    of their equations (4) and (5)):

        A = (R1 + R2) (R'f + rd5) / (r'd1 (R1 + r'd3)),  r'd = 1/gm + re,  R'f = Rf + re5,

    applied to this circuit: the cascode passes Q3's collector current to Y whole, and the
    bypass RB stands in parallel with the follower path, so R'f + rd5 becomes
    (Rf + re5 + rd5) || RB (RB's current through R1 changes A by under 1 % and is left out).
    Resistances are the table's bodies with the kit's sheet and end resistances; gm is the
    model card's at the design currents (each of the two Q1 devices IEE1/4, Q3 IEE2/2, Q5
    its two tail units plus the small current in Rf at balance); re = 28.5 ohm.
    Within 0.5 dB: the hand leaves out self-heating and base resistance; a factor of 2 is 6 dB."""
    gain_db = bench("chef_ac")["gain_db"][0]
    dev = T.cells["gripe_chef_1"]["devices"]
    r1, r2 = rsil_ohm(dev["R1P"]), rppd_ohm(dev["R2P"])
    rf, rb = rppd_ohm(dev["RFP"]), rppd_ohm(dev["RBP"])
    iee1 = units("gripe_chef_1", "QT1") * UNIT_A
    iee2 = units("gripe_chef_1", "QT2") * UNIT_A
    i5 = units("gripe_chef_1", "QT5") * UNIT_A
    inputs = units("gripe_chef_1", "Q1")

    # balance: t1 - v1 = RB IRB = VBE5 + RF IRF, IRB + IRF = IEE1/2
    irf = 0.0
    for _ in range(30):
        irf = (rb * iee1 / 2 - npn_vbe(i5 + irf)) / (rb + rf)
    rd1 = (1 / npn_gm(iee1 / 2 / inputs) + NPN_RE) / inputs
    rd3 = 1 / npn_gm(iee2 / 2) + NPN_RE
    rd5 = 1 / npn_gm(i5 + irf)
    zf = 1 / (1 / (rf + NPN_RE + rd5) + 1 / rb)
    hand = 20 * math.log10((r1 + r2) * zf / (rd1 * (r1 + rd3)))
    assert abs(gain_db - hand) < 0.5, (gain_db, hand, r1, r2, rf, rb, rd1, rd3, rd5)


@pytest.mark.slow
def test_chef_tran_against_hand(bench):
    """- swing_vppd against 2 (R1 + R2) IEE2 (the paper's equation (2), fully switched),
      within 10 %: the off side's R1 also carries RB's share of Q1's current, which takes
      about 4 % off, and Q4 and its cascode lose their base currents;
    - the summed tail current, 6 mA x (1 + tail_error_pct/100), against 12 units of
      (VB - VBE) / RE, within 10 % (self-heating of the units is left out);
    - power_mw against VCC x that tail current, within 2 % (the inputs' base currents
      come from the driver); stage_power_mw less power_mw against VCC x Xload's four
      units, within 10 %.
    Every bound catches a factor of 2, and the swing's an inverted output."""
    f = bench("chef_tran")
    dev = T.cells["gripe_chef_1"]["devices"]
    vdd = corner_vdd("tt")
    r1, r2 = rsil_ohm(dev["R1P"]), rppd_ohm(dev["R2P"])
    iee2 = units("gripe_chef_1", "QT2") * UNIT_A
    swing_hand = 2 * (r1 + r2) * iee2
    assert abs(f["swing_vppd"][0] / swing_hand - 1) < 0.10, (f["swing_vppd"], swing_hand)

    count = sum(units("gripe_chef_1", p) for p in ("QT1", "QT2", "QT5", "QT6"))
    assert count == 12
    unit = hand_tail(f["vb_v"][0], rppd_ohm(dev["RET1A"]))
    tail_sim = count * UNIT_A * (1 + f["tail_error_pct"][0] / 100)
    assert abs(tail_sim / (count * unit) - 1) < 0.10, (tail_sim, count * unit)

    power = f["power_mw"][0]
    assert abs(power / (1e3 * vdd * tail_sim) - 1) < 0.02, (power, vdd, tail_sim)
    load = f["stage_power_mw"][0] - power
    load_hand = 1e3 * vdd * units("gripe_efbuf_1", "QT[12]") * unit
    assert abs(load / load_hand - 1) < 0.10, (load, load_hand)


@pytest.mark.slow
def test_chef_tran_inverted_output_fails_swing_row(tmp_path):
    """A copy of chef_tran with Y and Y_N swapped at the CHEF under test (the patch
    tests/cases/benches/chef_tran_inverted.patch): its swing reads negative, under the
    chef_swing row's minimum."""
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    with open(CASES / "chef_tran_inverted.patch") as patch:
        p = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(tmp_path)],
                           stdin=patch, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stdout + p.stderr
    deck = tmp_path / "benches" / "chef_tran.sp"
    assert "Xdut A A_N Y_N Y " in deck.read_text()

    f = sim(case_config(tmp_path, "chef_tran", deck), "chef_tran", tmp_path / "out")
    row = spec_row("chef_swing")
    assert row["figure"] == "chef_tran.swing_vppd"
    assert f["swing_vppd"][0] < 0
    assert f["swing_vppd"][0] < row["min"], (f["swing_vppd"], row)

"""Damaged copies of the generators against the QA decks: each patch moves a
cell just outside a rule's limit, where the rule must print its finding, or
just inside it, where the rule must pass."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from gripe import table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "qa"

# HAND VALUES
# R2P nudged by one grid step s = 5 dbu. Its GatPoly runs past each end of the
# body by Rppd.c + Cnt.a + Cnt.d = 200 + 160 + 70 = 430, so with l = 900 its
# height is h = 900 + 2 * 430 = 1760. The XOR left of the axis is a sliver of
# s * h on each side of the moved body: 2 * 5 * 1760 = 17600 dbu². PolyRes is
# the body alone: 2 * 5 * 900 = 9000 dbu².
STEP = 5
R2P_L = 900
HEAD = 200 + 160 + 70
NUDGE_XOR = {"GatPoly": 2 * STEP * (R2P_L + 2 * HEAD), "PolyRes": 2 * STEP * R2P_L}

# QF1 turned by 180 degrees about its origin: the kit's TRANS (-2450..2450,
# -2430..2880) becomes -2880..2430, so against QF2's mirror it differs by two
# bands 4900 wide and 2880 - 2430 = 450 high: 2 * 4900 * 450 = 4410000 dbu².
ROTATED_TRANS_XOR = 2 * 4900 * 450

# The bias rail VB of gripe_efbuf_1: centre 0 + 21 * 420 = 8820 (offset + track
# * pitch), 500 wide (8570..9070), over the prBoundary's 0..59520. Moved by one
# step its centre is 8820 + 5 or 8820 - 5. Narrower or wider by one step with
# only its top edge moved, it is 495 or 505 wide and its centre also moves by
# half a step, to 8817.5 or 8822.5, so those copies print an offset of -2.5 or
# 2.5 beside the width.
RAIL_CENTRE = 0 + 21 * 420
RAIL_W = 500
EFBUF_W = 59520

# The ptap1 strip's 174 Conts (Cnt.a = 160) start at x 270 + 340 i, with
# 270 = (59520 - 173 * 340 - 160) / 2, and span y 300..460. Every TRANS starts
# at y 1800, so dy = 1800 - 460 = 1340. The follower QF1's TRANS is
# 24410..29310 (centre 26860, 4455). A tie dx = 4815 to its left (a Cont
# ending at 24410 - 4815 = 19595) or to its right (starting at 29310 + 4815 =
# 34125) is sqrt(4815² + 1340²) = sqrt(24979825) = 4997.98 dbu away, 4.998 µm,
# inside PTAP.a = 5000. At dx = 4820, sqrt(25028000) = 5002.80 dbu, 5.003 µm,
# outside. With the Conts that reach into 19200..34500 removed, the nearest
# left ends at 270 + 55 * 340 + 160 = 19130 (dx 5280, sqrt(29674000) = 5447.4
# dbu, 5.447 µm) and the nearest right starts at 270 + 101 * 340 = 34610 (dx
# 5300, 5466.8 dbu), so the other side is always past the limit.
PTAP_DY = 1800 - (300 + 160)
PTAP_DX = {"inside": 4815, "outside": 4820, "bare": 5280}

# The latch's crossover: the right storage base's Via2 (V1.a = 190 square)
# moved one grid step leaves a sliver of 5 x 190 on each side of it against
# the left one's mirror image, 2 * 5 * 190 = 1900 dbu². Its storage
# collectors are the kit's C bars (1850 wide) of QS1 and QS2 at 5800 apart:
# 5800 - 1850 = 3950 dbu between edges, and one step moves both figures by 5.
VIA2_XOR = 2 * STEP * 190
STORAGE_EDGE = 5800 - 1850
STORAGE_CENTRE = 5800

# Outside the pair windows. R2P's riser to the Y track runs from its top head
# to 200 past the track at y 7590, to 7790; the part from 200 above the
# head's Metal1 (top 3150) moved one step leaves a sliver on each side of it:
# 2 * 5 * (7790 - 3350) = 44400 dbu². The latch's exit pad (400 square)
# moved one step up leaves two slivers 400 wide, 2 * 5 * 400 = 4000 dbu² in
# the span; SYM.a sees only the bottom one, inside QS1's window.
RISER_XOR = 2 * STEP * (7590 + 200 - (3150 + 200))
PAD_XOR = 2 * STEP * 400

# patch, cell, rule, side of the limit (or 'reported' for a figure that is not
# judged), text that the rule's own line must hold
MANIFEST = [
    ("sym_nudge_left", "gripe_chef_1", "SYM.a", "outside",
     f"pair R2P/R2N GatPoly: XOR {NUDGE_XOR['GatPoly']} dbu²"),
    ("sym_nudge_right", "gripe_chef_1", "SYM.a", "outside",
     f"pair R2P/R2N GatPoly: XOR {NUDGE_XOR['GatPoly']} dbu²"),
    ("sym_nudge_both", "gripe_chef_1", "SYM.a", "inside", "pair R2P/R2N GatPoly: XOR 0 dbu²"),
    ("pair_device_rotated", "gripe_efbuf_1", "SYM.a", "outside",
     f"pair QF1/QF2 TRANS: XOR {ROTATED_TRANS_XOR} dbu²"),
    ("mat_longer", "gripe_chef_1", "MAT.a", "outside", "group RFP/RFN: L 900..905, difference 5 dbu"),
    ("mat_shorter", "gripe_chef_1", "MAT.a", "outside", "group RFP/RFN: L 895..900, difference 5 dbu"),
    ("mat_group_stretched", "gripe_chef_1", "MAT.a", "inside", "group RFP/RFN: L 905..905, difference 0 dbu"),
    ("nx_unit_added", "gripe_efbuf_1", "NX.a", "outside", "pair QF1/QF2: emitters 2 / 1, difference 1"),
    ("nx_unit_removed", "gripe_chef_1", "NX.a", "outside", "pair Q1/Q2: emitters 2 / 1, difference 1"),
    ("nx_unit_removed_a_side", "gripe_chef_1", "NX.a", "outside", "pair Q1/Q2: emitters 1 / 2, difference 1"),
    ("nx_units_added_both", "gripe_efbuf_1", "NX.a", "inside", "pair QF1/QF2: emitters 2 / 2, difference 0"),
    ("hbt_flattened", "gripe_efbuf_1", "HBT.a", "outside",
     "TRANS at (26860, 4455): not covered by an intact npn13G2"),
    ("hbt_shape_moved", "gripe_efbuf_1", "HBT.a", "outside",
     "cell npn13G2: differs from the kit's npn13G2 on 33/0"),
    ("hbt_metal_inside", "gripe_efbuf_1", "HBT.a", "inside",
     "TRANS at (26860, 4455): the kit's npn13G2, nothing foreign inside"),
    ("rail_up", "gripe_efbuf_1", "RAIL.a", "outside",
     f"rail VB Metal3: centre {RAIL_CENTRE + 5}, offset 5 from the track at {RAIL_CENTRE} dbu"),
    ("rail_down", "gripe_efbuf_1", "RAIL.a", "outside",
     f"rail VB Metal3: centre {RAIL_CENTRE - 5}, offset -5 from the track at {RAIL_CENTRE} dbu"),
    # its centre moves to 8817.5 as well, offset -2.5
    ("rail_narrower", "gripe_efbuf_1", "RAIL.a", "outside",
     f"rail VB Metal3: width {RAIL_W - 5} dbu (limit {RAIL_W}"),
    # its centre moves to 8822.5 as well, offset 2.5
    ("rail_wider", "gripe_efbuf_1", "RAIL.a", "outside",
     f"rail VB Metal3: width {RAIL_W + 5} dbu (limit {RAIL_W}"),
    ("rail_short_right", "gripe_efbuf_1", "RAIL.a", "outside",
     f"rail VB Metal3: span 0..{EFBUF_W - 5} (limit 0..{EFBUF_W}"),
    ("rail_short_left", "gripe_efbuf_1", "RAIL.a", "outside",
     f"rail VB Metal3: span 5..{EFBUF_W} (limit 0..{EFBUF_W}"),
    ("rail_halves", "gripe_efbuf_1", "RAIL.a", "inside",
     f"rail VB Metal3: centre {RAIL_CENTRE}, offset 0 from the track at {RAIL_CENTRE} dbu"),
    ("ptap_left_inside", "gripe_efbuf_1", "PTAP.a", "inside",
     f"TRANS at (26860, 4455): 4.998 µm to the tie at (19435, 300) "
     f"(dx {PTAP_DX['inside']}, dy {PTAP_DY} dbu)"),
    ("ptap_left_outside", "gripe_efbuf_1", "PTAP.a", "outside",
     f"TRANS at (26860, 4455): 5.003 µm to the tie at (19430, 300) "
     f"(dx {PTAP_DX['outside']}, dy {PTAP_DY} dbu)"),
    ("ptap_right_inside", "gripe_efbuf_1", "PTAP.a", "inside",
     f"TRANS at (26860, 4455): 4.998 µm to the tie at (34125, 300) "
     f"(dx {PTAP_DX['inside']}, dy {PTAP_DY} dbu)"),
    ("ptap_right_outside", "gripe_efbuf_1", "PTAP.a", "outside",
     f"TRANS at (26860, 4455): 5.003 µm to the tie at (34130, 300) "
     f"(dx {PTAP_DX['outside']}, dy {PTAP_DY} dbu)"),
    ("ptap_no_cont", "gripe_efbuf_1", "PTAP.a", "outside",
     f"TRANS at (26860, 4455): 5.447 µm to the tie at (18970, 300) "
     f"(dx {PTAP_DX['bare']}, dy {PTAP_DY} dbu)"),
    ("ptap_not_on_vee", "gripe_efbuf_1", "PTAP.a", "outside",
     f"TRANS at (26860, 4455): 5.447 µm to the tie at (18970, 300) "
     f"(dx {PTAP_DX['bare']}, dy {PTAP_DY} dbu)"),
    ("device_missing_qf1", "gripe_efbuf_1", "NX.a", "outside", "pair QF1/QF2: 1 declared device missing (QF1)"),
    ("device_missing_chef_unit", "gripe_chef_1", "NX.a", "outside",
     "pair Q3/Q4: 1 declared device missing (Q3)"),
    ("pair_missing_both", "gripe_chef_1", "NX.a", "outside", "pair Q5/Q6: 2 declared devices missing (Q5, Q6)"),
    # RET1A and RET1B are wired alike, so the comparer chooses which name it leaves
    ("resistor_missing", "gripe_efbuf_1", "MAT.a", "outside",
     "group RET1A/RET1B/RET2A/RET2B: 1 declared resistor body missing (RET1"),
    ("xo_via2_moved", "gripe_dlatch_1", "SYM.a", "outside", f"pair QS1/QS2 Via2: XOR {VIA2_XOR} dbu²"),
    # the kit's LVS also reports this copy, as a short of Q and Q_N
    ("xo_plain_mirror", "gripe_dlatch_1", "SYM.a", "outside", "pair QS1/QS2 Metal2: XOR 764000 dbu²"),
    ("spc_away", "gripe_dlatch_1", "SPC.a", "reported",
     f"storage QS1/QS2: edge distance {(STORAGE_EDGE + STEP) / 1000:.3f} µm (dx {STORAGE_EDGE + STEP}, dy 0 dbu)"),
    ("spc_toward", "gripe_dlatch_1", "SPC.a", "reported",
     f"storage QS1/QS2: centre distance {(STORAGE_CENTRE - STEP) / 1000:.3f} µm"),
    ("track_nudge_left", "gripe_chef_1", "SYM.b", "outside", f"span whole Metal2: XOR {RISER_XOR} dbu²"),
    ("track_nudge_both", "gripe_chef_1", "SYM.b", "inside", "span whole Metal2: XOR 0 dbu²"),
    ("xo_exit_pad_up", "gripe_dlatch_1", "SYM.b", "outside", f"span whole Metal2: XOR {PAD_XOR} dbu²"),
    # a unit turned or mirrored rewires its column: the comparison pairs
    # declared bodies with bodies of other sizes
    ("unit_rotated", "gripe_chef_1", "MAT.a", "outside",
     "group RFP/RFN: 1 declared resistor body paired with a wrong body (RFN: a 600 x 2315 body at "),
    ("unit_mirrored", "gripe_chef_1", "MAT.a", "outside",
     "group RCT1A/RCT1B/RCT1C/RCT1D: 2 declared resistor bodies paired with a wrong body (RCT1C: "
     "a 2000 x 3600 body at "),
]
FIGURES = {"sym_nudge_left": ("pair R2P/R2N", NUDGE_XOR), "sym_nudge_right": ("pair R2P/R2N", NUDGE_XOR),
           "track_nudge_left": ("span whole", {"Metal2": RISER_XOR}),
           "xo_exit_pad_up": ("span whole", {"Metal2": PAD_XOR})}


def gripe(copy, *args):
    env = {**os.environ, "PYTHONPATH": str(copy)}
    return subprocess.run([sys.executable, "-m", "gripe", *args], cwd=copy, env=env,
                          capture_output=True, text=True)


def damaged_build(copy, patch, cell):
    """The project copy with one case's patch applied and its cell built."""
    p = subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / f"{patch}.patch")], cwd=copy,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    b = gripe(copy, "build", cell, "--out", "build/gds")
    assert b.returncode == 0, b.stderr
    return copy


@pytest.mark.parametrize("patch, cell, rule, side, text", [pytest.param(*c, id=c[0]) for c in MANIFEST])
def test_damaged_copy(project_copy, patch, cell, rule, side, text):
    copy = damaged_build(project_copy, patch, cell)
    run_dir = copy / "build" / "qa"
    q = gripe(copy, "qa", "--rule", rule, "--cell", cell, f"build/gds/{cell}.gds", "--run-dir", str(run_dir))
    own = [l for l in q.stdout.splitlines() if l.startswith(f"{rule} {cell} ") and "(limit " in l]
    report = json.loads((run_dir / f"{cell}.findings.json").read_text())
    lines = [r["line"] for r in report["rules"][rule]["results"]]
    if side == "outside":
        assert q.returncode == 1, q.stdout + q.stderr
        assert any(text in l for l in own), q.stdout
    elif side == "reported":
        assert q.returncode == 0, q.stdout + q.stderr
        assert any(text in l and "not judged" in l for l in own), q.stdout
    else:
        assert q.returncode == 0, q.stdout + q.stderr
        assert not own, q.stdout
        assert any(text in l for l in lines), "\n".join(lines)

    if patch in FIGURES:
        objects, want = FIGURES[patch]
        got = {r["layer"]: r["figure"] for r in report["rules"][rule]["results"] if r["objects"] == objects}
        assert {k: got.get(k) for k in want} == want


# Wiring outside every pair window: SYM.b alone sees the riser; SYM.a sees
# only the part of the exit pad inside QS1's window.
@pytest.mark.parametrize("patch, cell, sym_a", [
    ("track_nudge_left", "gripe_chef_1", None),
    ("xo_exit_pad_up", "gripe_dlatch_1", f"pair QS1/QS2 Metal2: XOR {PAD_XOR // 2} dbu²"),
])
def test_wiring_outside_the_windows_is_judged_by_the_spans(project_copy, patch, cell, sym_a):
    copy = damaged_build(project_copy, patch, cell)
    q = gripe(copy, "qa", "--rule", "SYM.a", "--rule", "SYM.b", "--cell", cell, f"build/gds/{cell}.gds",
              "--run-dir", "build/qa")
    assert q.returncode == 1, q.stdout + q.stderr
    a = [l for l in q.stdout.splitlines() if l.startswith(f"SYM.a {cell} ") and "(limit " in l]
    b = [l for l in q.stdout.splitlines() if l.startswith(f"SYM.b {cell} ") and "(limit " in l]
    assert a == ([] if sym_a is None else [l for l in a if sym_a in l]) and len(a) == (sym_a is not None), a
    assert len(b) == 1 and "span whole Metal2" in b[0], b


def test_hand_values_follow_the_table():
    t = table.load(table.DEFAULT_PATH)
    assert t.kit["grid"] == STEP
    assert t.cell("gripe_chef_1")["devices"]["R2P"]["l"] == R2P_L
    assert t.rule("Rppd.c") + t.rule("Cnt.a") + t.rule("Cnt.d") == HEAD

    br = t.template["bias_rail"]
    assert (br["offset"], br["track"], br["pitch"], br["width"]) == (0, 21, 420, RAIL_W)
    assert br["offset"] + br["track"] * br["pitch"] == RAIL_CENTRE
    strip = t.template["ptap_strip"]
    assert (strip["cont_bottom"], strip["cont_pitch"], t.rule("Cnt.a")) == (300, 340, 160)
    limit2 = t.limits["PTAP.a"] ** 2
    assert PTAP_DX["inside"] ** 2 + PTAP_DY ** 2 <= limit2 < PTAP_DX["outside"] ** 2 + PTAP_DY ** 2


def test_every_patch_is_listed_and_says_what_it_damages():
    names = {c[0] for c in MANIFEST}
    assert names == {p.stem for p in CASES.glob("*.patch")}
    for name in names:
        text = (CASES / f"{name}.patch").read_text()
        head, _, diff = text.partition("\n--- a/")
        assert head.startswith("Deliberate test "), name
        targets = [l for l in diff.splitlines() if l.startswith("+++ ")]
        assert len(targets) == 1 and targets[0].startswith("+++ b/gripe/draw/"), name


# Declared devices that a copy lacks: every rule on the cell, each case with
# the finding lines it must print (a prefix up to the limit) and the pair
# whose window lists the missing names. The other pairs and groups of the
# cell must still have their results.
EMITTERS_0_1 = "emitters 0 / 1, difference 1 (limit 0;"
MISSING = {
    "device_missing_qf1": ("gripe_efbuf_1", "QF1/QF2", ["QF1"], [
        "SYM.a gripe_efbuf_1 pair QF1/QF2: 1 declared device missing (QF1) (limit 0;",
        "SYM.a gripe_efbuf_1 pair QF1/QF2 TRANS: XOR ",
        "NX.a gripe_efbuf_1 pair QF1/QF2: 1 declared device missing (QF1) (limit 0;",
        f"NX.a gripe_efbuf_1 pair QF1/QF2: {EMITTERS_0_1}"]),
    "device_missing_chef_unit": ("gripe_chef_1", "Q3/Q4", ["Q3"], [
        "SYM.a gripe_chef_1 pair Q3/Q4: 1 declared device missing (Q3) (limit 0;",
        "SYM.a gripe_chef_1 pair Q3/Q4 TRANS: XOR ",
        "NX.a gripe_chef_1 pair Q3/Q4: 1 declared device missing (Q3) (limit 0;",
        f"NX.a gripe_chef_1 pair Q3/Q4: {EMITTERS_0_1}"]),
    "pair_missing_both": ("gripe_chef_1", "Q5/Q6", ["Q5", "Q6"], [
        "SYM.a gripe_chef_1 pair Q5/Q6: 2 declared devices missing (Q5, Q6) (limit 0;",
        "NX.a gripe_chef_1 pair Q5/Q6: 2 declared devices missing (Q5, Q6) (limit 0;"]),
    # RET1A and RET1B are wired alike: the comparer chooses which name it leaves
    "resistor_missing": ("gripe_efbuf_1", "RET1/RET2", None, [
        "SYM.a gripe_efbuf_1 pair RET1/RET2: 1 declared resistor body missing (RET1",
        "SYM.a gripe_efbuf_1 pair RET1/RET2 PolyRes: XOR ",
        "MAT.a gripe_efbuf_1 group RET1A/RET1B/RET2A/RET2B: 1 declared resistor body missing (RET1",
        "MAT.a gripe_efbuf_1 group RET1A/RET1B/RET2A/RET2B: segments RET1A="]),
}


def every_pair_judged(copy, run_dir, cell, unjudged=None):
    """The rules of a copy's findings, after checking that every rule ran and
    every declared pair (but `unjudged`) and matched group has its results."""
    report = json.loads((run_dir / f"{cell}.findings.json").read_text())
    rules = report["rules"]
    # these cells declare no storage pair, so SPC.a alone has no subject
    assert rules["SPC.a"]["status"] == "no subject"
    assert all(r["status"] in ("pass", "fail") for k, r in rules.items() if k != "SPC.a"), \
        {k: r["error"] or r["subject"] for k, r in rules.items()}
    cdef = table.load(copy / "rules" / "gripe.yaml").cell(cell)
    devs = cdef["devices"]
    sym = {r["objects"] for r in rules["SYM.a"]["results"] if r["layer"]}
    for p_ in cdef["pairs"]:
        label = "/".join(p_["devices"])
        if label != unjudged:
            assert f"pair {label}" in sym, label
        hbt = all(devs[m]["type"] == "npn13G2" for s in p_["devices"]
                  for m in cdef.get("groups", {}).get(s, [s]))
        if hbt:
            assert any(r["objects"].startswith(f"pair {label}") and "emitters" in r["line"]
                       for r in rules["NX.a"]["results"]), label
    for g in cdef["matched"]:
        assert any(r["objects"] == "group " + "/".join(g) and "segments" in r["line"]
                   for r in rules["MAT.a"]["results"]), g
    return rules


@pytest.mark.parametrize("patch", list(MISSING))
def test_missing_device_is_a_finding_and_the_rest_is_judged(project_copy, patch):
    cell, pair, gone, want = MISSING[patch]
    copy = damaged_build(project_copy, patch, cell)
    run_dir = copy / "build" / "qa"
    q = gripe(copy, "qa", "--cell", cell, f"build/gds/{cell}.gds", "--run-dir", str(run_dir))
    assert q.returncode == 1, q.stdout + q.stderr
    printed = q.stdout.splitlines()
    for w in want:
        assert any(l.startswith(w) for l in printed), (w, q.stdout)

    rules = every_pair_judged(copy, run_dir, cell, pair if patch == "pair_missing_both" else None)
    (window,) = [w for w in rules["SYM.a"]["windows"] if w["pair"] == pair]
    if gone is None:
        assert len(window["missing"]) == 1 and window["missing"][0] in ("RET1A", "RET1B")
    else:
        assert window["missing"] == gone
    if patch == "pair_missing_both":
        assert not window["units"] and not window["unpaired"]
        assert not [r for r in rules["SYM.a"]["results"] if r["objects"] == f"pair {pair}" and r["layer"]]


# A unit of gripe_chef_1 turned by 180 degrees (Q6, x = 144.08 um) or
# mirrored about its horizontal centre line (Q1B, x = 115.18 um) rewires
# its column, and the comparison pairs declared bodies with bodies of other
# sizes: each rule that judges them gives a line naming the body and what it
# got, every other pair and group is judged, and the exit is 1. The pair's
# window lists the wrongly paired names, none as missing.
WRONG = {
    "unit_rotated": ("RFP/RFN", ["RFN: a 600 x 2315 body at "], [
        "SYM.a gripe_chef_1 pair RFP/RFN: 1 declared resistor body paired with a wrong body (RFN: a 600 x 2315 body at ",
        "MAT.a gripe_chef_1 group RFP/RFN: 1 declared resistor body paired with a wrong body (RFN: a 600 x 2315 body at ",
        "SYM.a gripe_chef_1 pair Q5/Q6 Metal1: XOR "]),
    "unit_mirrored": ("RCT1", ["RCT1C: a 2000 x 3600 body at ", "RCT1D: a 2000 x 3600 body at "], [
        "SYM.a gripe_chef_1 pair RCT1: 2 declared resistor bodies paired with a wrong body (RCT1C: a 2000 x 3600 body",
        "MAT.a gripe_chef_1 group RCT1A/RCT1B/RCT1C/RCT1D: 2 declared resistor bodies paired with a wrong body (",
        "SYM.a gripe_chef_1 pair Q1/Q2 Metal1: XOR "]),
}


@pytest.mark.parametrize("patch", list(WRONG))
def test_a_wrongly_paired_body_is_a_finding_and_the_rest_is_judged(project_copy, patch):
    pair, wrong, want = WRONG[patch]
    copy = damaged_build(project_copy, patch, "gripe_chef_1")
    run_dir = copy / "build" / "qa"
    q = gripe(copy, "qa", "--cell", "gripe_chef_1", "build/gds/gripe_chef_1.gds", "--run-dir", str(run_dir))
    assert q.returncode == 1, q.stdout + q.stderr
    printed = q.stdout.splitlines()
    for w in want:
        assert any(l.startswith(w) for l in printed), (w, q.stdout)
    rules = every_pair_judged(copy, run_dir, "gripe_chef_1")
    (window,) = [w for w in rules["SYM.a"]["windows"] if w["pair"] == pair]
    assert window["missing"] == []
    assert len(window["wrong"]) == len(wrong) and all(w.startswith(x) for w, x in zip(window["wrong"], wrong))


# STORAGE SPACING ON THE LATCH
# The clean latch and its two copies with QS1 one step away or toward: the
# deck and the gdstk recomputation give both distances, and each moves by
# exactly one grid step.
@pytest.mark.parametrize("patch, step", [(None, 0), ("spc_away", STEP), ("spc_toward", -STEP)])
def test_storage_spacing_moves_by_one_step(project_copy, tmp_path, patch, step):
    cell = "gripe_dlatch_1"
    if patch:
        copy = damaged_build(project_copy, patch, cell)
    else:
        copy = project_copy
        b = gripe(copy, "build", cell, "--out", "build/gds")
        assert b.returncode == 0, b.stderr
    gds = copy / "build" / "gds" / f"{cell}.gds"
    q = gripe(copy, "qa", "--rule", "SPC.a", "--cell", cell, str(gds), "--run-dir", "build/qa")
    assert q.returncode == 0, q.stdout + q.stderr
    findings = copy / "build" / "qa" / f"{cell}.findings.json"
    deck_record = json.loads(findings.read_text())["rules"]["SPC.a"]["storage"]
    assert deck_record["edge"]["dx"] == STORAGE_EDGE + step and deck_record["edge"]["dy"] == 0
    assert deck_record["centre"]["dx_x2"] == 2 * (STORAGE_CENTRE + step)

    out = tmp_path / "spacing.json"
    g = subprocess.run([sys.executable, str(ROOT / "crosscheck" / "spacing.py"), "--table",
                        str(copy / "rules" / "gripe.yaml"), "--findings", str(findings), "--cell", cell,
                        "--out", str(out), str(gds)], capture_output=True, text=True)
    assert g.returncode == 0, g.stderr
    again = json.loads(out.read_text())["storage"]
    assert again["edge"] == deck_record["edge"] and again["centre"] == deck_record["centre"]

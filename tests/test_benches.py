"""Each figure the first benches print, compared once with a hand calculation
(at tt, on the schematic), tightly enough to catch a factor of 2:

- bias_mirror: the tail current of one unit, (V(VB) - VBE) / RE, with VBE
  from the npn13G2 model card's saturation current and RE from the rppd
  sheet and contact resistance of the SG13G2 Process Specification (2.8);
- efbuf_ac: the follower's gain, gm Ro / (1 + gm Ro) with Ro the tail units'
  output resistance (their collector resistors alone, the least it can be).
"""
import math
import re
import subprocess
from pathlib import Path

import pytest

from gripe import table

ROOT = Path(__file__).resolve().parent.parent
T = table.load()
VT25 = 1.380649e-23 * 298.15 / 1.602176634e-19


def sim(bench):
    """Run one bench on the schematic at tt; return its printed figures."""
    p = subprocess.run(["signoff", "sim", "signoff/gripe.toml", bench, "--schematic", "--corner", "tt"],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    line = next(l for l in p.stdout.splitlines() if l.startswith(f"{bench} tt:"))
    out = {}
    num = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
    for name, lo, hi in re.findall(rf"(\w+)=({num})(?:\.\.({num}))?", line):
        out[name] = (float(lo), float(hi or lo))
    return out


def rppd_ohm(dev):
    """Sheet 260 ohm/sq (RSRPPD), 35 ohm*um at each end (RCRPPD)."""
    w, l, n = dev["w"] / 1000, dev["l"] / 1000, dev["segments"]
    return n * (260 * l / w + 2 * 35 / w)


def npn_vbe(ic):
    """VBE of one npn13G2 at 25 C from its model card: IS = 4.81e-17 * 0.25,
    NF = 1.018, RE = 7.13 ohm * 4 (sg13g2_hbt_mod.lib, npn13G2, Nx = 1)."""
    return 1.018 * VT25 * math.log(ic / (4.81e-17 * 0.25)) + ic * 7.13 * 4


def hand_tail(vb, re_ohm, dvee=0.0):
    """One unit's current, I = (VB - VEE - VBE(I)) / RE, by fixed-point steps."""
    i = 0.5e-3
    for _ in range(30):
        i = (vb - dvee - npn_vbe(i)) / re_ohm
    return i


@pytest.mark.slow
def test_bias_mirror_tail_current_against_hand():
    """The bench prints four tail errors: one load, eight loads, eight loads
    with their VEE 10 mV above and 10 mV below the bias cell's. The least is
    the +10 mV case, the greatest the -10 mV case."""
    f = sim("bias_mirror")
    vb = f["vb_v"][0]
    re_ohm = rppd_ohm(T.cells["gripe_bias_1"]["devices"]["RE"])
    iref = 0.5e-3
    drop = T.limits["vee_drop_mv"] / 1000
    lo, hi = f["tail_error_pct"]
    for e, dvee in ((lo, drop), (hi, -drop)):
        i_sim = iref * (1 + e / 100)
        i_hand = hand_tail(vb, re_ohm, dvee)
        assert abs(i_sim / i_hand - 1) < 0.10, (e, i_sim, i_hand)
    # the shift the VEE offset makes, against the hand's
    d_sim = (hi - lo) / 100 * iref
    d_hand = hand_tail(vb, re_ohm, -drop) - hand_tail(vb, re_ohm, drop)
    assert 0.7 < d_sim / d_hand < 1.3, (d_sim, d_hand)


@pytest.mark.slow
def test_efbuf_gain_against_hand():
    f = sim("efbuf_ac")
    gain_db = f["gain_db"][0]
    dev = T.cells["gripe_efbuf_1"]["devices"]
    ro = rppd_ohm(dev["RCT1A"]) / 2      # two tail units in parallel, collector resistors alone
    ic = 1e-3
    gm = ic / VT25
    hand = 20 * math.log10(gm * ro / (1 + gm * ro))
    assert hand < 0
    assert abs(gain_db - hand) < 0.5, (gain_db, hand)
    assert f["bw_ghz"][0] > 0

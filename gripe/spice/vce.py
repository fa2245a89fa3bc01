"""The headroom check: VCE of every npn13G2 of a cell at each of its static
states, against the rule table's window."""
from __future__ import annotations

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from gripe import table
from gripe.spice import netlist as netlib
from gripe.spice import op as oplib

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "gripe.toml"
SPEC = ROOT / "signoff" / "gripe.limits.toml"
KIT = "ihp-sg13g2"
DUT = "xdut"
IREF_A = 0.5e-3        # reference current of gripe_bias_1
NGSPICE_MINUTES = 10


class VceError(Exception):
    """The check cannot run; str() is one line naming the file and the cause."""


# NETLIST

@dataclass
class Device:
    name: str
    c: str
    b: str
    e: str
    s: str
    line: int


def read_netlist(path) -> dict:
    try:
        return netlib.read(path)
    except netlib.NetlistError as e:
        raise VceError(str(e)) from None


def npn_devices(sub: netlib.Subckt, subs: dict) -> list:
    """Every npn13G2 instance of a subcircuit. The model name is matched in
    any case because the extracted netlist writes npn13g2."""
    devs = []
    for el in sub.body:
        if el.kind == "q":
            raise VceError(f"{sub.path}: line {el.line}: {el.name} is a bare bipolar device, "
                           "not the kit's npn13G2 subcircuit")
        if el.kind != "x":
            continue
        model = el.model.lower()
        if model == "npn13g2":
            if len(el.nodes) != 5:
                raise VceError(f"{sub.path}: line {el.line}: npn13G2 {el.name} has "
                               f"{len(el.nodes) - 1} nodes, not 4 (c b e s)")
            devs.append(Device(el.name, *el.nodes[:4], el.line))
        elif model in subs:
            raise VceError(f"{sub.path}: line {el.line}: {el.name} places {el.model}: a "
                           "hierarchical cell is not read (the cells are flat)")
    return devs


def _toml(path):
    try:
        import tomllib
    except ImportError:  # pragma: no cover - Python < 3.11
        raise VceError(f"{path}: line 0: tomllib (Python 3.11) is needed to read it") from None
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except OSError as e:
        raise VceError(f"{path}: line 0: cannot read: {e.strerror}") from None
    except tomllib.TOMLDecodeError as e:
        raise VceError(f"{path}: line 0: garbled TOML: {e}") from None


def schematic_path(cell, config=CONFIG) -> Path:
    lib = _toml(config).get("library", {})
    pat = lib.get("schematic")
    if not isinstance(pat, str) or "{cell}" not in pat:
        raise VceError(f"{config}: line 0: no [library] schematic = \"...{{cell}}...\"")
    return ROOT / pat.format(cell=cell)


def cell_devices(netlist, cell, schematic) -> tuple:
    """(subcircuit, npn13G2 devices, all subcircuits) of CELL in the netlist,
    the count held to the schematic's."""
    subs = read_netlist(netlist)
    sub = subs.get(cell.lower())
    if sub is None:
        raise VceError(f"{netlist}: line 0: no .subckt {cell} "
                       f"(it holds {', '.join(s.name for s in subs.values())})")
    devs = npn_devices(sub, subs)
    if not devs:
        raise VceError(f"{netlist}: line {sub.line}: no npn13G2 found in {cell}")
    ssubs = read_netlist(schematic)
    ssub = ssubs.get(cell.lower())
    if ssub is None:
        raise VceError(f"{schematic}: line 0: no .subckt {cell} in the schematic")
    want = len(npn_devices(ssub, ssubs))
    if len(devs) != want:
        raise VceError(f"{netlist}: line {sub.line}: {cell} holds {len(devs)} npn13G2, "
                       f"the schematic {schematic.name} {want}")
    return sub, devs, subs


# LIMITS AND SUPPLY

@dataclass
class Limits:
    vce_max_mv: int
    vce_max_high_supply_mv: int
    vce_min_mv: int
    conducting_ua: int

    def ceiling_mv(self, high):
        return self.vce_max_high_supply_mv if high else self.vce_max_mv


def limits(tbl=None) -> Limits:
    tbl = tbl or table.load()
    L = tbl.limits
    return Limits(L["vce_max_mv"], L["vce_max_high_supply_mv"], L["vce_min_mv"], L["conducting_ua"])


def high_supply(vdd, corner, spec=SPEC) -> bool:
    """True when vdd is above every corner's nominal supply of the
    specification (3.465 V against 3.3 V and 3.135 V). The corner must be one
    of the specification's."""
    corners = _toml(spec).get("corner")
    if not isinstance(corners, list) or not corners:
        raise VceError(f"{spec}: line 0: no [[corner]] entries")
    names = [c.get("name") for c in corners]
    if corner not in names:
        raise VceError(f"{spec}: line 0: corner {corner!r} is not one of the "
                       f"specification's ({', '.join(map(str, names))})")
    try:
        nominal = max(float(c["vdd"]) for c in corners)
    except (KeyError, TypeError, ValueError):
        raise VceError(f"{spec}: line 0: a [[corner]] has no numeric vdd") from None
    return round(float(vdd) * 1e6) > round(nominal * 1e6)


# STATES AND FIXTURES

@dataclass
class State:
    """One state of a cell: what the deck sets, and what the operating point
    must show before its values are read: each (hi, lo, volts) says that
    v(hi) - v(lo) >= volts (top-level or hierarchical node names)."""
    name: str
    about: str
    sets: dict = field(default_factory=dict)
    confirm: list = field(default_factory=list)


def confirm_state(op, state, vdd, where=""):
    """Raise VceError unless the operating point shows the state."""
    vcc = op.v("vcc")
    if abs(vcc - float(vdd)) > 1e-3:
        raise VceError(f"{op.path}: line 0: state {state.name}{where}: v(vcc) = {vcc:.4f} V, "
                       f"not the supply {float(vdd):g} V")
    for hi, lo, volts in state.confirm:
        d = op.v(hi) - op.v(lo)
        if d < volts:
            raise VceError(f"{op.path}: line 0: state {state.name}{where} not shown: "
                           f"v({hi}) - v({lo}) = {d:.4f} V, expected >= {volts:g} V")


def _level_offset(tbl, level, side):
    text = tbl.levels[level][side]
    m = re.fullmatch(r"\s*vdd\s*(?:([+-])\s*(\d+(?:\.\d+)?))?\s*", text)
    if not m:
        raise VceError(f"{tbl.path}: levels.{level}.{side}: cannot read {text!r} as vdd +- volts")
    return 0.0 if not m.group(1) else float(m.group(1) + m.group(2))


def _pair(tbl, level):
    """A level's high and low (relative to VCC) and its swing."""
    hi = _level_offset(tbl, level, "high")
    lo = _level_offset(tbl, level, "low")
    if hi - lo <= 0:
        raise VceError(f"{tbl.path}: levels.{level}: high is not above low")
    return hi, lo, hi - lo


def xline(inst, sub, conns):
    """An instance line of SUB with its ports connected by name."""
    by = {k.lower(): v for k, v in conns.items()}
    ports = [p.lower() for p in sub.ports]
    extra = sorted(set(by) - set(ports))
    missing = [p for p in sub.ports if p.lower() not in by]
    if extra or missing:
        raise VceError(f"{sub.path}: line {sub.line}: {sub.name} ports {' '.join(sub.ports)}: "
                       f"the bench connects {' '.join(sorted(by))}")
    return f"{inst} {' '.join(by[p] for p in ports)} {sub.name}"


class Fixture:
    """How a cell is placed for its operating points: the other cells it
    needs, its states and the deck lines of one state."""
    needs: tuple = ()
    conns: dict = {}

    def states(self, tbl):
        raise NotImplementedError

    def lines(self, state, subs, tbl):
        raise NotImplementedError

    def analysis(self, state, raw):
        """The control lines that solve one state and write it to `raw`."""
        return ["op", f"write {raw}"]

    def read(self, raw):
        return oplib.read(raw)


class BiasFixture(Fixture):
    """gripe_bias_1 fed 0.5 mA from VCC into IREF, its VB loaded by one, then
    eight, gripe_efbuf_1 (A high, A_N low, at the CML levels), as in the bias_mirror
    bench."""
    needs = ("gripe_efbuf_1",)
    conns = {"IREF": "IREF", "VB": "VB", "VCC": "VCC", "VEE": "0"}

    def states(self, tbl):
        return [State("load1", "IREF = 0.5 mA, one gripe_efbuf_1 on VB", {"loads": 1}),
                State("load8", "IREF = 0.5 mA, eight gripe_efbuf_1 on VB", {"loads": 8})]

    def lines(self, state, subs, tbl):
        load = subs["gripe_efbuf_1"]
        hi = _level_offset(tbl, "cml", "high")
        lo = _level_offset(tbl, "cml", "low")
        out = ["VCC VCC 0 {vdd}", f"IREF VCC IREF DC {IREF_A:g}",
               xline("Xdut", subs["gripe_bias_1"], self.conns),
               f"VA A VCC DC {hi:g}", f"VAN A_N VCC DC {lo:g}"]
        for n in range(1, state.sets["loads"] + 1):
            out.append(xline(f"Xload{n}", load, {"A": "A", "A_N": "A_N", "Y": f"y{n}",
                                                  "Y_N": f"yn{n}", "VB": "VB", "VCC": "VCC",
                                                  "VEE": "0"}))
        out.append(".nodeset v(IREF)=1.9 v(VB)=1.1")
        return out


class EfbufFixture(Fixture):
    """gripe_efbuf_1 biased as in the library: VB from gripe_bias_1 fed 0.5 mA
    from VCC into IREF; A and A_N at the CML levels (table levels.cml), in both
    states."""
    needs = ("gripe_bias_1",)
    conns = {"A": "A", "A_N": "A_N", "Y": "Y", "Y_N": "Y_N", "VB": "VB", "VCC": "VCC", "VEE": "0"}

    def states(self, tbl):
        hi, lo, swing = _pair(tbl, "cml")
        return [State("A_high", "A = CML high, A_N = CML low", {"A": hi, "A_N": lo},
                      [("a", "a_n", 0.99 * swing), ("y", "y_n", 0.5 * swing)]),
                State("A_low", "A = CML low, A_N = CML high", {"A": lo, "A_N": hi},
                      [("a_n", "a", 0.99 * swing), ("y_n", "y", 0.5 * swing)])]

    def lines(self, state, subs, tbl):
        return ["VCC VCC 0 {vdd}", f"IREF VCC IREF DC {IREF_A:g}",
                xline("Xbias", subs["gripe_bias_1"], {"IREF": "IREF", "VB": "VB", "VCC": "VCC",
                                                      "VEE": "0"}),
                f"VA A VCC DC {state.sets['A']:g}", f"VAN A_N VCC DC {state.sets['A_N']:g}",
                xline("Xdut", subs["gripe_efbuf_1"], self.conns),
                ".nodeset v(IREF)=1.9 v(VB)=1.1"]


class ChefFixture(Fixture):
    """gripe_chef_1 in its chain: driven by a gripe_efbuf_1 whose inputs sit at
    the CML levels (table levels.cml), in both states, its outputs into a
    second gripe_efbuf_1; every tail biased by gripe_bias_1 fed 0.5 mA."""
    needs = ("gripe_efbuf_1", "gripe_bias_1")
    conns = {"A": "A", "A_N": "A_N", "Y": "Y", "Y_N": "Y_N", "VB": "VB", "VCC": "VCC", "VEE": "0"}

    def states(self, tbl):
        hi, lo, swing = _pair(tbl, "cml")
        return [State("A_high", "driver input high: A above A_N, Y above Y_N",
                      {"DA": hi, "DA_N": lo},
                      [("a", "a_n", 0.9 * swing), ("y", "y_n", 0.5 * swing)]),
                State("A_low", "driver input low: A_N above A, Y_N above Y",
                      {"DA": lo, "DA_N": hi},
                      [("a_n", "a", 0.9 * swing), ("y_n", "y", 0.5 * swing)])]

    def members(self):
        """Every cell instance of the chain, the routed slice's: (instance,
        cell, its connections), the cell under test first."""
        ef = {"VB": "VB", "VCC": "VCC", "VEE": "0"}
        return [(DUT, "gripe_chef_1", self.conns),
                ("xdrv", "gripe_efbuf_1", {"A": "DA", "A_N": "DA_N", "Y": "A", "Y_N": "A_N", **ef}),
                ("xload", "gripe_efbuf_1", {"A": "Y", "A_N": "Y_N", "Y": "LY", "Y_N": "LY_N", **ef}),
                ("xbias", "gripe_bias_1", {"IREF": "IREF", "VB": "VB", "VCC": "VCC", "VEE": "0"})]

    def lines(self, state, subs, tbl):
        return ["VCC VCC 0 {vdd}", f"IREF VCC IREF DC {IREF_A:g}",
                f"VDA DA VCC DC {state.sets['DA']:g}", f"VDAN DA_N VCC DC {state.sets['DA_N']:g}",
                *(xline(inst, subs[cell], conns) for inst, cell, conns in self.members()),
                ".nodeset v(IREF)=1.9 v(VB)=1.1"]


def pwl(events, stop_ps, edge_ps):
    """A PWL source through (time in ps, volts) events, each change a ramp of
    edge_ps; the last value held to stop_ps."""
    points = [(0.0, events[0][1])]
    for t, volts in events[1:]:
        points += [(t, points[-1][1]), (t + edge_ps, volts)]
    points.append((stop_ps, points[-1][1]))
    return "PWL(" + " ".join(f"{t:g}p {v:g}" for t, v in points) + ")"


class DlatchFixture(Fixture):
    """gripe_dlatch_1 with CLK and CLK_N driven with exactly the table's `ef`
    pair (the level of its clock pins) through 50 ohm a side, D and D_N with
    exactly the `cml` pair, VB from gripe_bias_1 fed 0.5 mA. A held latch has
    no operating point of its own, so each state is written by a clock edge in a transient and read at its
    end: transparent with D opposite, hold, D to the value, the writing edge
    to transparent, then for a hold state the edge back to hold and D equal
    or opposite."""
    needs = ("gripe_bias_1",)
    conns = {"D": "D", "D_N": "D_N", "CLK": "CLK", "CLK_N": "CLK_N", "Q": "Q", "Q_N": "Q_N",
             "VB": "VB", "VCC": "VCC", "VEE": "0"}
    EDGE_PS = 20
    # The clock pair comes from a source of 50 ohm a side, about an EF buffer
    # output's. Straight from ideal sources, the schematic's q1_hold_d1 at tt
    # 3.465 V stopped at its hold edge on a time step too small.
    CLOCK_SOURCE_OHM = 50
    STEP_PS = 50           # time step limit of the whole transient
    # A device that takes the 3 mA tail warms for tens of ns after its edge
    # (rth x cth is about 5 ns at Nx = 1), and its VCE falls by about 10 mV as
    # it does: every state is held 80 ns after its last edge, and only the
    # last 2 ns are saved and must be settled.
    HOLD_NS = 80
    SAVED_NS = 2
    SETTLED_UV = 50        # greatest change of a VCE over the saved points

    def states(self, tbl):
        _, _, swing = _pair(tbl, "cml")
        _, _, clock_swing = _pair(tbl, "ef")
        out = []
        for value in (1, 0):
            q = ("q", "q_n") if value else ("q_n", "q")
            d = ("d", "d_n") if value else ("d_n", "d")
            written = {"value": value,
                       "clock": [(0, 1), (200, 0), (600, 1)],
                       "data": [(0, 1 - value), (400, value)]}
            out.append(State(f"q{value}_transparent",
                             f"Q = {value} written by the clock edge to transparent, D = {value}",
                             written, [(*q, 0.5 * swing), ("clk", "clk_n", 0.99 * clock_swing),
                                       (*d, 0.99 * swing)]))
            for same in (True, False):
                dv = value if same else 1 - value
                data = written["data"] + ([] if same else [(1000, dv)])
                out.append(State(f"q{value}_hold_d{dv}",
                                 f"Q = {value} written by a clock edge, then held with D = {dv}",
                                 {"value": value, "clock": written["clock"] + [(800, 0)],
                                  "data": data},
                                 [(*q, 0.5 * swing), ("clk_n", "clk", 0.99 * clock_swing),
                                  (*(d if same else d[::-1]), 0.99 * swing)]))
        return out

    def stop_ps(self, state):
        last = max(t for t, _ in state.sets["clock"] + state.sets["data"])
        return last + self.EDGE_PS + self.HOLD_NS * 1000

    def lines(self, state, subs, tbl):
        stop = self.stop_ps(state)

        def level(events, up, pair):
            hi, lo, _ = pair
            return [(t, hi if bool(v) == up else lo) for t, v in events]
        clock, data = state.sets["clock"], state.sets["data"]
        ef, cml = _pair(tbl, "ef"), _pair(tbl, "cml")
        rails = {"VB": "VB", "VCC": "VCC", "VEE": "0"}
        return ["VCC VCC 0 {vdd}", f"IREF VCC IREF DC {IREF_A:g}",
                xline("Xbias", subs["gripe_bias_1"], {"IREF": "IREF", **rails}),
                f"VCK ck VCC {pwl(level(clock, True, ef), stop, self.EDGE_PS)}",
                f"VCK_N ck_n VCC {pwl(level(clock, False, ef), stop, self.EDGE_PS)}",
                f"RCK ck CLK {self.CLOCK_SOURCE_OHM:g}",
                f"RCK_N ck_n CLK_N {self.CLOCK_SOURCE_OHM:g}",
                f"VD D VCC {pwl(level(data, True, cml), stop, self.EDGE_PS)}",
                f"VD_N D_N VCC {pwl(level(data, False, cml), stop, self.EDGE_PS)}",
                xline("Xdut", subs["gripe_dlatch_1"], self.conns),
                ".nodeset v(IREF)=1.9 v(VB)=1.1"]

    def analysis(self, state, raw):
        stop = self.stop_ps(state)
        return [f"tran {self.STEP_PS}p {stop}p {stop - self.SAVED_NS * 1000}p {self.STEP_PS}p",
                f"write {raw}"]

    def read(self, raw):
        return oplib.read_tran(raw).without_short_end(self.STEP_PS * 1e-12 / 2)


def confirm_settled(tran, state, parts, settled_uv):
    """Raise VceError unless the VCE of every device of every part moves by
    at most settled_uv over the saved points of a transient."""
    for inst, _, msub, mdevs, conns in parts:
        for d in mdevs:
            c = tran.v_series(top_node(d.c, msub, conns, inst))
            e = tran.v_series(top_node(d.e, msub, conns, inst))
            vce = [a - b for a, b in zip(c, e)]
            moved = max(vce) - min(vce)
            if round(moved * 1e6) > settled_uv:
                name = d.name if inst == DUT else f"{inst}.{d.name}"
                raise VceError(f"{tran.path}: line 0: state {state.name} not settled: VCE of "
                               f"{name} moves {moved * 1e3:.3f} mV over the last "
                               f"{(tran.times[-1] - tran.times[0]) * 1e9:.3g} ns, more than "
                               f"{settled_uv} uV")


FIXTURES = {"gripe_bias_1": BiasFixture(), "gripe_efbuf_1": EfbufFixture(),
            "gripe_chef_1": ChefFixture(), "gripe_dlatch_1": DlatchFixture()}


# JUDGING

def top_node(node, sub, conns, inst=DUT):
    """The operating point's name of a node of the cell's subcircuit."""
    by = {k.lower(): v for k, v in conns.items()}
    n = node.lower()
    if n in (p.lower() for p in sub.ports):
        return by[n].lower()
    if n in ("0", "gnd"):
        return "0"
    return f"{inst}.{n}"


@dataclass
class Row:
    device: str
    nets: str
    vce: float
    ic: float
    state: str
    corner: str
    verdict: str


def judge(devs, sub, conns, ops, lim: Limits, corner, high, inst=DUT):
    """Rows of every device of one instance (`inst`) at every (state, op);
    the worst VCE over all and the least over conducting devices (None when
    none conducts). Devices of an instance other than the cell under test are
    named INSTANCE.DEVICE."""
    ceil = lim.ceiling_mv(high)
    rows = []
    for state, op in ops:
        for d in devs:
            # The nodes of the device's own line, not the labelled nets: in an
            # extracted netlist a wire resistance lies between them.
            vce = op.v(top_node(d.c, sub, conns, inst)) - op.v(top_node(d.e, sub, conns, inst))
            ic = op.ic(f"{inst}.{d.name}")
            uv = round(vce * 1e6)
            on = round(ic * 1e9) >= lim.conducting_ua * 1000
            if uv > ceil * 1000:
                verdict = f"FLAG over {ceil / 1000:g} V"
            elif on and uv < lim.vce_min_mv * 1000:
                verdict = f"FLAG under {lim.vce_min_mv / 1000:g} V"
            else:
                verdict = "ok" if on else "ok (off)"
            name = d.name if inst == DUT else f"{inst}.{d.name}"
            rows.append(Row(name, f"c={d.c} b={d.b} e={d.e}", vce, ic, state.name, corner, verdict))
    vmax = max(r.vce for r in rows)
    on = [r.vce for r in rows if round(r.ic * 1e9) >= lim.conducting_ua * 1000]
    return rows, vmax, (min(on) if on else None)


def chain_worst(figures):
    """The greatest VCE and the least conducting VCE over the members of a
    chain, from each member's (greatest, least)."""
    figures = list(figures)
    return max(hi for hi, _ in figures), min(lo for _, lo in figures)


def write_table(rows, path):
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["device", "nets", "vce_v", "ic_ua", "state", "corner", "verdict"])
        for r in rows:
            w.writerow([r.device, r.nets, f"{r.vce:.4f}", f"{r.ic * 1e6:.2f}", r.state,
                        r.corner, r.verdict])


def format_rows(rows):
    out = []
    for r in rows:
        out.append(f"  {r.device:<6} {r.nets:<44} VCE {r.vce:7.4f} V  IC {r.ic * 1e6:8.2f} uA  "
                   f"{r.state:<7} {r.corner}  {r.verdict}")
    return out


# RUNNING

# A log line that voids the run. 'Warning: singular matrix' during dynamic gmin
# stepping is not one: at 125 C the stepping goes on and completes; a failed
# operating point says 'failed' or 'aborted', and the raw file is read strictly.
# A failed gmin stepping is one only if no later stepping completes: ngspice
# goes on from dynamic to true gmin stepping, then to source stepping.
_FAIL = re.compile(r"\berror\b|aborted|failed|no convergence|timestep too small|iteration limit", re.I)
_STEP_FAILED = re.compile(r"gmin stepping failed|source stepping failed", re.I)
_STEP_DONE = re.compile(r"stepping completed", re.I)


def log_failure(lines):
    """The first line of an ngspice log that voids the run, with its number;
    None if there is none."""
    for k, line in enumerate(lines, 1):
        if not _FAIL.search(line):
            continue
        if _STEP_FAILED.search(line) and any(_STEP_DONE.search(l) for l in lines[k:]):
            continue
        return k, line
    return None


def run_state(cell, fx, state, subs, tbl, header, netlist, rundir, devs, saves_of=None):
    """Write and run one state's deck; return its operating point. saves_of:
    (instance, devices) whose collector currents are saved (default: the
    cell under test's)."""
    stem = f"vce_{cell}_{state.name}"
    raw = rundir / f"{stem}.raw"
    log = rundir / f"{stem}.log"
    for p in (raw, log):
        if p.exists():
            p.unlink()
    saves_of = saves_of or [(DUT, devs)]
    saves = " ".join(f"@q.{i}.{d.name.lower()}.qnpn13g2[ic]" for i, ds in saves_of for d in ds)
    deck = [f"vce {cell} state {state.name}: {state.about}",
            f".include {header}", f".include {netlist}",
            *fx.lines(state, subs, tbl),
            ".control", "set num_threads=1", "set filetype=ascii", f"save all {saves}",
            *fx.analysis(state, raw.name), ".endc", ".end"]
    sp = rundir / f"{stem}.sp"
    sp.write_text("\n".join(deck) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT)
    if not env.get("SPICE_USERINIT_DIR"):
        if not env.get("PDK_ROOT"):
            raise VceError(f"{sp}: line 0: PDK_ROOT is not set (the kit's .spiceinit is read "
                           "from it)")
        init = Path(env["PDK_ROOT"]) / KIT / "libs.tech/ngspice/.spiceinit"
        if not init.is_file():
            raise VceError(f"{init}: line 0: the kit's .spiceinit is missing")
        shutil.copy(init, rundir / ".spiceinit")
        env["SPICE_USERINIT_DIR"] = str(rundir)
    if not shutil.which("ngspice"):
        raise VceError(f"{sp}: line 0: ngspice is not on PATH")
    try:
        p = subprocess.run(["ngspice", "-b", sp.name], cwd=rundir, env=env, capture_output=True,
                           text=True, timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise VceError(f"{sp}: line 0: ngspice ran over {NGSPICE_MINUTES} minutes") from None
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise VceError(f"{log}: line 0: ngspice exited with {p.returncode}")
    bad = log_failure((p.stdout + p.stderr).splitlines())
    if bad:
        raise VceError(f"{log}: line {bad[0]}: {bad[1].strip()[:80]}")
    if not raw.is_file():
        raise VceError(f"{log}: line 0: ngspice wrote no operating point {raw.name}")
    return fx.read(raw)


def run(cell, netlist, header, rundir, vdd, corner, out=print, chain=False):
    """The whole check for one cell at one corner and supply; returns
    (rows, vce_max_v, vce_min_v). With chain, every device of every cell of
    the fixture's chain is judged (the routed slice's operating point)."""
    tbl = table.load()
    fx = FIXTURES.get(cell)
    if fx is None:
        raise VceError(f"{CONFIG}: line 0: no VCE fixture for cell {cell} "
                       f"(fixtures: {', '.join(FIXTURES)})")
    netlist, header, rundir = Path(netlist).resolve(), Path(header).resolve(), Path(rundir).resolve()
    if not header.is_file():
        raise VceError(f"{header}: line 0: the model header is missing")
    rundir.mkdir(parents=True, exist_ok=True)
    sub, devs, subs = cell_devices(netlist, cell, schematic_path(cell))
    for need in fx.needs:
        if need not in subs:
            raise VceError(f"{netlist}: line 0: the bench needs {need} beside {cell} "
                           "(bench cell = [...] names both)")
    lim = limits(tbl)
    high = high_supply(vdd, corner)
    label = f"{corner} {float(vdd):g} V"
    members = [(DUT, cell, fx.conns)]
    if chain:
        if not hasattr(fx, "members"):
            raise VceError(f"{CONFIG}: line 0: the fixture of {cell} is no chain")
        members = fx.members()
    parts = []
    for inst, mcell, conns in members:
        msub, mdevs, _ = (sub, devs, subs) if inst == DUT else \
            cell_devices(netlist, mcell, schematic_path(mcell))
        parts.append((inst, mcell, msub, mdevs, conns))
    ops = []
    for st in fx.states(tbl):
        o = run_state(cell, fx, st, subs, tbl, header, netlist, rundir, devs,
                      [(p[0], p[3]) for p in parts])
        confirm_state(o, st, vdd)
        if isinstance(o, oplib.Tran):
            confirm_settled(o, st, parts, fx.SETTLED_UV)
        ops.append((st, o))
    rows, figures = [], []
    for inst, mcell, msub, mdevs, conns in parts:
        r, hi, lo = judge(mdevs, msub, conns, ops, lim, label, high, inst)
        if lo is None:
            raise VceError(f"{netlist}: line {msub.line}: no npn13G2 of {mcell} ({inst}) conducts "
                           f"(IC >= {lim.conducting_ua} uA) in any state")
        rows += r
        figures.append((hi, lo))
    vmax, vmin = chain_worst(figures)
    what = f"{cell}_chain" if chain else cell
    write_table(rows, rundir / f"vce_{what}.csv")
    flagged = [r for r in rows if r.verdict.startswith("FLAG")]
    out(f"VCE of every npn13G2 of {what} at {label} (ceiling {lim.ceiling_mv(high) / 1000:g} V, "
        f"floor {lim.vce_min_mv / 1000:g} V at IC >= {lim.conducting_ua} uA); "
        f"table {rundir / f'vce_{what}.csv'}")
    for line in format_rows(rows):
        out(line)
    out(f"flagged: {len(flagged)} of {len(rows)}")
    out(f"vce_max_v = {vmax:.4f}")
    out(f"vce_min_v = {vmin:.4f}")
    return rows, vmax, vmin


# COMMAND LINE

# A bench command's inputs, each by default from sign-off's variable.
BENCH_INPUTS = (("netlist", "SIGNOFF_NETLIST"), ("header", "SIGNOFF_HEADER"), ("dir", "SIGNOFF_DIR"),
                ("vdd", "SIGNOFF_VDD"), ("corner", "SIGNOFF_CORNER"))


def bench_options(ap):
    for opt, env in BENCH_INPUTS:
        ap.add_argument(f"--{opt}", default=os.environ.get(env))


def bench_supply(a):
    """The supply of parsed bench options; VceError names an input that is
    missing or a supply that is no number."""
    for opt, env in BENCH_INPUTS:
        if not getattr(a, opt):
            raise VceError(f"(arguments): line 0: no --{opt} and no ${env}")
    try:
        return float(a.vdd)
    except ValueError:
        raise VceError(f"(arguments): line 0: supply {a.vdd!r} is not a number") from None


# Exit 0 when the check ran, whatever it flagged: the specification's rows
# judge the printed figures. Exit 2 when it cannot run.
def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m gripe.spice.vce",
                                 description="VCE of every npn13G2 of a cell at its operating points")
    ap.add_argument("cell")
    ap.add_argument("--chain", action="store_true",
                    help="judge every cell of the fixture's chain, not the cell alone")
    bench_options(ap)
    a = ap.parse_args(argv)
    try:
        vdd = bench_supply(a)
        run(a.cell, a.netlist, a.header, a.dir, vdd, a.corner, chain=a.chain)
    except (VceError, oplib.OpError, table.TableError) as e:
        print(f"vce: cannot run: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

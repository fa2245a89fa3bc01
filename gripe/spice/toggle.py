"""The latch's toggle bench: two gripe_dlatch_1 as a divide-by-two, clocked
through a gripe_efbuf_1, searched for the highest input clock at which the
output divides and keeps its swing."""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from gripe import table
from gripe.spice import characterise as char
from gripe.spice import vce

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "signoff" / "gripe.limits.toml"
SWING_ROW = "dlatch_swing"
IREF_A = 0.5e-3
STEPS_PER_CYCLE = 50       # time step limit, a share of the input clock period
PERIOD_TOLERANCE = 0.2     # of one input clock period, for every interval between crossings
SUPPLY_TOLERANCE_V = 1e-3

# The divider's operating point is its balanced, metastable point (both
# latches at Q = Q_N): a 2 ps pulse of 0.5 mA from Q2 into Q2_N starts it
# at once, rather than after a count of cycles that depends on round-off.
KICK = "IKICK q2 q2_n PULSE(0 0.5m 0 1p 1p 2p 1)"


class ToggleError(Exception):
    """The bench cannot decide; str() is one line naming the file and the cause."""


# SETTINGS

@dataclass
class Settings:
    settle_cycles: int
    judged_cycles: int
    search_ghz: tuple
    swing_ghz: float
    bisection_steps: int
    swing_min: float


def swing_limit(spec=SPEC) -> float:
    """The least swing of the specification's dlatch_swing row, in Vppd."""
    try:
        rows = char._toml(spec).get("spec", [])
    except char.CharError as e:
        raise ToggleError(str(e)) from None
    row = next((r for r in rows if isinstance(r, dict) and r.get("name") == SWING_ROW), None)
    if row is None:
        raise ToggleError(f"{spec}: no [[spec]] row named {SWING_ROW}")
    if row.get("figure") != "dlatch_toggle.swing_vppd" or row.get("unit") != "Vppd":
        raise ToggleError(f"{spec}: row {SWING_ROW} is not dlatch_toggle.swing_vppd in Vppd")
    value = row.get("min")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise ToggleError(f"{spec}: row {SWING_ROW} has no positive min")
    return float(value)


def settings(tbl, spec=SPEC) -> Settings:
    runs = tbl.runs
    toggle = runs["toggle"]
    search = toggle["search_ghz"]
    if len(search) != 2 or not search[0] < search[1]:
        raise ToggleError(f"{tbl.path}: runs.toggle.search_ghz: expected [low, high] with "
                          f"low < high, got {search!r}")
    if toggle["judged_cycles"] % 2:
        raise ToggleError(f"{tbl.path}: runs.toggle.judged_cycles: {toggle['judged_cycles']} "
                          "is odd (whole output periods of two input cycles are judged)")
    return Settings(toggle["settle_cycles"], toggle["judged_cycles"], tuple(map(float, search)),
                    float(toggle["swing_ghz"]), runs["bisection_steps"], swing_limit(spec))


def clock_source(tbl):
    """Centre and amplitude of the sine clock about VCC, from levels.cml."""
    high = tbl.level_offset("cml", "high")
    low = tbl.level_offset("cml", "low")
    if not high > low:
        raise ToggleError(f"{tbl.path}: levels.cml: high is not above low")
    return (high + low) / 2, (high - low) / 2


# DECK

def instances(subs):
    """The instance lines of the divider, each cell's ports connected by name
    (an extracted netlist may order them otherwise than the schematic)."""
    supply = {"VB": "VB", "VCC": "VCC", "VEE": "0"}
    members = [("Xbias", "gripe_bias_1", {"IREF": "IREF", **supply}),
               ("Xclk", "gripe_efbuf_1", {"A": "ck", "A_N": "ck_n", "Y": "clk", "Y_N": "clk_n",
                                          **supply}),
               ("Xl1", "gripe_dlatch_1", {"D": "q2_n", "D_N": "q2", "CLK": "clk", "CLK_N": "clk_n",
                                          "Q": "q1", "Q_N": "q1_n", **supply}),
               ("Xl2", "gripe_dlatch_1", {"D": "q1", "D_N": "q1_n", "CLK": "clk_n", "CLK_N": "clk",
                                          "Q": "q2", "Q_N": "q2_n", **supply}),
               ("Xout", "gripe_efbuf_1", {"A": "q2", "A_N": "q2_n", "Y": "y", "Y_N": "y_n",
                                          **supply})]
    out = []
    for inst, cell, conns in members:
        if cell not in subs:
            raise ToggleError(f"the netlist holds no .subckt {cell} (bench cell = [...] names it)")
        try:
            out.append(vce.xline(inst, subs[cell], conns))
        except vce.VceError as e:
            raise ToggleError(str(e)) from None
    return out


def deck(freq_hz, netlist, header, tbl, st: Settings, data, subs):
    """A divide-by-two run at one input clock: VB from gripe_bias_1, the clock
    into a gripe_efbuf_1, latch 1 on CLK and latch 2 on CLK_N, latch 2's
    outputs fed back crossed and loaded by a gripe_efbuf_1."""
    centre, amplitude = clock_source(tbl)
    period = 1 / freq_hz
    step = period / STEPS_PER_CYCLE
    # one step past the judged cycles, so that the last point covers them
    stop = (st.settle_cycles + st.judged_cycles + 1 / STEPS_PER_CYCLE) * period
    return [f"gripe_dlatch_1 divide-by-two at a {freq_hz / 1e9:.6g} GHz clock",
            f".include {header}", f".include {netlist}",
            "VCC VCC 0 {vdd}", f"IREF VCC IREF DC {IREF_A:g}",
            # the clock starts at its peak: latch 1 transparent, latch 2 holding
            f"VCK ck VCC SIN({centre:.6g} {amplitude:.6g} {freq_hz:.9g} 0 0 90)",
            f"VCK_N ck_n VCC SIN({centre:.6g} {amplitude:.6g} {freq_hz:.9g} 0 0 270)",
            *instances(subs),
            KICK,
            ".nodeset v(IREF)=1.9 v(VB)=1.1",
            char.TRAN_OPTIONS,
            ".control", "set num_threads=1", "set wr_singlescale",
            "save v(q2) v(q2_n) v(VCC)",
            f"tran {step:.9g} {stop:.9g} 0 {step:.9g}",
            "let vout = v(q2) - v(q2_n)",
            "let vcc = v(VCC)",
            f"wrdata {data} vout vcc",
            "quit", ".endc", ".end"]


# JUDGE

@dataclass
class Verdict:
    freq_ghz: float
    timed: bool         # one crossing each input period over the judged cycles
    swing: float        # least max - min over the judged output periods, Vppd
    divides: bool       # timed and swing at least the limit
    why: str


def crossings(times, values, start, stop):
    """Every time in [start, stop] at which the waveform changes sign, a
    sample at zero counting as positive; linear between samples."""
    out = []
    for k in range(1, len(times)):
        t0, t1 = times[k - 1], times[k]
        if t1 < start or t0 > stop:
            continue
        v0, v1 = values[k - 1], values[k]
        if (v0 >= 0) == (v1 >= 0):
            continue
        t = t0 - v0 * (t1 - t0) / (v1 - v0)
        if start <= t <= stop:
            out.append(t)
    return out


def judge(times, vout, freq_hz, st: Settings, where="") -> Verdict:
    """Whether the differential output divides the clock by two over the
    judged cycles, and its least swing over the judged output periods."""
    period = 1 / freq_hz
    start = st.settle_cycles * period
    stop = (st.settle_cycles + st.judged_cycles) * period
    if not times or times[0] > start or times[-1] < stop * (1 - 1e-9):
        span = f"{times[0]:.4g}..{times[-1]:.4g} s" if times else "nothing"
        raise ToggleError(f"{where}: the data cover {span}, not the judged "
                          f"{start:.4g}..{stop:.4g} s")
    ghz = freq_hz / 1e9

    swings = []
    for k in range(st.judged_cycles // 2):
        a, b = start + 2 * k * period, start + 2 * (k + 1) * period
        window = [v for t, v in zip(times, vout) if a <= t <= b]
        if len(window) < 2:
            raise ToggleError(f"{where}: output period {k + 1} holds {len(window)} samples")
        swings.append(max(window) - min(window))
    swing = min(swings)

    cross = crossings(times, vout, start, stop)
    tol = PERIOD_TOLERANCE * period
    why = ""
    if len(cross) < 2:
        why = f"{len(cross)} zero crossings in {st.judged_cycles} clock periods"
    elif cross[0] - start > period + tol:
        why = f"no crossing in the first {(cross[0] - start) / period:.2f} clock periods"
    elif stop - cross[-1] > period + tol:
        why = f"no crossing in the last {(stop - cross[-1]) / period:.2f} clock periods"
    else:
        for a, b in zip(cross, cross[1:]):
            if abs(b - a - period) > tol:
                why = (f"crossings at {a * 1e12:.2f} and {b * 1e12:.2f} ps are "
                       f"{(b - a) / period:.2f} clock periods apart")
                break
    timed = not why
    if timed and swing < st.swing_min:
        why = f"swing {swing:.4f} Vppd under {st.swing_min:g}"
    return Verdict(ghz, timed, swing, not why, why or "divides")


# RUNNING

def read_run(data, vdd):
    """Time and differential output of one run's wrdata file; the supply must
    be the one asked for."""
    try:
        w = char.read_wrdata(data, ["vout", "vcc"])
    except char.CharError as e:
        raise ToggleError(str(e)) from None
    bad = next((v for v in w["vcc"] if abs(v - vdd) > SUPPLY_TOLERANCE_V), None)
    if bad is not None:
        raise ToggleError(f"{data}: v(VCC) = {bad:.4f} V, not the supply {vdd:g} V")
    return w["time"], w["vout"]


class Bench:
    """One netlist at one corner: runs the divider at a clock and judges it."""

    def __init__(self, netlist, header, rundir, vdd, tbl=None, spec=SPEC, out=print):
        self.tbl = tbl or table.load()
        self.st = settings(self.tbl, spec)
        self.rundir = Path(rundir).resolve()
        self.header = Path(header).resolve()
        self.vdd = float(vdd)
        self.out = out
        if not self.header.is_file():
            raise ToggleError(f"{self.header}: the model header is missing")
        self.rundir.mkdir(parents=True, exist_ok=True)
        self.netlist = self.rundir / "cells_floored.spice"
        try:
            self.subs = vce.read_netlist(Path(netlist).resolve())
            char.floored(Path(netlist).resolve(), self.netlist)
        except (vce.VceError, char.CharError) as e:
            raise ToggleError(str(e)) from None
        instances(self.subs)
        self.count = 0

    def run(self, freq_ghz) -> Verdict:
        self.count += 1
        folder = self.rundir / f"run{self.count:02d}_{freq_ghz:.4f}ghz"
        folder.mkdir(parents=True, exist_ok=True)
        data = folder / "vout.txt"
        sp = folder / "run.sp"
        for p in (data, sp.with_suffix(".log")):
            if p.exists():
                p.unlink()
        sp.write_text("\n".join(deck(freq_ghz * 1e9, self.netlist, self.header, self.tbl,
                                     self.st, data.name, self.subs)) + "\n")
        try:
            char.run_ngspice(sp)
        except char.CharError as e:
            raise ToggleError(str(e)) from None
        times, vout = read_run(data, self.vdd)
        v = judge(times, vout, freq_ghz * 1e9, self.st, str(data))
        self.out(f"  {freq_ghz:9.4f} GHz  {'pass' if v.divides else 'fail'}  "
                 f"swing {v.swing:.4f} Vppd  {v.why}")
        return v


def fmax(run, st: Settings):
    """The highest passing clock in GHz: the bracket, then a bisection on a
    log scale. run(ghz) returns a Verdict."""
    low, high = st.search_ghz
    if not run(low).divides:
        raise ToggleError(f"the divider fails at the bottom of the search, {low:g} GHz: "
                          "no passing clock to start from")
    if run(high).divides:
        raise ToggleError(f"the divider passes at the top of the search, {high:g} GHz: "
                          "its highest clock is above the range")
    for _ in range(st.bisection_steps):
        mid = math.sqrt(low * high)
        if run(mid).divides:
            low = mid
        else:
            high = mid
    return low


def measure(bench: Bench):
    """(fmax_ghz, swing_vppd) of one netlist at one corner."""
    st = bench.st
    top = fmax(bench.run, st)
    at = bench.run(st.swing_ghz)
    if not at.timed:
        raise ToggleError(f"the divider does not divide at the swing's clock, "
                          f"{st.swing_ghz:g} GHz ({at.why}): no swing to report")
    return top, at.swing


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m gripe.spice.toggle",
                                 description="highest clock of two gripe_dlatch_1 as a "
                                             "divide-by-two, and their swing")
    vce.bench_options(ap)
    a = ap.parse_args(argv)
    try:
        try:
            vdd = vce.bench_supply(a)
        except vce.VceError as e:
            raise ToggleError(str(e)) from None
        bench = Bench(a.netlist, a.header, a.dir, vdd)
        print(f"divide-by-two of gripe_dlatch_1 at {a.corner} {vdd:g} V, "
              f"swing at least {bench.st.swing_min:g} Vppd")
        top, swing = measure(bench)
    except (ToggleError, table.TableError) as e:
        print(f"toggle: cannot decide: {e}", file=sys.stderr)
        return 2
    print(f"fmax_ghz = {top:.2f}")
    print(f"swing_vppd = {swing:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

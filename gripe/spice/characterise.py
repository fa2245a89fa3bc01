"""Liberty of the GRIPE cells from ngspice on the netlists that `signoff
extract` writes (build/extracted/CELL.spice), at each corner of the
specification."""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from gripe import table
from gripe.spice.vce import log_failure
from gripe.views import liberty as lib

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "gripe.toml"
SPEC = ROOT / "signoff" / "gripe.limits.toml"
KIT = "ihp-sg13g2"
NGSPICE_MINUTES = 10

# What each cell is: a differential buffer (Y follows A), the bias cell, a filler
KINDS = {"gripe_bias_1": "bias", "gripe_efbuf_1": "buffer", "gripe_chef_1": "buffer",
         "gripe_fill_1": "filler", "gripe_fill_2": "filler", "gripe_fill_4": "filler",
         "gripe_fill_8": "filler"}
BIAS_CELL = "gripe_bias_1"
IREF_A = 0.5e-3
AC_HZ = 1e9
# From 0.1 to 10 GHz the beta-helper loop makes IREF look inductive (at 1 GHz
# its capacitance reads -2.4 fF at tt), so IREF's is taken above that band.
IREF_AC_HZ = 1e11

# Sign-off's arcs decks raise wire resistances under 0.05 ohm to 0.05 ohm and
# use these solver settings; the tables use the same, so that a table point and
# its re-simulation agree to well under the arc tolerance.
R_FLOOR = 0.05
TRAN_OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=3.3e-09"
SETTLE_S = 2e-9
LEAD_S = 40e-12


class CharError(Exception):
    """The characterisation cannot run or a cell misses its levels; str() is
    one line naming the file and the cause."""


# CORNERS AND HEADER

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def _toml(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except OSError as e:
        raise CharError(f"{path}: cannot read: {e.strerror}") from None
    except tomllib.TOMLDecodeError as e:
        raise CharError(f"{path}: garbled TOML: {e}") from None


def corners(spec=SPEC) -> dict:
    out = {}
    for c in _toml(spec).get("corner", []):
        try:
            out[c["name"]] = Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]),
                                    c.get("res", "typ"), c.get("cap", "typ"), c.get("hbt", "typ"))
        except (KeyError, TypeError, ValueError):
            raise CharError(f"{spec}: a [[corner]] lacks name, process, vdd or temp") from None
    if not out:
        raise CharError(f"{spec}: no [[corner]] entries")
    return out


def header(corner: Corner, pdk_root=None) -> str:
    """The kit's model sections of a corner, as sign-off's decks load them."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharError("(environment): PDK_ROOT is not set")
    models = Path(pdk_root) / KIT / "libs.tech/ngspice/models"
    p = corner.process
    lines = [f"* {corner.name}",
             f".lib {models}/cornerMOSlv.lib mos_{p}",
             f".lib {models}/cornerMOShv.lib mos_{p}",
             f".lib {models}/cornerRES.lib res_{corner.res}",
             f".lib {models}/cornerCAP.lib cap_{corner.cap}",
             f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
             f".lib {models}/cornerDIO.lib dio_{p}",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def fixture(cell, config=CONFIG) -> str:
    """The SPICE lines that sign-off puts around the cell (its `fixture`)."""
    for c in _toml(config).get("cell", []):
        if c.get("name") == cell:
            return c.get("fixture", "")
    raise CharError(f"{config}: no [[cell]] named {cell}")


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE number with its scale suffix (1m, 2.5k, 3meg); None for an
    expression or a parameter."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                     text.strip().lower())
    if not m:
        return None
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def floored(src: Path, dst: Path):
    """The netlist with every resistance under R_FLOOR raised to it."""
    try:
        text = src.read_text()
    except OSError as e:
        raise CharError(f"{src}: cannot read: {e.strerror}") from None
    out = []
    for line in text.splitlines():
        t = line.split()
        if len(t) == 4 and t[0][0] in "Rr":
            value = spice_number(t[3])
            if value is not None and value < R_FLOOR:
                line = f"{t[0]} {t[1]} {t[2]} {R_FLOOR:g}"
        out.append(line)
    dst.write_text("\n".join(out) + "\n")


# LEVELS

@dataclass
class Levels:
    """Volts of an input's drive and an output's bounds at one supply."""
    low: float
    high: float


def pin_levels(tbl, cell, vdd) -> dict:
    c = tbl.cell(cell)
    out = {}
    for pin, name in c["levels"].items():
        if name == "bias":
            continue
        out[pin] = Levels(vdd + tbl.level_offset(name, "low"), vdd + tbl.level_offset(name, "high"))
    return out


def check_levels(cell, corner, settled, levels) -> list:
    """Findings of settled outputs against their level: each entry of
    `settled` is (state, pin, expected logic value, volts)."""
    bad = []
    for state, pin, value, v in settled:
        lv = levels[pin]
        if value and v < lv.high - 1e-6:
            bad.append(f"{cell} {corner} {state}: {pin} = 1 settles at {v:.4f} V, under the level's "
                       f"high {lv.high:.4f} V")
        if not value and v > lv.low + 1e-6:
            bad.append(f"{cell} {corner} {state}: {pin} = 0 settles at {v:.4f} V, above the level's "
                       f"low {lv.low:.4f} V")
    return bad


# WAVEFORMS

def crossing(times, values, level, after=0.0):
    """The first time after `after` at which the waveform crosses `level`,
    interpolated linearly; None if it never does."""
    for k in range(1, len(times)):
        t0, t1 = times[k - 1], times[k]
        if t1 <= after:
            continue
        v0, v1 = values[k - 1], values[k]
        if (v0 - level) * (v1 - level) <= 0 and v0 != v1:
            t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if t >= after:
                return t
    return None


@dataclass
class Edge:
    delay: float        # s, output 50 % after the inputs' common 50 %
    slew: float         # s, 20 to 80 % of the output's own settled swing
    start: float        # V, settled before
    end: float          # V, settled after


def measure_edge(times, vin, vout, lower=0.2, upper=0.8):
    """Delay and slew of one output edge; thresholds are shares of the
    output's settled swing, from its first to its last value."""
    t50_in = crossing(times, vin, (vin[0] + vin[-1]) / 2)
    if t50_in is None:
        raise CharError("the input never crosses its 50 % point")
    v0, v1 = vout[0], vout[-1]
    if abs(v1 - v0) < 1e-3:
        raise CharError(f"the output does not switch ({v0:.4f} V to {v1:.4f} V)")
    at = lambda share: crossing(times, vout, v0 + share * (v1 - v0))
    t50, tlo, thi = at(0.5), at(lower), at(upper)
    if None in (t50, tlo, thi):
        raise CharError("the output does not cross its thresholds")
    return Edge(t50 - t50_in, thi - tlo, v0, v1)


def input_charge(times, current, t_switch):
    """Charge moved by an input source over its edge, less its standing
    current before and after the switching time."""
    i0, i1 = current[0], current[-1]
    q = 0.0
    for k in range(1, len(times)):
        t0, t1 = times[k - 1], times[k]
        base0 = i0 if t0 < t_switch else i1
        base1 = i0 if t1 < t_switch else i1
        q += 0.5 * ((current[k - 1] - base0) + (current[k] - base1)) * (t1 - t0)
    return abs(q)


def read_wrdata(path, columns):
    """Rows of an ngspice `wrdata` file written with wr_singlescale: time and
    the saved vectors, as a dict of lists."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise CharError(f"{path}: ngspice wrote no data") from None
    cols = {c: [] for c in ["time", *columns]}
    for k, line in enumerate(text.splitlines(), 1):
        t = line.split()
        if not t:
            continue
        if len(t) != len(cols):
            raise CharError(f"{path}: line {k}: {len(t)} columns, expected {len(cols)}")
        try:
            vals = [float(x) for x in t]
        except ValueError:
            raise CharError(f"{path}: line {k}: not a number") from None
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise CharError(f"{path}: line {k}: NaN or infinite")
        if cols["time"] and vals[0] <= cols["time"][-1]:
            raise CharError(f"{path}: line {k}: time does not increase")
        for c, v in zip(cols, vals):
            cols[c].append(v)
    if len(cols["time"]) < 3:
        raise CharError(f"{path}: fewer than three time points")
    return cols


# RUNNING

def run_ngspice(deck: Path):
    """Run one deck in its own folder, one thread; raise CharError when the
    run fails."""
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT)
    if not env.get("PDK_ROOT"):
        raise CharError(f"{deck}: PDK_ROOT is not set (the kit's .spiceinit is read from it)")
    init = Path(env["PDK_ROOT"]) / KIT / "libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise CharError(f"{init}: the kit's .spiceinit is missing")
    shutil.copy(init, deck.parent / ".spiceinit")
    env["SPICE_USERINIT_DIR"] = str(deck.parent)
    if not shutil.which("ngspice"):
        raise CharError(f"{deck}: ngspice is not on PATH")
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env,
                           capture_output=True, text=True, timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise CharError(f"{deck}: ngspice ran over {NGSPICE_MINUTES} minutes") from None
    log = deck.with_suffix(".log")
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise CharError(f"{log}: ngspice exited with {p.returncode}")
    bad = log_failure((p.stdout + p.stderr).splitlines())
    if bad:
        raise CharError(f"{log}: line {bad[0]}: {bad[1].strip()[:80]}")
    return p.stdout


@dataclass
class Job:
    """One ngspice run and what to do with its output."""
    key: tuple
    folder: Path
    deck: list
    parse: object
    result: object = None


def run_jobs(jobs, cores):
    """Every job, `cores` at a time; the first failure is raised after all
    have ended."""
    def one(job):
        job.folder.mkdir(parents=True, exist_ok=True)
        sp = job.folder / "run.sp"
        sp.write_text("\n".join(job.deck) + "\n")
        out = run_ngspice(sp)
        job.result = job.parse(job, out)
        return job

    errors = []
    with ThreadPoolExecutor(max_workers=max(1, cores)) as pool:
        for fut in [pool.submit(one, j) for j in jobs]:
            try:
                fut.result()
            except CharError as e:
                errors.append(str(e))
    if errors:
        raise CharError(errors[0] + (f" (and {len(errors) - 1} more failed runs)" if len(errors) > 1 else ""))


# DECKS

def ramp_s(slew_s):
    """A straight ramp whose 20 to 80 % time is the slew."""
    return slew_s / 0.6


def pwl(v0, v1, start, ramp):
    return f"pwl(0 {v0:.6g} {start:.6g} {v0:.6g} {start + ramp:.6g} {v1:.6g} 1 {v1:.6g})"


def tran_job(cell, corner, rise, slew_ps, loads_ff, nets, tbl, folder):
    """A deck that drives the input pair through one edge at one slew, once
    per load (the same load on both outputs)."""
    lv = pin_levels(tbl, cell, corner.vdd)
    a, an = lv["A"], lv["A_N"]
    ramp = ramp_s(slew_ps * 1e-12)
    start = LEAD_S + ramp / 2
    step = 10e-12 + ramp / 100
    stop = SETTLE_S + LEAD_S + 2 * ramp
    av = (a.low, a.high) if rise else (a.high, a.low)
    anv = (an.high, an.low) if rise else (an.low, an.high)
    vecs = ["v(a)", "v(a_n)", "v(y)", "v(y_n)", "i(va)", "i(va_n)", "i(vvcc)", "i(vvee)"]
    deck = [f"{cell} {corner.name} {'rise' if rise else 'fall'} of A, slew {slew_ps} ps",
            f".include {nets['header']}", f".include {nets[cell]}", f".include {nets[BIAS_CELL]}",
            f"xdut a a_n y y_n vb vcc vee {cell}",
            "vvcc vcc 0 {vdd}", "vvee vee 0 0",
            *fixture(cell).splitlines(),
            f"va a 0 {pwl(*av, start, ramp)}", f"va_n a_n 0 {pwl(*anv, start, ramp)}",
            "cload_y y 0 1f", "cload_y_n y_n 0 1f",
            TRAN_OPTIONS, ".control", "set num_threads=1", "set wr_singlescale",
            f"save {' '.join(vecs)}"]
    for k, load in enumerate(loads_ff):
        deck += [f"alter cload_y = {load * 1e-15:g}", f"alter cload_y_n = {load * 1e-15:g}",
                 f"tran {step:.6g} {stop:.6g} 0 {10 * step:.6g}",
                 f"wrdata load{k}.txt {' '.join(vecs)}", "destroy all"]
    deck += ["quit", ".endc", ".end"]

    def parse(job, _out):
        res = []
        for k, load in enumerate(loads_ff):
            where = job.folder / f"load{k}.txt"
            w = read_wrdata(where, vecs)
            try:
                ey = measure_edge(w["time"], w["v(a)"], w["v(y)"])
                eyn = measure_edge(w["time"], w["v(a)"], w["v(y_n)"])
            except CharError as e:
                raise CharError(f"{where}: {e}") from None
            t50 = crossing(w["time"], w["v(a)"], (w["v(a)"][0] + w["v(a)"][-1]) / 2)
            swing = abs(a.high - a.low)
            caps = (input_charge(w["time"], w["i(va)"], t50) / swing,
                    input_charge(w["time"], w["i(va_n)"], t50) / swing)
            vdd = corner.vdd
            power = [-(vdd * w["i(vvcc)"][i] + w["v(a)"][i] * w["i(va)"][i]
                       + w["v(a_n)"][i] * w["i(va_n)"][i]) for i in (0, -1)]
            res.append({"load": load, "y": ey, "y_n": eyn, "caps": caps, "power": power})
        return res

    return Job(("tran", cell, corner.name, rise, slew_ps), folder, deck, parse)


def vb_job(cell, corner, nets, folder):
    """The VB pin's capacitance: an AC current into the cell's VB pin, which
    the bias cell holds at its operating point through a 0 V source."""
    lv = pin_levels(table.load(), cell, corner.vdd)
    deck = [f"{cell} {corner.name} VB pin capacitance",
            f".include {nets['header']}", f".include {nets[cell]}", f".include {nets[BIAS_CELL]}",
            f"xdut a a_n y y_n vbp vcc vee {cell}",
            "vvcc vcc 0 {vdd}", "vvee vee 0 0",
            *fixture(cell).splitlines(),
            "vsense VB vbp dc 0", "iac 0 vbp dc 0 ac 1",
            f"va a 0 {lv['A'].high:.6g}", f"va_n a_n 0 {lv['A_N'].low:.6g}",
            ".control", "set num_threads=1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
            "let ycell = (1 + i(vsense)) / v(vbp)",
            "print imag(ycell)", ".endc", ".end"]

    def parse(job, out):
        m = re.search(r"imag\(ycell\)\s*=\s*(\S+)", out)
        if not m:
            raise CharError(f"{job.folder}/run.log: no imag(ycell) printed")
        cap = float(m.group(1)) / (2 * math.pi * AC_HZ)
        if cap <= 0:
            raise CharError(f"{job.folder}/run.log: VB is not capacitive at {AC_HZ:g} Hz")
        return cap

    return Job(("vb", cell, corner.name), folder, deck, parse)


def bias_job(corner, nets, folder):
    """The bias cell: IREF's capacitance (an AC current on the reference)
    and the standing power of its supply and reference."""
    deck = [f"{BIAS_CELL} {corner.name} IREF capacitance and standing power",
            f".include {nets['header']}", f".include {nets[BIAS_CELL]}",
            f"xdut iref vb vcc vee {BIAS_CELL}", "vvcc vcc 0 {vdd}", "vvee vee 0 0",
            f"iref vcc iref dc {IREF_A:g} ac 1",
            ".nodeset v(iref)=1.9 v(vb)=1.1",
            ".control", "set num_threads=1", "op",
            # the reference source hangs on VCC: its own drop is not the cell's
            "print -(v(vcc)*i(vvcc)) + (v(iref) - v(vcc))*" + f"{IREF_A:g}",
            f"ac lin 1 {IREF_AC_HZ:g} {IREF_AC_HZ:g}", "print imag(1/v(iref))", ".endc", ".end"]

    def parse(job, out):
        p = re.search(r"-\(v\(vcc\)\*i\(vvcc\)\).*?=\s*(\S+)", out)
        c = re.search(r"imag\(1/v\(iref\)\)\s*=\s*(\S+)", out)
        if not p or not c:
            raise CharError(f"{job.folder}/run.log: the standing power or the AC response is missing")
        cap = float(c.group(1)) / (2 * math.pi * IREF_AC_HZ)
        if cap <= 0:
            raise CharError(f"{job.folder}/run.log: IREF is not capacitive at {IREF_AC_HZ:g} Hz")
        return {"power": float(p.group(1)), "cap": cap}

    return Job(("bias", corner.name), folder, deck, parse)


# LIBERTY

def lef_area(path):
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise CharError(f"{path}: cannot read: {e.strerror}") from None
    macro = re.search(r"^\s*MACRO\b", text, re.M)
    m = macro and re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M).search(text, macro.end())
    if not m:
        raise CharError(f"{path}: no MACRO with a SIZE")
    try:
        return float(m.group(1)) * float(m.group(2))
    except ValueError:
        raise CharError(f"{path}: cannot read SIZE {m.group(1)} BY {m.group(2)}") from None


def netlist_cap(path, cell, pin):
    """Every capacitor on a pin of a cell with no devices, in F: the other
    nets are supplies, so all of it loads the pin."""
    total, inside = 0.0, False
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise CharError(f"{path}: cannot read: {e.strerror}") from None
    for line in lines:
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            inside = t[1] == cell
        elif t[0].lower() == ".ends":
            inside = False
        elif inside and t[0][0] in "Cc" and pin in t[1:3]:
            try:
                total += float(t[3])
            except (IndexError, ValueError):
                raise CharError(f"{path}: cannot read the capacitor {t[0]}") from None
    return total


def supplies(tbl):
    return {net: ("primary_power" if r["edge"] == "top" else "primary_ground")
            for net, r in sorted(tbl.template["rails"].items(), key=lambda kv: kv[1]["edge"] != "top")}


def buffer_pins(cell, tbl, runs, vb_cap, slews_ps, loads_ff):
    """Pins of a differential buffer from its transient runs: A and A_N plain
    inputs, Y = A & !A_N and Y_N = A_N & !A, each output with an arc from both
    inputs. A rise of A is a fall of A_N: the two arcs of an output share
    their tables."""
    def tables(out, rise):
        delay, slew = [], []
        for s in slews_ps:
            r = runs[(rise, s)]
            delay.append([p[out].delay * 1e9 for p in r])
            slew.append([p[out].slew * 1e9 for p in r])
        return lib.Table(delay), lib.Table(slew)

    # Y rises with A; Y_N rises when A falls
    y_r, y_rt = tables("y", True)
    y_f, y_ft = tables("y", False)
    n_r, n_rt = tables("y_n", False)
    n_f, n_ft = tables("y_n", True)
    caps = [p["caps"] for r in runs.values() for p in r]
    ca = sum(c[0] for c in caps) / len(caps) * 1e15
    can = sum(c[1] for c in caps) / len(caps) * 1e15
    y_arcs = [lib.Arc("A", "positive_unate", y_r, y_rt, y_f, y_ft),
              lib.Arc("A_N", "negative_unate", y_r, y_rt, y_f, y_ft)]
    n_arcs = [lib.Arc("A_N", "positive_unate", n_r, n_rt, n_f, n_ft),
              lib.Arc("A", "negative_unate", n_r, n_rt, n_f, n_ft)]
    return [lib.Pin("A", "input", ca), lib.Pin("A_N", "input", can),
            lib.Pin("VB", "input", vb_cap * 1e15,
                    comment="tail bias from gripe_bias_1; no timing; capacitance at 1 GHz"),
            lib.Pin("Y", "output", function="A & !A_N", arcs=y_arcs),
            lib.Pin("Y_N", "output", function="A_N & !A", arcs=n_arcs)]


def first_line(corner):
    return (f"/* Written by make lib (python3 -m gripe.spice.characterise --corner {corner}) "
            "from ngspice on the netlists of signoff extract; do not edit. */")


NOTES = ["Every signal port is its own pin; sign-off's configuration pairs A with A_N (legal = A ^ A_N).",
         "Inputs are driven with the rule table's level pair; delays are timed from the pair's common 50 % "
         "point to 50 % of the output's settled swing, slews between 20 and 80 % of it.",
         "cell_leakage_power is the standing power of the tails (supply and inputs, mean of both input "
         "states); a CML cell draws it whether it switches or not.",
         "OpenSTA times A and A_N as independent nets and knows nothing of the swing: the timing holds "
         "for CML-to-CML paths only."]


def build_library(corner, tbl, results, nets, lef_dir, cells):
    grid = tbl.runs["delay_grid"]
    slews, loads = grid["slew_ps"], grid["load_ff"]
    out = []
    for cell in cells:
        kind = KINDS[cell]
        area = lef_area(Path(lef_dir) / f"{cell}.lef")
        sup = supplies(tbl)
        if kind == "buffer":
            runs = {(rise, s): results[("tran", cell, corner.name, rise, s)]
                    for rise in (True, False) for s in slews}
            pins = buffer_pins(cell, tbl, runs, results[("vb", cell, corner.name)], slews, loads)
            powers = [pw for r in runs.values() for p in r for pw in p["power"]]
            leak = sum(powers) / len(powers) * 1e6
            out.append(lib.Cell(cell, area, pins, sup, leak,
                                "differential buffer; Y follows A, Y_N follows A_N"))
        elif kind == "bias":
            b = results[("bias", corner.name)]
            pins = [lib.Pin("IREF", "input", b["cap"] * 1e15,
                            comment="0.5 mA reference current in; no timing; capacitance at 100 GHz"),
                    lib.Pin("VB", "output", comment="tail bias out; no timing")]
            out.append(lib.Cell(cell, area, pins, sup, b["power"] * 1e6,
                                "bias cell: no logic; sign-off's bias_mirror bench stands in"))
        else:
            cap = netlist_cap(nets[cell], cell, "VB")
            out.append(lib.Cell(cell, area, [lib.Pin("VB", "inout", cap * 1e15,
                                                     comment="bias rail feed-through")], sup, 0.0,
                                "filler: rails, substrate ties and the VB rail"))
    return lib.Library(f"gripe_{corner.name}", first_line(corner.name), corner.vdd, corner.temp,
                       [s * 1e-3 for s in slews], list(map(float, loads)), out,
                       {n: (corner.vdd if k == "primary_power" else 0.0)
                        for n, k in supplies(tbl).items()}, NOTES)


def settled_outputs(cell, runs):
    """(state, pin, value, volts) of both outputs before and after every
    edge: A rising ends in A = 1 and starts in A = 0."""
    out = []
    for (rise, slew), r in runs.items():
        for p in r:
            for pin, key in (("Y", "y"), ("Y_N", "y_n")):
                e = p[key]
                before, after = (0, 1) if rise else (1, 0)
                y_of = lambda a: a if pin == "Y" else 1 - a
                where = f"slew {slew} ps load {p['load']} fF"
                out.append((f"A={before} ({where})", pin, y_of(before), e.start))
                out.append((f"A={after} ({where})", pin, y_of(after), e.end))
    return out


def characterise(corner_name, extracted, lef_dir, out_dir, run_dir, cores, cells=None):
    tbl = table.load()
    cs = corners()
    if corner_name not in cs:
        raise CharError(f"{SPEC}: no corner {corner_name!r} (corners: {', '.join(cs)})")
    corner = cs[corner_name]
    cells = cells or list(KINDS)
    for c in cells:
        if c not in KINDS:
            raise CharError(f"(arguments): no characterisation for cell {c}")
    run_dir = Path(run_dir).resolve() / corner.name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    (run_dir / "netlists").mkdir(parents=True)
    nets = {"header": run_dir / "netlists" / "header.spice"}
    nets["header"].write_text(header(corner))
    for c in sorted(set(cells) | {BIAS_CELL}):
        src = Path(extracted) / f"{c}.spice"
        if not src.is_file():
            raise CharError(f"{src}: no extracted netlist (signoff extract signoff/gripe.toml {c})")
        nets[c] = run_dir / "netlists" / f"{c}.spice"
        floored(src, nets[c])

    grid = tbl.runs["delay_grid"]
    jobs = []
    for c in cells:
        if KINDS[c] == "buffer":
            for rise in (True, False):
                for s in grid["slew_ps"]:
                    folder = run_dir / c / f"{'rise' if rise else 'fall'}_{s}ps"
                    jobs.append(tran_job(c, corner, rise, s, grid["load_ff"], nets, tbl, folder))
            jobs.append(vb_job(c, corner, nets, run_dir / c / "vb"))
        elif KINDS[c] == "bias":
            jobs.append(bias_job(corner, nets, run_dir / c / "bias"))
    run_jobs(jobs, cores)
    results = {j.key: j.result for j in jobs}

    bad, rows = [], []
    for c in cells:
        if KINDS[c] == "buffer":
            runs = {(rise, s): results[("tran", c, corner.name, rise, s)]
                    for rise in (True, False) for s in grid["slew_ps"]}
            settled = settled_outputs(c, runs)
            levels = pin_levels(tbl, c, corner.vdd)
            bad += check_levels(c, corner.name, settled, levels)
            for state, pin, value, v in settled:
                bound = levels[pin].high if value else levels[pin].low
                rows.append(f"{c},{state},{pin},{value},{v - corner.vdd:.4f},"
                            f"{bound - corner.vdd:.4f},{(v - bound if value else bound - v):.4f}")
    (run_dir / "levels.csv").write_text(
        "cell,state,pin,value,v_from_vcc,bound_from_vcc,margin_v\n" + "".join(r + "\n" for r in rows))
    if bad:
        raise CharError(f"{tbl.path}: levels: {bad[0]}" + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))

    library = build_library(corner, tbl, results, nets, lef_dir, cells)
    out = Path(out_dir) / f"gripe_{corner.name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lib.write(library))
    return out, len(jobs)


def default_cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:  # pragma: no cover
        return os.cpu_count() or 1


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m gripe.spice.characterise",
                                 description="Liberty of the GRIPE cells at one corner")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--extracted", default="build/extracted")
    ap.add_argument("--lef-dir", default="build/lef")
    ap.add_argument("--out", default="build/lib")
    ap.add_argument("--run-dir", default="build/char")
    ap.add_argument("-j", "--jobs", type=int, default=default_cores())
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        out, n = characterise(a.corner, a.extracted, a.lef_dir, a.out, a.run_dir, a.jobs, a.cells)
    except (CharError, table.TableError, lib.LibertyError) as e:
        print(f"characterise: cannot run: {e}", file=sys.stderr)
        return 2
    print(f"characterise: {out} ({n} ngspice runs at {a.corner}, {a.jobs} at a time)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Speed of the QA decks against the kit's DRC on sg13g2_io, a benchmark outside the tests:
python3 tests/speed_kit.py [--core N]"""
import argparse
import datetime
import os
import shutil
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "reports" / "kit" / "speed.md"
LIBRARY = "sg13g2_io"
GDS = "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"
TOP = "sg12g2_Gallery"
CELLS = 22
RUN_DRC = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
OUR_LAST_LINE = f"gripe qa --library {LIBRARY}: {CELLS} cells, exit 0"


class SpeedError(Exception):
    pass


def cpu_model():
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        key, _, value = line.partition(":")
        if key.strip() == "model name" and value.strip():
            return value.strip()
    raise SpeedError("/proc/cpuinfo gives no model name")


def git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise SpeedError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def load_average():
    return float(Path("/proc/loadavg").read_text().split()[0])


def timed(cmd, cwd, env, log):
    """Wall time, exit code and the child's rusage from os.wait4."""
    with open(log.with_suffix(".out"), "w") as out, open(log.with_suffix(".err"), "w") as err:
        start = time.perf_counter()
        proc = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=out, stderr=err)
        _, status, usage = os.wait4(proc.pid, 0)
        wall = time.perf_counter() - start
    proc.returncode = os.waitstatus_to_exitcode(status)
    return wall, proc.returncode, usage


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1].strip() if lines else ""


def check_ours(code, stdout):
    if code:
        raise SpeedError(f"our run exited {code} (last line: {last_line(stdout) or 'none'})")
    if last_line(stdout) != OUR_LAST_LINE:
        raise SpeedError(f"our run did not end with '{OUR_LAST_LINE}' (last line: {last_line(stdout) or 'none'})")


def read_markers(lyrdb):
    """Marker count and the rules with markers in a KLayout report database."""
    if not lyrdb.is_file():
        raise SpeedError(f"the kit's run left no report database {lyrdb.name}")
    try:
        root = ET.parse(lyrdb).getroot()
    except ET.ParseError as e:
        raise SpeedError(f"{lyrdb.name} cannot be parsed: {e}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise SpeedError(f"{lyrdb.name} is not a report database")
    rules = set()
    count = 0
    for item in items.iter("item"):
        count += 1
        rules.add((item.findtext("category") or "").strip("'"))
    return count, sorted(rules)


def check_kit(code, text, lyrdb):
    # run_drc.py exits 1 both when it finds violations and when it fails. A run counts as
    # complete only if it logged its total run time and its merged report database is whole.
    if code not in (0, 1):
        raise SpeedError(f"the kit's run exited {code} (last line: {last_line(text) or 'none'})")
    if "Total DRC Run time" not in text:
        raise SpeedError(f"the kit's run exited {code} without finishing (last line: {last_line(text) or 'none'})")
    count, rules = read_markers(lyrdb)
    if code == 1 and not ("Violations were detected" in text and count):
        raise SpeedError(f"the kit's run exited 1 without reporting violations ({count} markers in {lyrdb.name})")
    if code == 0 and count:
        raise SpeedError(f"the kit's run exited 0 with {count} markers in {lyrdb.name}")
    return count, rules


def minutes(seconds):
    whole = round(seconds)
    return f"{seconds:.1f} s" if whole < 60 else f"{seconds:.1f} s ({whole // 60} min {whole % 60} s)"


def shown(cmd, pdk, run):
    text = " ".join(str(part) for part in cmd)
    return text.replace(sys.executable, Path(sys.executable).name).replace(str(run), "$RUN").replace(pdk, "$PDK_ROOT")


def main():
    ap = argparse.ArgumentParser(prog="python3 tests/speed_kit.py")
    ap.add_argument("--core", type=int, default=0, help="the one core both runs are pinned to")
    args = ap.parse_args()

    # inputs
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpeedError("PDK_ROOT is not set (the folder that holds ihp-sg13g2)")
    gds = Path(pdk) / GDS
    run_drc = Path(pdk) / RUN_DRC
    for path in (gds, run_drc):
        if not path.is_file():
            raise SpeedError(f"{path} is missing")
    if not shutil.which("taskset"):
        raise SpeedError("taskset is not installed")
    if args.core not in os.sched_getaffinity(0):
        raise SpeedError(f"core {args.core} is not available to this process")

    commit = git("rev-parse", "--short", "HEAD")
    changed = bool(git("status", "--porcelain"))
    cpu = cpu_model()
    today = datetime.date.today().isoformat()
    pin = ["taskset", "-c", str(args.core)]

    with tempfile.TemporaryDirectory(prefix="speed_kit_") as tmp:
        run = Path(tmp)

        # our decks
        ours_cmd = pin + [sys.executable, "-m", "gripe", "qa", "--library", LIBRARY,
                          "--run-dir", str(run / "gripe")]
        env = dict(os.environ, PYTHONPATH=str(ROOT))
        ours_load = load_average()
        ours_wall, code, ours_usage = timed(ours_cmd, ROOT, env, run / "gripe")
        check_ours(code, (run / "gripe.out").read_text())
        print(f"our decks: {ours_wall:.1f} s, peak {ours_usage.ru_maxrss / 1024:.0f} MB")

        # the kit's DRC
        kit_dir = run / "kit"
        kit_dir.mkdir()
        kit_cmd = pin + [sys.executable, str(run_drc), f"--path={gds}", f"--topcell={TOP}",
                         f"--run_dir={kit_dir}", "--mp=1", "--density_thr=1"]
        kit_load = load_average()
        kit_wall, kit_code, kit_usage = timed(kit_cmd, run, dict(os.environ), run / "kit_run")
        kit_text = (run / "kit_run.out").read_text() + (run / "kit_run.err").read_text()
        markers, rules = check_kit(kit_code, kit_text, kit_dir / f"{gds.stem}_{TOP}_full.lyrdb")
        print(f"kit DRC: {kit_wall:.1f} s, peak {kit_usage.ru_maxrss / 1024:.0f} MB, exit {kit_code}")

        commands = [shown(ours_cmd, pdk, run), shown(kit_cmd, pdk, run)]

    share = 100 * ours_wall / kit_wall
    rows = []
    for name, wall, code, usage in (("our QA decks", ours_wall, 0, ours_usage),
                                    ("kit DRC", kit_wall, kit_code, kit_usage)):
        cpu_time = usage.ru_utime + usage.ru_stime
        rows.append(f"| {name} | {code} | {minutes(wall)} | {cpu_time:.1f} s | {usage.ru_maxrss / 1024:.0f} MB |")
    verdict = "within" if share <= 10 else "outside"
    found = (f"It found {markers} markers in {len(rules)} rules ({', '.join(rules)}), so it exited 1."
             if markers else "It found no markers and exited 0.")
    text = f"""<!-- written by python3 tests/speed_kit.py --core {args.core}; do not edit -->
# Speed of the QA decks against the kit's DRC on {LIBRARY}

The QA decks in report mode and the kit's KLayout DRC with its default rule set were run on the kit's {LIBRARY} (top cell {TOP}, {CELLS} cells), one after the other. Each run was pinned to core {args.core}, and the kit's DRC was given one worker and one thread.

- Commit {commit}, {"with uncommitted changes in the tree" if changed else "with a clean tree"}
- Run on {today}
- CPU: {cpu}

| run | exit | wall time | CPU time | peak memory |
|---|---|---|---|---|
{rows[0]}
{rows[1]}

Our run took {share:.1f} % of the kit DRC's wall time, {verdict} our aim of 10 % or less.

## Commands

```
{commands[0]}
{commands[1]}
```

Our run was started from the project root with PYTHONPATH set to it, the kit's from `$RUN`, a temporary folder that was removed afterwards.

## Notes

- Wall time was taken around each child process. CPU time (user and system) and peak memory come from `os.wait4` on the child. Linux gives `ru_maxrss` as the largest resident set of any single process in the child's tree, not their sum, so the run_drc.py process that waits on its klayout runs is not added to the kit's figure.
- The kit's run_drc.py exits 1 both when it finds violations and when it fails. Its run was taken as complete because it logged its total run time and left its merged report database, which was read back. {found}
- The machine was shared. The 1-minute load average was {ours_load:.2f} before our run and {kit_load:.2f} before the kit's.
"""
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    print(f"speed_kit: {REPORT.relative_to(ROOT)}, our time {share:.1f} % of the kit DRC's")


if __name__ == "__main__":
    try:
        main()
    except (SpeedError, OSError) as e:
        sys.exit(f"speed_kit: {e}")

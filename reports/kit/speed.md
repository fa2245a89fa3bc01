<!-- written by python3 tests/speed_kit.py --core 4; do not edit -->
# Speed of the QA decks against the kit's DRC on sg13g2_io

The QA decks in report mode and the kit's KLayout DRC with its default rule set were run on the kit's sg13g2_io (top cell sg12g2_Gallery, 22 cells), one after the other. Each run was pinned to core 4, and the kit's DRC was given one worker and one thread.

- Commit 2c55723, with a clean tree
- Run on 2026-12-20
- CPU: AMD EPYC

| run | exit | wall time | CPU time | peak memory |
|---|---|---|---|---|
| our QA decks | 0 | 22.6 s | 22.6 s | 247 MB |
| kit DRC | 1 | 586.8 s (9 min 47 s) | 584.6 s | 2237 MB |

Our run took 3.9 % of the kit DRC's wall time, within our aim of 10 % or less.

## Commands

```
taskset -c 4 python3 -m gripe qa --library sg13g2_io --run-dir $RUN/gripe
taskset -c 4 python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds --topcell=sg12g2_Gallery --run_dir=$RUN/kit --mp=1 --density_thr=1
```

Our run was started from the project root with PYTHONPATH set to it, the kit's from `$RUN`, a temporary folder that was removed afterwards.

## Notes

- Wall time was taken around each child process. CPU time (user and system) and peak memory come from `os.wait4` on the child. Linux gives `ru_maxrss` as the largest resident set of any single process in the child's tree, not their sum, so the run_drc.py process that waits on its klayout runs is not added to the kit's figure.
- The kit's run_drc.py exits 1 both when it finds violations and when it fails. Its run was taken as complete because it logged its total run time and left its merged report database, which was read back. It found 18 markers in 7 rules (GFil.g, M2.j, M3.k, M4.k, M5.k, TM1.d, metal1_pin_Offgrid), so it exited 1.
- The machine was shared. The 1-minute load average was 0.67 before our run and 0.90 before the kit's.

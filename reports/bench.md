# Benchmarks

## make lib from an empty cache

Written by bench/make_lib.py. Run it again to refresh the figures.

Each row is one `make lib` in a fresh build folder with CUTAB_JOBS set to the worker count, so every point is simulated. CPU is the user and system time of make and all its descendants, and the ngspice share is the CPU time that the timing and power reports give for ngspice over that total.

The figures come from `bench/make_lib.py --workers 6` at commit a106e123e0d209c555f2ea472b8f4eeaa1449a4b, run on 2026-12-23 16:43 UTC on a machine with 8 cores.

| workers | wall (s) | CPU (s) | CPU over wall per worker | points run | rerun to settle | rerun with a finer step | ngspice CPU (s) | CPU share in ngspice |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 6 | 414.7 | 2319.7 | 0.93 | 10349 | 0 | 1 | 2275.0 | 0.98 |

The same run of the script built the library at commit 415529649026330929bcdc43a1b0f74075de3bae as well, in a worktree with that commit's grids, at 6 workers:

| commit | workers | points run | rerun to settle | rerun with a finer step | ngspice CPU (s) |
|---|---:|---:|---:|---:|---:|
| 415529649026330929bcdc43a1b0f74075de3bae | 6 | 10349 | 384 | 8290 | 5714.3 |
| a106e123e0d209c555f2ea472b8f4eeaa1449a4b | 6 | 10349 | 0 | 1 | 2275.0 |

Points run again at a finer step: 1 of 10349 (0.0%); the target of at most 10% is met.
ngspice CPU: 0.40 of the earlier commit's; the target of at most 0.67 is met.

The goal of CPU over wall at least 0.8 per worker at one worker per core is not checked, because no run used 8 workers.

## Liberty parse and round trip

Written by bench/liberty.py. Run it again to refresh the figures.

We read the kit's tt library (sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, 12.8 MB, 428 cells, 1924 pins, 1842 timing groups, 2477 internal_power groups, 11100 tables) with OpenSTA's read_liberty, our reader and liberty-parser, and time our round trip as `cutab check` does it without --peer (read, write, read back and compare). Every figure comes from a fresh process, so no measurement runs on the heap of another. Each is repeated 5 times, and the tables give the median with the smallest and largest run.

OpenSTA's figure is what Tcl's time reports around read_liberty. Ours are the perf_counter seconds that cutab.check gives for each step, and the parse is reader.read of the file. liberty-parser's figure covers only parse_liberty on text that was read beforehand.

The figures come from `bench/liberty.py` at commit b6b7b02830227137eb403045bde54797b44c3367, run on 2026-12-22 22:31 UTC on a machine with 8 cores, with OpenSTA 3.1.0, liberty-parser 0.0.29 and Python 3.11.7. The load average over one minute was 0.35 before the run and 0.69 after it.

| figure | median (s) | min (s) | max (s) | over OpenSTA's read |
|---|---:|---:|---:|---:|
| OpenSTA read_liberty | 0.357 | 0.333 | 0.412 | 1.00 |
| our parse | 0.379 | 0.358 | 0.425 | 1.06 |
| our round trip | 0.960 | 0.903 | 1.015 | 2.69 |
| round trip, read | 0.366 | 0.351 | 0.405 | 1.03 |
| round trip, write | 0.158 | 0.144 | 0.170 | 0.44 |
| round trip, read back | 0.317 | 0.306 | 0.337 | 0.89 |
| round trip, compare | 0.105 | 0.098 | 0.114 | 0.30 |
| liberty-parser parse_liberty | 5.080 | 5.012 | 5.509 | 14.25 |

The whole commands below include the start of the process and are given as context only. The goals do not use them. The sta command is the same process that timed read_liberty above.

| command | median (s) | min (s) | max (s) |
|---|---:|---:|---:|
| `sta -no_init -no_splash -exit` reading the file | 0.405 | 0.377 | 0.455 |
| `python -m cutab check` on the file | 1.136 | 1.116 | 1.272 |

The round-trip process reached a maximum resident set of 170260 KiB at the median (170224 to 170492 KiB). The memory goal takes the largest of these, and 2 GB is read as 2·10⁹ bytes, the stricter of the two readings.

| goal | figure | result |
|---|---|---|
| our parse within 2 times OpenSTA's read | 1.06 times | met |
| our round trip within 3 times OpenSTA's read | 2.69 times | met |
| round-trip memory under 2 GB (1953125 KiB) | 170492 KiB (175 MB) | met |

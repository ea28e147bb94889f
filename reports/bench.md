# Benchmarks

## make lib from an empty cache

Written by bench/make_lib.py. Run it again to refresh the figures.

Each row is one `make lib` in a fresh build folder with CUTAB_JOBS set to the worker count, so every point is simulated. CPU is the user and system time of make and all its descendants, and the ngspice share is the CPU time that the timing and power reports give for ngspice over that total.

The figures come from `bench/make_lib.py` at commit 2898c82eedcd885f4bbfa74d9b54b40bcafcd4d1, run on 2026-12-22 20:58 UTC on a machine with 8 cores.

| workers | wall (s) | CPU (s) | CPU over wall per worker | points run | CPU share in ngspice |
|---:|---:|---:|---:|---:|---:|
| 2 | 207.8 | 408.5 | 0.98 | 2192 | 0.96 |
| 8 | 69.4 | 478.3 | 0.86 | 2192 | 0.97 |

The goal of CPU over wall at least 0.8 per worker at one worker per core is met (0.86 at 8 workers).

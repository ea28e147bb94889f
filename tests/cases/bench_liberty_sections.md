# Benchmarks

## make lib from an empty cache

Written by bench/make_lib.py. Run it again to refresh the figures.

| workers | wall (s) | CPU (s) | CPU over wall per worker | points run | CPU share in ngspice |
|---:|---:|---:|---:|---:|---:|
| 2 | 207.8 | 408.5 | 0.98 | 2192 | 0.96 |
| 8 | 69.4 | 478.3 | 0.86 | 2192 | 0.97 |

The goal of CPU over wall at least 0.8 per worker at one worker per core is met (0.86 at 8 workers).

## Liberty parse and round trip

Written by bench/liberty.py. Old figures.

| OpenSTA read_liberty | 99.999 | 99.999 | 99.999 | 1.00 |

## OpenSTA read of the merged library

Kept as well.

# Benchmarks

## cutab timing on one cell

Kept as it is.

## make lib from an empty cache

Written by bench/make_lib.py. Run it again to refresh the figures.

| workers | wall (s) |
|---:|---:|
| 2 | 99.9 |

## OpenSTA read of the merged library

Kept as well.

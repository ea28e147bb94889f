# cutab

cutab characterises sky130_fd_sc_hd combinational cells with ngspice and writes Liberty that OpenSTA and Yosys read.
Every delay, transition, capacitance and internal_power value in a library it writes comes from its own ngspice runs of the kit's netlists, on the kit's index grids with points added where interpolation needs them.
It also edits Liberty files (subset, merge) through its own reader and writer, which change the parsed tree and write it out whole.

The first release covers inv_8, a21oi_2, mux2i_1, fa_1, xor2_1 and ebufn_2 at tt_025C_1v80.
What is built so far is inv_8 and a21oi_2; everything else stands in signoff/pending.

## Set-up

The machine needs Python 3.10 or newer, make, ngspice, OpenSTA (`sta`), Yosys, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command.

    make lib     # virtual environment, install, characterise the cells, merge into build/new_cells.lib
    make test    # pytest, the library again from an empty cache, and signoff

`make test` ends with `signoff run signoff/cutab.toml`.
Only a last line of SIGNOFF PASS means the library is signed off.
SIGNOFF OPEN means that only rows of signoff/pending are still open, and anything else is a failure.

CI runs `.ci/run`, which checks the tools, runs `make test` and prints the pending list.

## Commands

| Command | What it does |
|---|---|
| `cutab subset LIB --cells inv_8 ... -o DIR [--skeleton]` | one library file per cell; the skeleton drops every number that characterisation produces |
| `cutab timing DIR --corner tt_025C_1v80` | delay, transition and input capacitance tables, written into the cell files |
| `cutab power DIR --corner tt_025C_1v80` | internal_power tables, from the same cached runs |
| `cutab merge FILES -o LIB` | one library from cell files with equal headers; a table without values is refused |

Runs go to build/runs, one folder per worker (`--jobs N` or CUTAB_JOBS, one per core by default), and every measured point is cached in build/cache.
Each step writes a short report to build/reports.

## Documents

doc/method.rst explains the measurements, and doc/design_review.rst keeps the review of the design.
lib/new_cells.lib is the committed sample of the written library, made by `make sample`.

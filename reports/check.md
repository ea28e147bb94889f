# Kit Liberty files through cutab check

Written by bench/check_kit.py. Run it again to refresh the figures.

Each row is one `cutab check --peer FILE` in its own process. The round trip reads the file, writes it, reads the text back and compares the two trees, and the peer verdict compares our tree with liberty-parser's reading of the same written text. The times are those that the check prints, and the maximum resident set is the child's own, from wait4.

The figures come from `bench/check_kit.py --workers 4` at commit a79a79640022f707548384ec89443612e136cf5a, run on 2026-12-22 22:33 UTC with 4 files at a time on a machine with 8 cores. The whole run took 62 s, and the largest resident set was 0.96 GB (sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib).

| library | file | cells | tables | round trip (s) | peer read (s) | round trip | peer | max RSS (GB) |
|---|---|---:|---:|---:|---:|---|---|---:|
| sky130_fd_sc_hd | sky130_fd_sc_hd__ff_100C_1v65.lib | 428 | 11100 | 0.92 | 5.46 | equal | equal | 0.27 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__ff_100C_1v95.lib | 428 | 11100 | 0.91 | 5.38 | equal | equal | 0.27 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__ff_n40C_1v56.lib | 428 | 11100 | 0.90 | 5.32 | equal | equal | 0.27 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__ff_n40C_1v65.lib | 428 | 11100 | 0.99 | 5.84 | equal | equal | 0.27 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__ff_n40C_1v76.lib | 428 | 11100 | 1.03 | 6.07 | equal | equal | 0.27 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__ff_n40C_1v95.lib | 428 | 11100 | 0.88 | 5.64 | equal | equal | 0.27 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib | 428 | 64056 | 4.07 | 29.91 | equal | equal | 0.96 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__ss_100C_1v40.lib | 428 | 11100 | 1.26 | 5.65 | equal | equal | 0.27 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__ss_100C_1v60.lib | 428 | 11100 | 1.20 | 6.79 | equal | equal | 0.27 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__ss_n40C_1v28.lib | 428 | 11100 | 0.88 | 5.47 | equal | equal | 0.27 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__ss_n40C_1v35.lib | 428 | 11100 | 1.03 | 6.00 | equal | equal | 0.27 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__ss_n40C_1v40.lib | 428 | 11100 | 1.03 | 6.09 | equal | equal | 0.27 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__ss_n40C_1v44.lib | 428 | 11100 | 0.88 | 5.44 | equal | equal | 0.27 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__ss_n40C_1v60.lib | 428 | 11100 | 0.89 | 5.68 | equal | equal | 0.27 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib | 428 | 61073 | 4.07 | 28.63 | equal | equal | 0.92 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__ss_n40C_1v76.lib | 428 | 11100 | 0.87 | 5.45 | equal | equal | 0.27 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__tt_025C_1v80.lib | 428 | 11100 | 0.87 | 5.47 | equal | equal | 0.27 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__tt_100C_1v80.lib | 428 | 11100 | 0.89 | 5.48 | equal | equal | 0.27 |
| sky130_fd_sc_hdll | sky130_fd_sc_hdll__ff_100C_1v95.lib.gz | 324 | 14575 | 1.20 | 7.38 | equal | equal | 0.31 |
| sky130_fd_sc_hdll | sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz | 324 | 14575 | 1.07 | 7.18 | equal | equal | 0.30 |
| sky130_fd_sc_hdll | sky130_fd_sc_hdll__tt_025C_1v80.lib.gz | 324 | 14575 | 1.41 | 7.70 | equal | equal | 0.31 |

All 21 files are equal both ways, after our round trip and in liberty-parser's reading.

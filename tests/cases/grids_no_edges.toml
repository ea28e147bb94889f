# A small grid file, garbled on purpose for the tests.
cell = "sky130_fd_sc_hd__inv_8"
corner = "tt_025C_1v80"
measure_version = "3"


# A grid file whose window ends hold a row too short, written for the tests.
cell = "sky130_fd_sc_hd__inv_8"
corner = "tt_025C_1v80"
measure_version = "3"

[[edge]]
output = "Y"
related = "A"
output_edge = "rise"
kit_slews = [0.01, 0.1, 1.5]
kit_loads = [0.0005, 0.02, 1.0]
added_slews = [0.8]
added_loads = []
worst = {cell_rise = 0.5}

[[edge]]
output = "Y"
related = "A"
output_edge = "fall"
kit_slews = [0.01, 0.1, 1.5]
kit_loads = [0.0005, 0.02, 1.0]
added_slews = []
added_loads = [0.01, 0.5]
worst = {}
window = [[0.004, 0.03, 1.2], [0.02, 0.05, 1.25], [0.3, 0.33, 1.5]]
settle = [[0.5, 0.6, 9.0], [0.7, 0.8, 9.5], [2.0, 2.1, 11.0]]
end = [[0.02, 0.05, 1.5], [0.08, 0.11], [0.9, 0.95, 2.4]]

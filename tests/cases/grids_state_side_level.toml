# A grid file whose edge has a garbled [[edge.state]] table, written for the tests.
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
start = [[0.01, 0.02, 0.3], [0.05, 0.06, 0.4], [0.6, 0.62, 0.9]]
end = [[0.02, 0.05, 1.5], [0.08, 0.11, 1.6], [0.9, 0.95, 2.4]]

[[edge.state]]
side = {A = 1, B = 2}
input_edge = "rise"
window = [[0.005, 0.031, 1.21], [0.021, 0.051, 1.26], [0.31, 0.34, 1.51]]
start = [[0.011, 0.021, 0.31], [0.051, 0.061, 0.41], [0.61, 0.63, 0.91]]
end = [[0.019, 0.049, 1.49], [0.079, 0.109, 1.59], [0.89, 0.94, 2.39]]

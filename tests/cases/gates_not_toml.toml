[held_out_power
relative = 0.05

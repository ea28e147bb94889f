[held_out_power]
relative = "5%"
absolute_joule = 2e-15
least_points_per_table = 12
least_points_in_last_intervals = 4

[kit_power_median]
relative = 0.40

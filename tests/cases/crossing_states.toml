# A case of tests/test_conditional.py: two side states of a21oi_2's Y rise from B1, each linear in
# slew (s) and load (F), whose delays cross near 13.3 fF, between the kit's 8.06 and 20.4 fF, while
# their transitions differ by a factor of four. Made up, not measured.
edge = "Y from B1 rise"
# a table of the slower state's transition misses at the centre of that grid cell by more than this
stepped_share = 2.0

[[state]]
delay = [100e-12, 0.5, 3e3]
transition = [20e-12, 0.2, 2e3]

[[state]]
delay = [60e-12, 0.5, 6e3]
transition = [80e-12, 0.2, 8e3]

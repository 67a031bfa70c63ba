# Dual current-memory cell: the rows of signoff/dual_memory.toml at the case's run
include = "signoff/dual_memory.limits.toml"

[library]
cells = ["dual_memory", "cascode_bias"]

[[spec]]
name = "input_headroom"
figure = "cds.iin_max_v"
max = 0.75
unit = "V"
about = "highest voltage of the input node, steady or at a change-over; leaves the sensor 0.33 V at the slow corner's 1.08 V supply"

[[spec]]
name = "tau_balance"
figure = "settling.tau_ratio"
min = 0.9
max = 1.1
about = "sampling time constant of cell A over that of cell B, from held-current errors after 15 ns and 30 ns windows; a halved storage capacitor gave 0.65, 0.51 and 0.66 at tt, ss_cold and ff_hot in a fault run at a098646"

[[spec]]
name = "own_clock_coupling"
figure = "coupling.own_difference_af"
max = 20
unit = "aF"
about = "signed sum of each cell's own clock edges after its sampling ends, cell A minus cell B, as a magnitude; 20 aF is the 3 nA coupling share of the offset budget"

[[spec]]
name = "extraction_agreement"
figure = "crosscheck.worst_ratio"
max = 1.5
about = "largest ratio between Magic and klayout-pex over the clock-to-storage couplings above 5 aF; a missing entry or an unread line fails the bench"

[[spec]]
name = "frame_time_offset"
figure = "frame_time.offset_10us_na"
min = -10
max = 10
unit = "nA"
about = "offset at equal input, 1.2 uA and A sampled first, in the 10 us frame of the frame_time bench, which also runs frames of 2, 5 and 20 us"

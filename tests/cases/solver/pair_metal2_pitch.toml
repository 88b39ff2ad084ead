[case]
name = "pair_metal2_pitch"
kind = "route"
about = "The rails jog across track gaps of 420 nm and 560 nm, and the least equal Metal2 is a full-height climb of 1400 nm for each, 1820 nm over the unmatched optimum."
derivation = "exhaustive search"
rlimit = 20000000
pairs = [["A", "B"]]

[expect]
length = 5680
vias = 4

[grid]
x = [0, 480, 960, 1440]
y = [0, 420, 840, 1400]

[[net]]
name = "A"
pins = [[0, 0], [3, 1]]

[[net]]
name = "B"
pins = [[0, 2], [3, 3]]

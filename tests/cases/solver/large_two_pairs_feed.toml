[case]
name = "large_two_pairs_feed"
kind = "route"
about = "Two pairs and a feed-through on a six-stop grid, where A is stubbed to the length of B and B takes a Metal2 stub to match the jog of A, 900 nm and 2 vias over the unmatched optimum."
derivation = "exhaustive search"
rlimit = 20000000
pairs = [["A", "B"], ["C", "D"]]

[expect]
length = 8400
vias = 6

[grid]
x = [0, 480, 960, 1440, 1920, 2400]
y = [0, 420, 840, 1260]

[[net]]
name = "A"
pins = [[0, 0], [4, 1]]

[[net]]
name = "B"
pins = [[0, 3], [5, 3]]

[[net]]
name = "C"
pins = [[0, 1], [2, 1]]

[[net]]
name = "D"
pins = [[1, 2], [3, 2]]

[[net]]
name = "F"
pins = [[5, 0], [5, 2]]

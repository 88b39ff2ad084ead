[case]
name = "run_metal2_neighbour"
kind = "route"
about = "The Metal2 of feed-through F sits in the column next to rail A only, so F staircases through two columns to run 420 nm of Metal2 beside each rail, 960 nm and 2 vias over the unmatched optimum."
derivation = "exhaustive search"
rlimit = 20000000
pairs = [["A", "B"]]

[expect]
length = 3480
vias = 8

[grid]
x = [0, 480, 960, 1440]
y = [0, 420, 840]

[[net]]
name = "A"
pins = [[0, 0], [0, 2]]

[[net]]
name = "F"
pins = [[1, 0], [1, 2]]

[[net]]
name = "B"
pins = [[3, 0], [3, 2]]

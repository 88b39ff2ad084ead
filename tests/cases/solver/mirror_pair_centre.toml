[case]
name = "mirror_pair_centre"
kind = "route"
about = "A mirrored pair changes tracks on both sides of a feed-through that climbs the centre column, and the mirror keeps the runs of both rails beside it equal."
derivation = "exhaustive search"
rlimit = 20000000
pairs = [["A", "B"]]
mirror = true

[expect]
length = 3480
vias = 6

[grid]
x = [0, 480, 960, 1440, 1920]
y = [0, 420, 840]

[[net]]
name = "A"
pins = [[0, 0], [1, 2]]

[[net]]
name = "B"
pins = [[4, 0], [3, 2]]

[[net]]
name = "F"
pins = [[2, 0], [2, 2]]

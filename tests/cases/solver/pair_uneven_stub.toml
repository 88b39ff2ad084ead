[case]
name = "pair_uneven_stub"
kind = "route"
about = "On an uneven pitch only a 240 nm stub brings rail B to the 720 nm of rail A, 240 nm over the unmatched optimum."
derivation = "A needs at least 720 nm and B must equal it, and the 240 nm segments on either side of B are the only way to add exactly 240 nm, for 2 x 720 nm with no via."
rlimit = 20000000
pairs = [["A", "B"]]

[expect]
length = 1440
vias = 0

[grid]
x = [0, 240, 720, 960, 1680]
y = [0, 420, 840]

[[net]]
name = "A"
pins = [[1, 0], [3, 0]]

[[net]]
name = "B"
pins = [[1, 2], [2, 2]]

[case]
name = "pair_straight"
kind = "route"
about = "Two rails run straight along tracks 0 and 2 with nothing between them, so matching costs nothing."
derivation = "Each rail needs at least the 1440 nm between its pins, and the straight rails are two tracks apart, so they share no run and both take 1440 nm with no via."
rlimit = 20000000
pairs = [["A", "B"]]

[expect]
length = 2880
vias = 0

[grid]
x = [0, 480, 960, 1440]
y = [0, 420, 840]

[[net]]
name = "A"
pins = [[0, 0], [3, 0]]

[[net]]
name = "B"
pins = [[0, 2], [3, 2]]

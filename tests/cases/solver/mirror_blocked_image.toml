[case]
name = "mirror_blocked_image"
kind = "route"
about = "Blocked nodes on the right rule out the mirror image of the cheapest route of A, so both rails take a four-via staircase, 4 vias over the matched optimum without the mirror."
derivation = "exhaustive search"
rlimit = 20000000
pairs = [["A", "B"]]
mirror = true

[expect]
length = 3120
vias = 8

[grid]
x = [0, 480, 960, 1440]
y = [0, 420, 840, 1260]
blocked = [[1, 0], [3, 2], [3, 3]]

[[net]]
name = "A"
pins = [[0, 0], [1, 2]]

[[net]]
name = "B"
pins = [[3, 0], [2, 2]]

[[net]]
name = "F"
pins = [[1, 3], [2, 3]]

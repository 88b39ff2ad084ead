[case]
name = "large_mirror_slice"
kind = "route"
about = "A mirrored slice with two pairs that change tracks and a feed-through across the axis on a six-stop grid."
derivation = "exhaustive search"
rlimit = 20000000
pairs = [["A", "B"], ["C", "D"]]
mirror = true

[expect]
length = 9600
vias = 8

[grid]
x = [0, 480, 960, 1440, 1920, 2400]
y = [0, 420, 840, 1260]
columns = [0, 2, 3, 5]

[[net]]
name = "A"
pins = [[0, 0], [2, 2]]

[[net]]
name = "B"
pins = [[5, 0], [3, 2]]

[[net]]
name = "C"
pins = [[0, 3], [1, 1]]

[[net]]
name = "D"
pins = [[5, 3], [4, 1]]

[[net]]
name = "F"
pins = [[1, 0], [4, 0]]

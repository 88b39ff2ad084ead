[case]
name = "mirror_feed_axis"
kind = "route"
about = "A feed-through that crosses the mirror axis must avoid the blocked centre node with a detour that is its own mirror image."
derivation = "exhaustive search"
rlimit = 20000000
pairs = [["A", "B"]]
mirror = true

[expect]
length = 3720
vias = 4

[grid]
x = [0, 480, 960, 1440, 1920]
y = [0, 420, 840]
columns = [0, 1, 3, 4]
blocked = [[2, 1]]

[[net]]
name = "A"
pins = [[0, 0], [1, 0]]

[[net]]
name = "B"
pins = [[4, 0], [3, 0]]

[[net]]
name = "F"
pins = [[0, 1], [4, 1]]

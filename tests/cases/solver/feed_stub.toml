[case]
name = "feed_stub"
kind = "route"
about = "Feed-through F lies beside rail A only, so F takes a stub along track 2 beside rail B to equalise the runs, 900 nm and 2 vias over the unmatched optimum."
derivation = "exhaustive search"
rlimit = 20000000
pairs = [["A", "B"]]

[expect]
length = 2340
vias = 2

[grid]
x = [0, 480]
y = [0, 420, 840, 1260]
columns = [0]

[[net]]
name = "A"
pins = [[0, 0], [1, 0]]

[[net]]
name = "F"
pins = [[0, 1], [1, 1]]

[[net]]
name = "B"
pins = [[0, 3], [1, 3]]

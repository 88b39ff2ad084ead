[case]
name = "run_split_feed"
kind = "route"
about = "Feed-through F changes from the track beside A to the track beside B at the only column that reaches both, so it takes stubs to run 1440 nm beside each rail, 960 nm over the unmatched optimum."
derivation = "exhaustive search"
rlimit = 20000000
pairs = [["A", "B"]]

[expect]
length = 7140
vias = 2

[grid]
x = [0, 480, 960, 1440, 1920]
y = [0, 420, 840, 1260]
columns = [1, 4]

[[net]]
name = "A"
pins = [[0, 0], [4, 0]]

[[net]]
name = "F"
pins = [[0, 1], [4, 2]]

[[net]]
name = "B"
pins = [[0, 3], [4, 3]]

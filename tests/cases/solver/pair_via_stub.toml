[case]
name = "pair_via_stub"
kind = "route"
about = "Rail A must change tracks while rail B is straight, so B takes a stub down column 0 to track 2, 420 nm of Metal2 and 2 vias over the unmatched optimum."
derivation = "exhaustive search"
rlimit = 20000000
pairs = [["A", "B"]]

[expect]
length = 2760
vias = 4

[grid]
x = [0, 480, 960]
y = [0, 420, 840, 1260]

[[net]]
name = "A"
pins = [[0, 0], [2, 1]]

[[net]]
name = "B"
pins = [[0, 3], [2, 3]]

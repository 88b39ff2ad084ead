[case]
name = "two_pairs_stub"
kind = "route"
about = "Pairs A-B and C-D lie in the track order A, C, D, B, the short rail C takes a 960 nm stub to match D, and the runs match only with the twins exchanged (run(A, C) against run(B, D))."
derivation = "A, B and D need 1920 nm each and C must match D, which the straight tracks with the C stub to stop 4 give. The runs A-C and B-D are then both 1920 nm and A-D and B-C both zero."
rlimit = 20000000
pairs = [["A", "B"], ["C", "D"]]

[expect]
length = 7680
vias = 0

[grid]
x = [0, 480, 960, 1440, 1920]
y = [0, 420, 840, 1260]

[[net]]
name = "A"
pins = [[0, 0], [4, 0]]

[[net]]
name = "C"
pins = [[0, 1], [2, 1]]

[[net]]
name = "D"
pins = [[0, 2], [4, 2]]

[[net]]
name = "B"
pins = [[0, 3], [4, 3]]

[case]
name = "run_middle_feed"
kind = "route"
about = "Feed-through F runs on the middle track between the rails, so both rails see the same 960 nm run and matching costs nothing."
derivation = "Every net needs at least the 960 nm between its pins, and the three straight routes give run(A, F) = run(B, F) = 960 nm with no via."
rlimit = 20000000
pairs = [["A", "B"]]

[expect]
length = 2880
vias = 0

[grid]
x = [0, 480, 960]
y = [0, 420, 840]

[[net]]
name = "A"
pins = [[0, 0], [2, 0]]

[[net]]
name = "F"
pins = [[0, 1], [2, 1]]

[[net]]
name = "B"
pins = [[0, 2], [2, 2]]

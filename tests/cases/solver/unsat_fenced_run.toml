[case]
name = "unsat_fenced_run"
kind = "route"
about = "Feed-through F is forced to run beside rail A, and the blocked track 2 leaves no way to give rail B an equal run."
derivation = "With no column at stop 1 every net must use the Metal1 edge between its own pins, so run(A, F) = 480 nm, and with track 2 blocked no edge of F or B can lie beside the other."
rlimit = 20000000
pairs = [["A", "B"]]

[expect]
unsat = true

[grid]
x = [0, 480]
y = [0, 420, 840, 1260]
columns = [0]
blocked = [[0, 2], [1, 2]]

[[net]]
name = "A"
pins = [[0, 0], [1, 0]]

[[net]]
name = "F"
pins = [[0, 1], [1, 1]]

[[net]]
name = "B"
pins = [[0, 3], [1, 3]]

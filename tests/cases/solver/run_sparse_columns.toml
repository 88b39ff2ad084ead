[case]
name = "run_sparse_columns"
kind = "route"
about = "Columns 1 and 3 are consecutive entries of the column list although a stop without a column lies between them, so the Metal2 of F runs beside both rails and matching costs nothing."
derivation = "Every net needs at least 840 nm of Metal2 and 2 vias to join its two tracks, and the straight climbs at the own stops reach that bound with run(A, F) = run(B, F) = 840 nm, because columns 1 and 3 are consecutive."
rlimit = 20000000
pairs = [["A", "B"]]

[expect]
length = 2520
vias = 6

[grid]
x = [0, 480, 960, 1440]
y = [0, 420, 840]
columns = [0, 1, 3]

[[net]]
name = "A"
pins = [[0, 0], [0, 2]]

[[net]]
name = "F"
pins = [[1, 0], [1, 2]]

[[net]]
name = "B"
pins = [[3, 0], [3, 2]]

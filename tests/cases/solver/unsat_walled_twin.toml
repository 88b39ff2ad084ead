[case]
name = "unsat_walled_twin"
kind = "route"
about = "Rail B is walled in by a blocked node and by pins of A, so it cannot reach the Metal1 length that rail A needs."
derivation = "A needs at least 960 nm of Metal1, while B can use only the 480 nm edge between its pins because node [2, 1] is blocked and the only column, at stop 2, is reached only through the pin of A at [2, 0]."
rlimit = 20000000
pairs = [["A", "B"]]

[expect]
unsat = true

[grid]
x = [0, 480, 960]
y = [0, 420]
columns = [2]
blocked = [[2, 1]]

[[net]]
name = "A"
pins = [[0, 0], [2, 0]]

[[net]]
name = "B"
pins = [[0, 1], [1, 1]]

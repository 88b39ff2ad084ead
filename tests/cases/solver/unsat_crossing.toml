[case]
name = "unsat_crossing"
kind = "route"
about = "The rails must cross, but the only column lies at the stop that both must pass, so no route exists even unmatched."
derivation = "A can change tracks only through the column at stop 1, which uses both Metal1 nodes of stop 1, and B must pass stop 1 on Metal1 as well."
rlimit = 20000000
pairs = [["A", "B"]]

[expect]
unsat = true

[grid]
x = [0, 480, 960]
y = [0, 420]
columns = [1]

[[net]]
name = "A"
pins = [[0, 0], [2, 1]]

[[net]]
name = "B"
pins = [[0, 1], [2, 0]]

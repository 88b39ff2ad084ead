[case]
name = "unmatched_pair"
kind = "route"
about = "Without Metal2 each rail keeps to its own track, and the blocked end of track 2 holds B to half the length of A, so no matched route exists."
derivation = "A must run the whole of track 0 from stop 0 to stop 2, 960 nm. B can reach only stops 0 and 1 of track 2, so its Metal1 is 480 nm at most, and the pair can't be matched. Unmatched, both rails route straight."
rlimit = 20000000
pairs = [["A", "B"]]

[expect]
unsat = true

[grid]
x = [0, 480, 960]
y = [0, 420, 840]
columns = []
blocked = [[2, 2]]

[[net]]
name = "A"
pins = [[0, 0], [2, 0]]

[[net]]
name = "B"
pins = [[0, 2], [1, 2]]

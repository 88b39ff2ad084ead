[case]
name = "place_unsat_gate_span"
kind = "place"
about = "Input A drives three gates and its twin B one gate only, so their spans cannot be equal."
derivation = "Three gates of A lie at three different odd positions, so span(A) is at least 4, while B appears only at one gate and has span 0."
rlimit = 20000000
pairs = [["A", "B"]]

[expect]
unsat = true

[costs]
gate = 130
contacted = 380
uncontacted = 265
break = 890
end = 340
ports = ["A", "B", "W", "X", "Y", "Z", "VDD", "VSS"]

[[device]]
name = "MN1"
row = "n"
gate = "A"
drain = "W"
source = "VSS"

[[device]]
name = "MN2"
row = "n"
gate = "A"
drain = "X"
source = "VSS"

[[device]]
name = "MN3"
row = "n"
gate = "A"
drain = "Y"
source = "VSS"

[[device]]
name = "MN4"
row = "n"
gate = "B"
drain = "Z"
source = "VSS"

[[device]]
name = "MP1"
row = "p"
gate = "A"
drain = "W"
source = "VDD"

[[device]]
name = "MP2"
row = "p"
gate = "A"
drain = "X"
source = "VDD"

[[device]]
name = "MP3"
row = "p"
gate = "A"
drain = "Y"
source = "VDD"

[[device]]
name = "MP4"
row = "p"
gate = "B"
drain = "Z"
source = "VDD"

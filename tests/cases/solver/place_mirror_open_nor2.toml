[case]
name = "place_mirror_open_nor2"
kind = "place"
about = "The balanced NOR2 mirrored about KO, with one empty n slot in each half, 115 nm of width over the unmatched optimum."
derivation = "exhaustive search"
rlimit = 20000000
pairs = [["Q0", "Q1"], ["X0", "X1"]]
mirror = true

[expect]
width = 2340
wirelength = 8

[costs]
gate = 130
contacted = 380
uncontacted = 265
break = 890
end = 340
ports = ["Q0", "Q1", "KO", "VDD", "VSS"]

[[device]]
name = "MN1"
row = "n"
gate = "Q0"
drain = "KO"
source = "VSS"

[[device]]
name = "MN2"
row = "n"
gate = "Q1"
drain = "KO"
source = "VSS"

[[device]]
name = "MP1"
row = "p"
gate = "Q0"
drain = "X0"
source = "VDD"

[[device]]
name = "MP2"
row = "p"
gate = "Q1"
drain = "KO"
source = "X0"

[[device]]
name = "MP3"
row = "p"
gate = "Q1"
drain = "X1"
source = "VDD"

[[device]]
name = "MP4"
row = "p"
gate = "Q0"
drain = "KO"
source = "X1"

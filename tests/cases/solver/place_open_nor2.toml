[case]
name = "place_open_nor2"
kind = "place"
about = "A balanced NOR2 with two n and four p devices. Its n devices share KO under the two columns at one end, so the n row ends beside a VSS contact at the open cost of 380 nm, and the two empty n slots add nothing to the last gap."
derivation = "exhaustive search"
rlimit = 20000000
pairs = [["Q0", "Q1"]]

[expect]
width = 2225
wirelength = 10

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

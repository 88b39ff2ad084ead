[case]
name = "place_open_contacted_source"
kind = "place"
about = "The output slice of the NCL bit without the mirror, the balanced NOR2 of Q0 and Q1 and the inverters from Z0 to Q0 and from Z1 to Q1. In every least-width placement an empty n slot stands beside the VSS source of an n device, so that gap costs the n row the open 380 nm and not a break."
derivation = "exhaustive search"
rlimit = 20000000
pairs = [["Q0", "Q1"], ["Z0", "Z1"], ["X0", "X1"]]

[expect]
width = 3245
wirelength = 16

[costs]
gate = 130
contacted = 380
uncontacted = 265
break = 890
end = 340
ports = ["Z0", "Z1", "Q0", "Q1", "KO", "VDD", "VSS"]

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

[[device]]
name = "MN3"
row = "n"
gate = "Z0"
drain = "Q0"
source = "VSS"

[[device]]
name = "MP5"
row = "p"
gate = "Z0"
drain = "Q0"
source = "VDD"

[[device]]
name = "MN4"
row = "n"
gate = "Z1"
drain = "Q1"
source = "VSS"

[[device]]
name = "MP6"
row = "p"
gate = "Z1"
drain = "Q1"
source = "VDD"

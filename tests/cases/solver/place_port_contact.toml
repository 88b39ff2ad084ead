[case]
name = "place_port_contact"
kind = "place"
about = "Net Z has only two terminals but is a port, so the region it shares stays contacted, while the series node P1 across from it is not."
derivation = "Z is a port, so its shared region costs 380 nm against 265 nm for the series node P1, the gap takes the larger, and the width is 2 x 340 + 2 x 130 + 380 = 1320 nm with every net at one position."
rlimit = 20000000
pairs = [["A0", "A1"], ["S0", "S1"], ["W0", "W1"]]

[expect]
width = 1320
wirelength = 0

[costs]
gate = 130
contacted = 380
uncontacted = 265
break = 890
end = 340
ports = ["A0", "A1", "S0", "S1", "W0", "W1", "Z"]

[[device]]
name = "MN1"
row = "n"
gate = "A0"
drain = "Z"
source = "S0"

[[device]]
name = "MN2"
row = "n"
gate = "A1"
drain = "Z"
source = "S1"

[[device]]
name = "MP1"
row = "p"
gate = "A0"
drain = "P1"
source = "W0"

[[device]]
name = "MP2"
row = "p"
gate = "A1"
drain = "P1"
source = "W1"

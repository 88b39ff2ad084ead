[case]
name = "place_gate_contact"
kind = "place"
about = "Net Z has only two terminals and is no port, but it drives the gates of MN3 and MP3, so the region it shares stays contacted."
derivation = "The Z region costs 380 nm against 265 nm for the series node P1 and the third column shares no net, so the width is 2 x 340 + 3 x 130 + 380 + 890 = 2340 nm. Z then reaches from its region to the gate of the neighbouring column, a span of 3, and every other net sits at one position."
rlimit = 20000000
pairs = [["A0", "A1"], ["S0", "S1"], ["W0", "W1"]]

[expect]
width = 2340
wirelength = 3

[costs]
gate = 130
contacted = 380
uncontacted = 265
break = 890
end = 340
ports = ["A0", "A1", "S0", "S1", "W0", "W1", "X"]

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

[[device]]
name = "MN3"
row = "n"
gate = "Z"
drain = "X"
source = "VSS"

[[device]]
name = "MP3"
row = "p"
gate = "Z"
drain = "X"
source = "VDD"

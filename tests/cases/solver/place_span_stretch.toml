[case]
name = "place_span_stretch"
kind = "place"
about = "The NAND2 output Y1 spans more than the inverter output Y0, so the n row breaks to pull Y1 together, 510 nm of width over the unmatched optimum."
derivation = "exhaustive search"
rlimit = 20000000
pairs = [["Y0", "Y1"]]

[expect]
width = 2340
wirelength = 2

[costs]
gate = 130
contacted = 380
uncontacted = 265
break = 890
end = 340
ports = ["A", "B", "C", "Y0", "Y1", "VDD", "VSS"]

[[device]]
name = "MN1"
row = "n"
gate = "A"
drain = "Y1"
source = "N1"

[[device]]
name = "MN2"
row = "n"
gate = "B"
drain = "N1"
source = "VSS"

[[device]]
name = "MN3"
row = "n"
gate = "C"
drain = "Y0"
source = "VSS"

[[device]]
name = "MP1"
row = "p"
gate = "A"
drain = "Y1"
source = "VDD"

[[device]]
name = "MP2"
row = "p"
gate = "B"
drain = "Y1"
source = "VDD"

[[device]]
name = "MP3"
row = "p"
gate = "C"
drain = "Y0"
source = "VDD"

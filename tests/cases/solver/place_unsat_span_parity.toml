[case]
name = "place_unsat_span_parity"
kind = "place"
about = "Output Y0 also drives a gate while its twin Y1 sits only in diffusion, so their spans differ in parity."
derivation = "Y1 appears only in regions at even positions, so its span is even, while the gate of Y0 lies outside the two regions beside MN3 and MP3 and makes the span of Y0 odd."
rlimit = 20000000
pairs = [["Y0", "Y1"]]

[expect]
unsat = true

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
name = "MN4"
row = "n"
gate = "Y0"
drain = "Z"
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

[[device]]
name = "MP4"
row = "p"
gate = "Y0"
drain = "Z"
source = "VDD"

[case]
name = "place_mirror_nclbit"
kind = "place"
about = "An NCL register bit with one TH22 per rail and the balanced NOR2 for KO gated by the output rails, as drs_nclbit_1 was before its inner rails, 30 transistors placed as mirror images about KO with one empty n slot in each half."
derivation = "exhaustive search"
rlimit = 50000000
# N1, P1 and X are pairs only because the mirror takes the image of each net from the pairs
pairs = [["D0", "D1"], ["Q0", "Q1"], ["Z0", "Z1"], ["N2_0", "N2_1"], ["P2_0", "P2_1"],
         ["N1_0", "N1_1"], ["P1_0", "P1_1"], ["X0", "X1"]]
mirror = true

[expect]
width = 9250
wirelength = 86

[costs]
gate = 130
contacted = 380
uncontacted = 265
break = 890
end = 340
ports = ["D0", "D1", "KI", "Q0", "Q1", "KO", "VDD", "VSS"]

[[device]]
name = "MN1_0"
row = "n"
gate = "D0"
drain = "Z0"
source = "N1_0"

[[device]]
name = "MN2_0"
row = "n"
gate = "KI"
drain = "N1_0"
source = "VSS"

[[device]]
name = "MN3_0"
row = "n"
gate = "Q0"
drain = "Z0"
source = "N2_0"

[[device]]
name = "MN4_0"
row = "n"
gate = "D0"
drain = "N2_0"
source = "VSS"

[[device]]
name = "MN5_0"
row = "n"
gate = "KI"
drain = "N2_0"
source = "VSS"

[[device]]
name = "MP1_0"
row = "p"
gate = "D0"
drain = "Z0"
source = "P1_0"

[[device]]
name = "MP2_0"
row = "p"
gate = "KI"
drain = "P1_0"
source = "VDD"

[[device]]
name = "MP3_0"
row = "p"
gate = "Q0"
drain = "Z0"
source = "P2_0"

[[device]]
name = "MP4_0"
row = "p"
gate = "D0"
drain = "P2_0"
source = "VDD"

[[device]]
name = "MP5_0"
row = "p"
gate = "KI"
drain = "P2_0"
source = "VDD"

[[device]]
name = "MN6_0"
row = "n"
gate = "Z0"
drain = "Q0"
source = "VSS"

[[device]]
name = "MP6_0"
row = "p"
gate = "Z0"
drain = "Q0"
source = "VDD"

[[device]]
name = "MN1_1"
row = "n"
gate = "D1"
drain = "Z1"
source = "N1_1"

[[device]]
name = "MN2_1"
row = "n"
gate = "KI"
drain = "N1_1"
source = "VSS"

[[device]]
name = "MN3_1"
row = "n"
gate = "Q1"
drain = "Z1"
source = "N2_1"

[[device]]
name = "MN4_1"
row = "n"
gate = "D1"
drain = "N2_1"
source = "VSS"

[[device]]
name = "MN5_1"
row = "n"
gate = "KI"
drain = "N2_1"
source = "VSS"

[[device]]
name = "MP1_1"
row = "p"
gate = "D1"
drain = "Z1"
source = "P1_1"

[[device]]
name = "MP2_1"
row = "p"
gate = "KI"
drain = "P1_1"
source = "VDD"

[[device]]
name = "MP3_1"
row = "p"
gate = "Q1"
drain = "Z1"
source = "P2_1"

[[device]]
name = "MP4_1"
row = "p"
gate = "D1"
drain = "P2_1"
source = "VDD"

[[device]]
name = "MP5_1"
row = "p"
gate = "KI"
drain = "P2_1"
source = "VDD"

[[device]]
name = "MN6_1"
row = "n"
gate = "Z1"
drain = "Q1"
source = "VSS"

[[device]]
name = "MP6_1"
row = "p"
gate = "Z1"
drain = "Q1"
source = "VDD"

[[device]]
name = "MN7_0"
row = "n"
gate = "Q0"
drain = "KO"
source = "VSS"

[[device]]
name = "MN7_1"
row = "n"
gate = "Q1"
drain = "KO"
source = "VSS"

[[device]]
name = "MP7_0"
row = "p"
gate = "Q0"
drain = "X0"
source = "VDD"

[[device]]
name = "MP8_0"
row = "p"
gate = "Q1"
drain = "KO"
source = "X0"

[[device]]
name = "MP7_1"
row = "p"
gate = "Q1"
drain = "X1"
source = "VDD"

[[device]]
name = "MP8_1"
row = "p"
gate = "Q0"
drain = "KO"
source = "X1"

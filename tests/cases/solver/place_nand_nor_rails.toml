[case]
name = "place_nand_nor_rails"
kind = "place"
about = "A NAND2 rail and a NOR2 rail whose outputs must have equal spans."
derivation = "exhaustive search"
rlimit = 20000000
pairs = [["A0", "A1"], ["B0", "B1"], ["Y0", "Y1"]]

[expect]
width = 2340
wirelength = 4

[costs]
gate = 130
contacted = 380
uncontacted = 265
break = 890
end = 340
ports = ["A0", "A1", "B0", "B1", "Y0", "Y1", "VDD", "VSS"]

[[device]]
name = "MN1"
row = "n"
gate = "A1"
drain = "Y1"
source = "N1"

[[device]]
name = "MN2"
row = "n"
gate = "B1"
drain = "N1"
source = "VSS"

[[device]]
name = "MN3"
row = "n"
gate = "A0"
drain = "Y0"
source = "VSS"

[[device]]
name = "MN4"
row = "n"
gate = "B0"
drain = "Y0"
source = "VSS"

[[device]]
name = "MP1"
row = "p"
gate = "A1"
drain = "Y1"
source = "VDD"

[[device]]
name = "MP2"
row = "p"
gate = "B1"
drain = "Y1"
source = "VDD"

[[device]]
name = "MP3"
row = "p"
gate = "A0"
drain = "Y0"
source = "P1"

[[device]]
name = "MP4"
row = "p"
gate = "B0"
drain = "P1"
source = "VDD"

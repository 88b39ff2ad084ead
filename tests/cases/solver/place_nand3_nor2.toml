[case]
name = "place_nand3_nor2"
kind = "place"
about = "A NAND3 rail and a NOR2 rail in five columns, where the equal output spans cost a break, 510 nm of width over the unmatched optimum."
derivation = "exhaustive search"
rlimit = 20000000
pairs = [["Y0", "Y1"]]

[expect]
width = 3360
wirelength = 6

[costs]
gate = 130
contacted = 380
uncontacted = 265
break = 890
end = 340
ports = ["A", "B", "C", "D", "E", "Y0", "Y1", "VDD", "VSS"]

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
source = "N2"

[[device]]
name = "MN3"
row = "n"
gate = "C"
drain = "N2"
source = "VSS"

[[device]]
name = "MN4"
row = "n"
gate = "D"
drain = "Y0"
source = "VSS"

[[device]]
name = "MN5"
row = "n"
gate = "E"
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
drain = "Y1"
source = "VDD"

[[device]]
name = "MP4"
row = "p"
gate = "D"
drain = "Y0"
source = "P1"

[[device]]
name = "MP5"
row = "p"
gate = "E"
drain = "P1"
source = "VDD"

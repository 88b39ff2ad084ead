[case]
name = "place_mirror_inverter_pair"
kind = "place"
about = "The inverter rails placed as mirror images about the centre line."
derivation = "Sharing the supplies in the middle is its own mirror image and gives one contacted gap, 2 x 340 + 2 x 130 + 380 = 1320 nm, with every net at one position."
rlimit = 20000000
pairs = [["A0", "A1"], ["Y0", "Y1"]]
mirror = true

[expect]
width = 1320
wirelength = 0

[costs]
gate = 130
contacted = 380
uncontacted = 265
break = 890
end = 340
ports = ["A0", "A1", "Y0", "Y1", "VDD", "VSS"]

[[device]]
name = "MN0"
row = "n"
gate = "A0"
drain = "Y0"
source = "VSS"

[[device]]
name = "MN1"
row = "n"
gate = "A1"
drain = "Y1"
source = "VSS"

[[device]]
name = "MP0"
row = "p"
gate = "A0"
drain = "Y0"
source = "VDD"

[[device]]
name = "MP1"
row = "p"
gate = "A1"
drain = "Y1"
source = "VDD"

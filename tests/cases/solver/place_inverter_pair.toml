[case]
name = "place_inverter_pair"
kind = "place"
about = "Two inverter rails share the supplies in the middle, and the shared supply region is contacted although each supply has only two terminals."
derivation = "Sharing VSS and VDD between the columns gives one contacted gap of 380 nm, for 2 x 340 + 2 x 130 + 380 = 1320 nm, and every net then sits at one position."
rlimit = 20000000
pairs = [["A0", "A1"], ["Y0", "Y1"]]

[expect]
width = 1320
wirelength = 0

[costs]
gate = 130
contacted = 380
uncontacted = 265
break = 890
end = 340
ports = ["A0", "A1", "Y0", "Y1"]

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

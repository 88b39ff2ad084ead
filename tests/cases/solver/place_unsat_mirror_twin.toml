[case]
name = "place_unsat_mirror_twin"
kind = "place"
about = "Under the mirror every device needs a twin with the exchanged gate and the same diffusion nets, and MN3 has none."
derivation = "The mirror image of MN3 would be an n device with gate B between N1 and VSS, which does not exist."
rlimit = 20000000
pairs = [["A", "B"]]
mirror = true

[expect]
unsat = true

[costs]
gate = 130
contacted = 380
uncontacted = 265
break = 890
end = 340
ports = ["A", "B", "Y", "Z", "VDD", "VSS"]

[[device]]
name = "MN1"
row = "n"
gate = "A"
drain = "Y"
source = "VSS"

[[device]]
name = "MN2"
row = "n"
gate = "B"
drain = "Z"
source = "N1"

[[device]]
name = "MN3"
row = "n"
gate = "A"
drain = "N1"
source = "VSS"

[[device]]
name = "MN4"
row = "n"
gate = "B"
drain = "Y"
source = "VSS"

[[device]]
name = "MP1"
row = "p"
gate = "A"
drain = "Y"
source = "VDD"

[[device]]
name = "MP2"
row = "p"
gate = "B"
drain = "Z"
source = "VDD"

[[device]]
name = "MP3"
row = "p"
gate = "A"
drain = "Z"
source = "VDD"

[[device]]
name = "MP4"
row = "p"
gate = "B"
drain = "Y"
source = "VDD"

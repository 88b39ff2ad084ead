[cell]
name = "drs_test_invpair_1"
pins = { A0 = "INPUT", A1 = "INPUT", Y0 = "OUTPUT", Y1 = "OUTPUT" }
pairs = [["A0", "A1"], ["Y0", "Y1"]]
mirror = true

# from the figure search, drsgen --figures
[figures]
contact_offset = 0.000
width = 1.320
wirelength = 0
route_length = 4.200
vias = 4

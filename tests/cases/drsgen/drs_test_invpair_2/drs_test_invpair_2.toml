[cell]
name = "drs_test_invpair_2"
pins = { A0 = "INPUT", A1 = "INPUT", Y0 = "OUTPUT", Y1 = "OUTPUT" }
pairs = [["A0", "A1"], ["Y0", "Y1"]]
mirror = true

# from the figure search, drsgen --figures
[figures]
contact_offset = 0.000
width = 2.340
wirelength = 4
route_length = 5.220
vias = 4

[cell]
name = "drs_test_aoi22"
pins = { A1 = "INPUT", A2 = "INPUT", B1 = "INPUT", B2 = "INPUT", Y = "OUTPUT" }

# from the figure search, drsgen --figures
[figures]
contact_offset = 0.000
width = 2.340
wirelength = 10
route_length = 5.910
vias = 2

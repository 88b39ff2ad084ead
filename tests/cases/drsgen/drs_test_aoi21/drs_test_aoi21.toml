[cell]
name = "drs_test_aoi21"
pins = { A1 = "INPUT", A2 = "INPUT", B = "INPUT", Y = "OUTPUT" }

# from the figure search, drsgen --figures
[figures]
contact_offset = 0.000
width = 1.830
wirelength = 6
route_length = 4.470
vias = 2

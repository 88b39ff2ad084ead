[cell]
name = "drs_test_bufpair_1"
pins = { D0 = "INPUT", D1 = "INPUT", Q0 = "OUTPUT", Q1 = "OUTPUT" }
pairs = [["D0", "D1"], ["Q0", "Q1"], ["Q0B", "Q1B"]]
mirror = true

# from the figure search, drsgen --figures
[figures]
contact_offset = 0.000
width = 2.850
wirelength = 6
route_length = 9.780
vias = 4

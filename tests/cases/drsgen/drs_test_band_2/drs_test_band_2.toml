[cell]
name = "drs_test_band_2"
pins = { Q0 = "INPUT", Q1 = "INPUT", KO = "OUTPUT" }
pairs = [["Q0", "Q1"]]
images = [["X0", "X1"]]
mirror = true

[floorplan]
centre = "KO"
spare_columns = 0

[[band]]
pair = ["Q0", "Q1"]
tracks = [4, 5]
side = "KO"
side_tracks = [3, 6]
entry = 0

# from the figure search, drsgen --figures
[figures]
contact_offset = 0.000
width = 2.340
wirelength = 8
route_length = 5.100
vias = 2

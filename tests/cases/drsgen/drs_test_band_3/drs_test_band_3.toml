[cell]
name = "drs_test_band_3"
pins = { D0 = "INPUT", D1 = "INPUT", KI = "INPUT", Q0 = "OUTPUT", Q1 = "OUTPUT" }
pairs = [["D0", "D1"], ["Q0", "Q1"]]
images = [["N1_0", "N1_1"]]
mirror = true

[floorplan]
spare_columns = 0

[[band]]
pair = ["Q0", "Q1"]
tracks = [4, 5]
side = "KI"
side_tracks = [3, 6]
entry = 0

# from the figure search, drsgen --figures, which stops at the band as the drawn run must
[figures]
contact_offset = 0.000
width = 2.340
wirelength = 6

[cell]
name = "drs_test_band_1"
pins = { D0 = "INPUT", D1 = "INPUT", KI = "INPUT", Q0 = "OUTPUT", Q1 = "OUTPUT", KO = "OUTPUT" }
pairs = [["D0", "D1"], ["Q0", "Q1"]]
images = [["N1_0", "N1_1"], ["X0", "X1"]]
mirror = true

[floorplan]
centre = "KO"

[[band]]
pair = ["Q0", "Q1"]
tracks = [4, 5]
side = "KI"
side_tracks = [3, 6]
entry = 1

[solver]
improve_rounds = 1

# from the figure search, drsgen --figures
[figures]
contact_offset = 0.000
width = 4.380
wirelength = 28
route_length = 24.120
vias = 20

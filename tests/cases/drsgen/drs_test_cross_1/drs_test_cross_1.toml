[cell]
name = "drs_test_cross_1"
pins = { D0 = "INPUT", D1 = "INPUT", KI = "INPUT", Q0 = "OUTPUT", Q1 = "OUTPUT", KO = "OUTPUT" }
pairs = [["D0", "D1"], ["Q0", "Q1"]]
images = [["N1_0", "N1_1"], ["X0", "X1"]]
mirror = true

# no band: the balanced NOR2 gates each rail's half with both Q0 and Q1, so the pair crosses the centre line
[floorplan]
centre = "KO"

[solver]
improve_rounds = 1

# from the figure search, drsgen --figures; the routes that it found at the first two placements were not
# drawn, so no route figures are stated
[figures]
contact_offset = 0.000
width = 4.380
wirelength = 28

# drs_char.toml cut to a 2 by 2 grid and the tt corner, for the input tests

[library]
name = "drs"
corners = "tests/cases/drschar/corners_tt.toml"
cells = ["drs_th22_1"]
cell_file = "cells/{cell}/{cell}.char.toml"
schematic = "cells/{cell}/{cell}.spice"
netlist = "build/extracted/{cell}.spice"
lef = "lef/{cell}.lef"

[grid]
slew_ns = [0.03, 0.2]
load_pf = [0.002, 0.01]

[stimulus]
first_edge_ns = 0.5
settle_ns = 2
setup_slew_ns = 0.02
max_step_ns = 0.05
options = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12"

# drs_char.toml with drs_nclbit_1 added, for the dry-run count

[library]
name = "drs"
corners = "signoff/regstudy.limits.toml"
cells = ["drs_th22_1", "drs_nclbit_1"]
cell_file = "cells/{cell}/{cell}.char.toml"
schematic = "cells/{cell}/{cell}.spice"
netlist = "build/extracted/{cell}.spice"
lef = "lef/{cell}.lef"

# input slew (20% to 80%) and output load; the loads span one kit input to a long routed net
[grid]
slew_ns = [0.01, 0.03, 0.08, 0.2, 0.5, 1.2]
load_pf = [0.0005, 0.002, 0.005, 0.01, 0.02, 0.04]

# every edge gets a slot of its ramp plus settle_ns, after which each output and net must be within 1% of its rail;
# set-up edges ramp at setup_slew_ns
[stimulus]
first_edge_ns = 0.5
settle_ns = 2
setup_slew_ns = 0.02
max_step_ns = 0.05
options = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12"

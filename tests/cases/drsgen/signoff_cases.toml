# A sign-off configuration for the drsgen cases that are checked with the kit's decks outside CI. Draw them
# first into build/cases, for each CELL:
#   build/cmake/drsgen --template template/sg13g2_slice.toml --cell tests/cases/drsgen/CELL \
#       --gds build/cases/CELL.gds --lef build/cases/CELL.lef
# and then, from the project's root:
#   signoff run tests/cases/drsgen/signoff_cases.toml --only drc,lvs,abutment,lef
include = "signoff/regstudy.limits.toml"

[library]
cells = ["drs_test_bufpair_1", "drs_test_band_2"]
layout = "build/cases/{cell}.gds"
schematic = "tests/cases/drsgen/{cell}/{cell}.spice"
lef = ["build/cases/{cell}.lef"]

[[cell]]
name = "drs_test_bufpair_1"
ports = "D0 D1 Q0 Q1 VDD VSS"
joined = ["VDD", "VSS"]

[[cell]]
name = "drs_test_band_2"
ports = "Q0 Q1 KO VDD VSS"
joined = ["VDD", "VSS"]

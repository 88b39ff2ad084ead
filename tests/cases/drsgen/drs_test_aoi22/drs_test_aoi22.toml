[cell]
name = "drs_test_aoi22"
pins = { A1 = "INPUT", A2 = "INPUT", B1 = "INPUT", B2 = "INPUT", Y = "OUTPUT" }

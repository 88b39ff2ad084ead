[cell]
name = "drs_test_aoi21"
pins = { A1 = "INPUT", A2 = "INPUT", B = "INPUT", Y = "OUTPUT" }

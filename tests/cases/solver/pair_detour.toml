[case]
name = "pair_detour"
kind = "route"
about = "Rail A spans two stops and rail B three, so A takes a one-stop stub to match the Metal1 of B, 480 nm over the unmatched optimum."
derivation = "B needs at least 1440 nm of Metal1 and no Metal2 or via, so A must carry exactly 1440 nm of Metal1, which the stub from stop 2 to stop 3 gives, for 2 x 1440 nm in all."
rlimit = 20000000
pairs = [["A", "B"]]

[expect]
length = 2880
vias = 0

[grid]
x = [0, 480, 960, 1440]
y = [0, 420, 840]

[[net]]
name = "A"
pins = [[0, 0], [2, 0]]

[[net]]
name = "B"
pins = [[0, 2], [3, 2]]

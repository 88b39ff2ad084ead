# dualrail-regstudy

dualrail-regstudy is a cell library and a study on IHP SG13G2. It builds a 4-bit pipeline register stage in three ways and measures, after extraction, how far the delay, the supply-current spike and the energy of each depend on the data it holds.

| topology | bit slice | shared circuit |
|---|---|---|
| clocked | multi-bit flip-flop slice | one local clock driver |
| NCL | two TH22 gates and a bit completion | completion tree driving KO |
| PCHB | pre-charge half-buffer with keepers | LACK tree and enable buffer |

Every bit is a pitch-matched full-custom slice of one CoreSite row (3.78 um), drawn by the project's own generator `drsgen` and tiled four high into a macro. The plan is in doc/, the cell reference in doc/cells.rst and the review of the plan in doc/design_review.rst.

## Commands

| command | what it does |
|---|---|
| `make study` | installs what is missing, builds the tools, generates every cell, runs the sign-off and prints the pending list |
| `make check` | installs what is missing, builds and generates, runs ctest and pytest, then `signoff run signoff/regstudy.toml`, then prints the pending list |

Both start from a fresh clone. `make views` copies freshly built LEF files into lef/, which the sign-off compares with a rebuild.

## Tools

The sign-off is the command `signoff`, installed on the machine. It judges what the project builds (kit DRC, LVS, extraction, LEF, originality, abutment, models, benches and planted faults) and is configured in signoff/regstudy.toml, which includes the locked limits in signoff/regstudy.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

| tool | use |
|---|---|
| signoff | sign-off of the library |
| KLayout, Magic, Netgen | kit DRC, extraction and LVS, run by the sign-off; KLayout Python in the tests |
| ngspice 45 | sizing benches and the sign-off's simulations |
| CMake, g++ (C++17) | drsgen and the view writers |
| toml++ 3.4 | TOML reader, from Debian's libtomlplusplus-dev |
| z3-solver 4.13.3.0 | z3 C++ API for the placer-router, from PyPI |
| pytest | Python tests |

scripts/setup.sh installs the Debian and PyPI packages where they are missing and stops with a message when a tool above is not on PATH. The IHP kit is read from $PDK_ROOT/ihp-sg13g2.

## Cells

| cell | function | size (um) | state |
|---|---|---|---|
| drs_th22_1 | TH22 hysteresis gate, 12 transistors | 4.32 by 3.78 | passes drc, abutment, lvs, pex, lef, original and logic; no Liberty yet |

The size is from `signoff run signoff/regstudy.toml` (figure drs_th22_1.area_um2 = 16.33 um2). Everything else that the specification names stands in signoff/pending.

## CI

.ci/run installs its packages, runs `make check`, prints the time of each step and the pending list, and fails unless the sign-off ends in SIGNOFF PASS or SIGNOFF OPEN.

The step times below were measured on this landing with `bash .ci/run` from a fresh clone and an empty HOME, once on 8 cores and once under `taskset -c 0,1`. The packages were already installed, so the install step only checked them.

| step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| install | 5 | 7 |
| make setup | 5 | 4 |
| make tools | 24 | 45 |
| make cells | 0 | 0 |
| make unit | 2 | 2 |
| make signoff | 99 | 125 |
| total | 135 | 183 |

Of the sign-off's time, the planted feedback-cut fault takes about 75 s and the kit DRC and the abutment check about 25 s each on 8 cores.

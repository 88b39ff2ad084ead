# dualrail-regstudy

dualrail-regstudy is a cell library and a study on IHP SG13G2. It builds a 4-bit pipeline register stage in three ways and measures, after extraction, how far the delay, the supply-current spike and the energy of each depend on the data it holds.

| topology | bit slice | shared circuit |
|---|---|---|
| clocked | multi-bit flip-flop slice | one local clock driver |
| NCL | two TH22 gates and a bit completion | completion tree driving KO |
| PCHB | pre-charge half-buffer with keepers | LACK tree and enable buffer |

Every bit is a pitch-matched full-custom slice of one CoreSite row (3.78 um), drawn by the project's own generator `drsgen` and tiled four high into a macro. drsgen orders the transistors and routes every net with z3, and the two rails of each dual-rail pair are matched by hard constraints (doc/generator.rst). The plan is in doc/, the cell reference in doc/cells.rst and the review of the plan in doc/design_review.rst.

## Commands

| command | what it does |
|---|---|
| `make study` | installs what is missing, builds the tools, generates and characterises every cell, runs the sign-off and prints the pending list |
| `make check` | installs what is missing, builds, generates and characterises, runs ctest and pytest, then `signoff run signoff/regstudy.toml`, then prints the pending list |

Both start from a fresh clone. `make lib` extracts the cells with `signoff extract` and characterises them into build/lib. `make views` copies freshly built LEF and Liberty files into lef/ and lib/, which the sign-off compares with a rebuild, and `make specify` writes the Verilog delays from lib/drs_tt.lib into the cells' models.

## Tools

The sign-off is the command `signoff`, installed on the machine. It judges what the project builds (kit DRC, LVS, extraction, LEF, originality, abutment, models, benches and planted faults) and is configured in signoff/regstudy.toml, which includes the locked limits in signoff/regstudy.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

| tool | use |
|---|---|
| signoff | sign-off of the library |
| KLayout, Magic, Netgen | kit DRC, extraction and LVS, run by the sign-off; KLayout Python in the tests |
| ngspice 45 | sizing benches and the sign-off's simulations |
| CMake, g++ (C++17) | drsgen, drschar, drsmeasure and the view writers |
| toml++ 3.4 | TOML reader, from Debian's libtomlplusplus-dev |
| z3-solver 4.13.3.0 | z3 C++ API (z3++.h and libz3 from the wheel) for the placer-router, from PyPI; CMake asks `python3` where the package lies |
| pytest | Python tests |

scripts/setup.sh installs the Debian and PyPI packages where they are missing and stops with a message when a tool above is not on PATH. The IHP kit is read from $PDK_ROOT/ihp-sg13g2.

## Cells

| cell | function | size (um) | state |
|---|---|---|---|
| drs_th22_1 | TH22 hysteresis gate, 12 transistors | 4.32 by 3.78 | placed and routed by drsgen; characterised at tt and ss by drschar; passes drc, abutment, lvs, pex, lef, original, logic, liberty and arcs |
| drs_nclbit_1 | NCL register bit, two TH22 and a balanced NOR2, 30 transistors | 12.00 by 3.78 | placed and routed by drsgen with Q0 and Q1 crossing in a band; characterised at tt and ss by drschar; passes drc, abutment, lvs, pex, lef, original, logic, liberty and arcs; railcheck.py finds its five pairs matched |

The sizes are from `signoff run signoff/regstudy.toml` (figures drs_th22_1.area_um2 = 16.33 um2 and drs_nclbit_1.area_um2 = 45.36 um2). Everything else that the specification names stands in signoff/pending.

## Generator figures

Each cell and each drsgen case that CI draws was generated on one core of this machine, one drsgen process a core, all at once (`taskset -c N build/cmake/drsgen --template template/sg13g2_slice.toml --cell FOLDER --gds FILE --lef FILE`, at the commit that added drs_test_bufpair_1). `make cells` runs the two cells in parallel and took 67 s on 8 cores (126 CPU-seconds) at an earlier commit, within the architecture's budget of 4 CPU-minutes for every cell. The solves are those of the route drawn.

| cell | size (um) | placement rlimit | routing rlimit | solves | wire (um) | vias | wall time on one core (s) |
|---|---|---|---|---|---|---|---|
| drs_th22_1 | 4.32 by 3.78 | 3,808,713 over 7 placements | 53,087,262 over 7 routings | 606 | 13.815 | 5 | 47.8 |
| drs_nclbit_1 | 12.00 by 3.78 | 9,863,922 over 1 placement | 120,437,388 over 1 routing | 14 | 73.420 | 38 | 60.6 |
| drs_test_aoi21 | 2.40 by 3.78 | 19,667 | 13,627,407 | 178 | 4.470 | 2 | 3.7 |
| drs_test_invpair_1 | 1.92 by 3.78 | 5,404 | 2,273,715 | 17 | 4.200 | 4 | 1.4 |
| drs_test_invpair_2 | 2.88 by 3.78 | 18,087 | 8,055,662 | 308 | 5.220 | 4 | 7.3 |
| drs_test_bufpair_1 | 3.36 by 3.78 | 78,322 | 24,036,203 | 124 | 9.780 | 4 | 9.8 |
| drs_test_band_1 | 4.80 by 3.78 | 172,266 | 23,306,817 | 44 | 24.120 | 20 | 19.0 |
| drs_test_band_2 | 2.88 by 3.78 | 19,705 | 7,281,435 | 493 | 5.100 | 2 | 8.5 |
| drs_test_cross_1 | 4.80 by 3.78 | 215,236 | 52,180,131 | 8 | 25.260 | 15 | 49.6, then fails in the drawing stage (listed miss) |

drs_test_bufpair_1 routed in 179 solves and an rlimit of 37.4 million with drsgen at 851ba34, and in 289 solves and 127.3 million at 692cd18, where the placer had put its inner nodes across the centre line (doc/generator.rst, Placement and Routing). drs_test_band_3 fails at its first placement, as it must. drs_test_aoi22 is not drawn in CI.

For drs_th22_1 the first six placements, at a contact offset of 0 um, were proved unroutable in about 1 s each, and the seventh routed. drsgen proved that no shorter route exists, nor one as short with fewer vias, poly contacts and pad growths. drs_nclbit_1 routes at its first placement, at a contact offset of 0.085 um, in 14 solves, and its one improvement round leaves the route not proved least.

The spare columns and the band entry of drs_nclbit_1 were set by the width search, a separate run outside CI:

    build/cmake/drsgen --template template/sg13g2_slice.toml --cell cells/drs_nclbit_1 \
        --search 2 --entries 3 --placements 1

It proved placement 1 unroutable without spare columns at the band entries 0, 1 and 2 (about 75 s each, rlimits 65.6 to 94.5 million), and called that width undecided, because it tried one placement only. With 2 spare columns it routed the bit at entry 0 in 78 s, and `make cells` draws that route.

## Characterisation

drschar characterises each cell on the netlist that `signoff extract` writes, with one ngspice process for each cell, related pin and corner (doc/characterisation.rst). That is four processes for drs_th22_1 and six for drs_nclbit_1, each of which steps a 6 by 6 grid of input slew and load. `build/cmake/drschar --config lib/drs_char.toml --out build/lib --work build/char --jobs 2` took 308 s under `taskset -c 0,1` (503 CPU-seconds), of which drs_nclbit_1 took 431, and `make lib JOBS=4` took 200 s on 8 cores. The ctest drschar_budget fails when a dry run would start more than one process for each arc and corner.

## TH22 hold bench

benches/th22_null_hold.sp holds the extracted drs_th22_1 in each of its four hold cases for 1 us, and drsmeasure reads its raw file (doc/study.rst). `signoff sim signoff/regstudy.toml th22_null_hold` gave a largest droop of 0.000036% at tt and 0.000091% at ss (limit 10%) and a largest hold current of 0.67 nA at tt and 1.51 nA at ss (limit 500 nA). With the planted feedback cut, the sign-off's faults item measured a droop of 100% at both corners.

## Comparison with the kit's C-element

The smallest C-element that the kit's own cells make is Y = NAND(NAND(A, B), O21AI(A, B, Y)), from two sg13g2_nand2_1 and one sg13g2_o21ai_1. `make compare` (`drschar compare --drs-tt lib/drs_tt.lib --drs-ss lib/drs_ss.lib`) reads both corners of lib/ and the kit's typ_1p20V_25C and slow_1p08V_125C Liberty files, and composes the kit circuit's figures from its cells' tables.

Input slew 80 ps (20% to 80%), output load 5 fF, delays from 50% to 50%.

| circuit | corner | area (um2) | rise A→Y (ps) | fall A→Y (ps) | energy per cycle of Y (fJ) |
|---|---|---|---|---|---|
| drs_th22_1 | tt | 16.33 | 141.8 | 159.4 | 17.42 |
| drs_th22_1 | ss | 16.33 | 213.8 | 240.1 | 14.22 |
| 2 sg13g2_nand2_1 + sg13g2_o21ai_1 | tt | 23.59 | 113.2 | 182.1 | 28.73 |
| 2 sg13g2_nand2_1 + sg13g2_o21ai_1 | ss | 23.59 | 166.0 | 268.9 | 22.79 |

The energy is the sum of the rise_power and fall_power tables of every output that switches in one cycle of Y. For the kit circuit that is the inner sg13g2_nand2_1, the sg13g2_o21ai_1 and the output sg13g2_nand2_1, plus the charge of its two inner nets and of the o21ai's B1 pin on Y. drs_th22_1 is 31% smaller and 12% faster to fall, 25% slower to rise, and takes 39% less energy a cycle at tt.

tests/test_kitcmp.py measures the tt rise delay of both circuits in one direct ngspice run (benches/kitcmp/celement_delay.sp) and fails when a figure composed from the Liberty that `make lib` has just written in build/lib differs from it by more than 5%. The direct run gave 141.8 ps for drs_th22_1 and 114.7 ps for the kit circuit, against 141.8 ps and 113.2 ps from the tables. The composed kit fall (182.1 ps) was 6.3% under a direct ngspice run of the same circuit (194.4 ps) in a one-off run that is not part of the tests.

## Solver cases

tests/cases/solver holds 33 small placement and routing cases, each with at least one pair and its matched-length optimum, found by tests/solver_search.py, an exhaustive search that shares no code with drsgen. Three of them place a row that leaves columns empty, and six are unsat by construction and must make drsgen fail. `python3 -m pytest -rP tests/test_solver_cases.py` printed a hit rate of 100% (33 of 33), so no case stands in signoff/pending as a miss.

## CI

.ci/run installs its packages, runs `make check`, prints the time of each step and the pending list, and fails unless the sign-off ends in SIGNOFF PASS or SIGNOFF OPEN.

The step times below were measured with `bash .ci/run` from a fresh clone of commit be14704 and an empty HOME, with the machine otherwise idle: on 8 cores, and under `taskset -c 0,1`. The packages were already installed, so the install step only checked them.

| step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| install | 4 | 3 |
| make setup | 4 | 3 |
| make tools | 39 | 91 |
| make cells | 100 | 80 |
| make extract | 3 | 3 |
| make lib | 157 | 304 |
| make unit | 244 | 274 |
| make signoff | 331 | 665 |
| total | 882 | 1423 |

On 2 cores the faults item took 607 s of the sign-off's 665 s, and on 8 cores 304 s of 331 s. Each of the two feedback-cut faults builds the tools and drs_th22_1 again in its own copy, and the swap fault builds the tools and drs_nclbit_1, which keeps its route because its patch exchanges the two names back as drsgen reads them. `make cells` runs its two cells at once, so on 2 cores it takes about as long as drs_nclbit_1 alone. pytest runs one test at a time, so the unit step gains little from more cores. The drsgen cases of the generator table above take 99 s of one core between them, of which drs_test_cross_1 takes 50 s.

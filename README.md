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
| drs_nclbit_1 | NCL register bit, two TH22 with buffered outputs and a balanced NOR2 on the inner rails, 34 transistors | 13.92 by 3.78 | placed and routed by drsgen with Y0 and Y1 crossing in a band; characterised at tt and ss by drschar; passes drc, abutment, lvs, pex, lef, original, logic, liberty and arcs, and its KO arcs hold with the rails and KO loaded unlike (row nclbit_ko_loads); railcheck.py finds its six pairs matched |

The sizes are from `signoff run signoff/regstudy.toml` (figures drs_th22_1.area_um2 = 16.33 um2 and drs_nclbit_1.area_um2 = 52.62 um2). Everything else that the specification names stands in signoff/pending.

## Generator figures

Every generator file states its cell's figures in a `[figures]` table: the contact offset, the width and wirelength of the placement, and, where given, the route length and Via1 count (doc/generator.rst, Stated figures). `make cells` draws each cell by one decided solve of each stage at those figures, and fails on an unsat or exhausted solve. The figures come from the figure search, a run of drsgen outside CI, which prints them with the proof of each:

    build/cmake/drsgen --template template/sg13g2_slice.toml --cell FOLDER --figures

| cell | width (um) and wirelength | route (um) and vias | proved least by the figure search |
|---|---|---|---|
| drs_th22_1 | 3.795 and 28, the 8th placement at these figures, offset 0 um | 13.815 and 5 | route; the least width at offset 0 um is 3.285 um (equal to the bound), where every placement tried was proved unroutable, so the width is that of the first placement that routes |
| drs_nclbit_1 | 11.710 and 100, the 2nd placement at these figures, offset 0.085 um | none stated; the search reached 88.540 and 48 with one improvement round | width (bound 10.350 um) and wirelength |
| drs_test_aoi21 | 1.830 and 6 | 4.470 and 2 | all four |
| drs_test_aoi22 | 2.340 and 10 | 5.910 and 2 | all four |
| drs_test_invpair_1 | 1.320 and 0 | 4.200 and 4 | all four |
| drs_test_invpair_2 | 2.340 and 4 | 5.220 and 4 | all four |
| drs_test_bufpair_1 | 2.850 and 6 | 9.780 and 4 | all four; the width is 0.51 um above the bound, because the twin nets stay in their halves |
| drs_test_band_1 | 4.380 and 28 | 24.120 and 20 | width and wirelength; the route had one improvement round |
| drs_test_band_2 | 2.340 and 8 | 5.100 and 2 | all four |
| drs_test_band_3 | 2.340 and 6 | none | width and wirelength; the cell fails at the band, as it must |
| drs_test_cross_1 | 4.380 and 28 | none | width and wirelength; the routes at its first two placements were not drawn (listed miss) |

Each row is from `drsgen --figures` on that cell at the commit that brought the stated figures. The least width at the first offset tried equals the graph bound on every cell and case but drs_test_bufpair_1 and drs_nclbit_1. The search took 60 s for drs_th22_1, which routed 14 placements and proved the first 13 unroutable (`placement_tries = 16` in its generator file), and 454 s for drs_nclbit_1, which proved placement 1 unroutable in 105 s and routed placement 2. drs_nclbit_1 states no route figures, so CI takes the first matched route, because under the searched ones its route solve took longer (doc/cells.rst, drs_nclbit_1, Layout).

In CI each cell and case was then drawn on one core, one drsgen process a core and all at once (`taskset -c N build/cmake/drsgen --template template/sg13g2_slice.toml --cell FOLDER --gds FILE --lef FILE`). The rlimits are those of the two stages in CI, and the checks count the router's solve again after each loop it cuts. The route drawn may be shorter than the stated figure, which is a bound.

| cell | size (um) | placement rlimit | routing rlimit | routing checks | wire (um) | vias | wall time on one core (s) | before (s) |
|---|---|---|---|---|---|---|---|---|
| drs_th22_1 | 4.32 by 3.78 | 634,901 | 7,355,392 | 1 | 13.815 | 5 | 3.1 | 47.8 |
| drs_nclbit_1 | 13.92 by 3.78 | 7,527,125 | 303,204,788 | 12 | 89.060 | 48 | 368.2 | 60.6 |
| drs_test_aoi21 | 2.40 by 3.78 | 37,645 | 2,562,628 | 1 | 4.470 | 2 | 1.0 | 3.7 |
| drs_test_invpair_1 | 1.92 by 3.78 | 10,936 | 1,694,459 | 1 | 4.200 | 4 | 1.3 | 1.4 |
| drs_test_invpair_2 | 2.88 by 3.78 | 52,560 | 2,766,222 | 3 | 5.220 | 4 | 1.7 | 7.3 |
| drs_test_bufpair_1 | 3.36 by 3.78 | 78,386 | 4,032,887 | 1 | 9.780 | 4 | 2.5 | 9.8 |
| drs_test_band_1 | 4.80 by 3.78 | 356,458 | 34,745,347 | 47 | 23.370 | 14 | 85.5 | 19.0 |
| drs_test_band_2 | 2.88 by 3.78 | 58,911 | 1,650,586 | 2 | 5.100 | 2 | 1.4 | 8.5 |
| drs_test_cross_1 | 4.80 by 3.78 | 372,829 | 52,105,851 | 6 | 25.500 | 15 | 80.5, then fails in the drawing stage (listed miss) | 49.6 |

The before column is the same measurement at the commit that added drs_test_bufpair_1, when CI searched for the least route of each cell. drs_th22_1 then routed seven placements and proved its route least in 606 solves. drs_test_band_1 now takes longer, because one solve under the stated route length and via count needs more checks than a first route and one improvement round did. drs_nclbit_1 then had 30 transistors and now has 34, and its row is from a run of that cell alone (`taskset -c 2`) while other drsgen runs shared the machine. drs_nclbit_1 sets the time of `make cells`, which is given for the CI runs below. drs_test_band_3 fails at its stated placement, as it must. drs_test_aoi22 is not drawn in CI.

The spare columns of drs_nclbit_1 were set by running the figure search on copies of its generator file with `spare_columns` at 2 and at 4. With 2, z3 proved all eight placements at 11.710 um and 100 unroutable (49 to 86 s each) and then the first one it routed at a wirelength of 104, and the run was stopped there. With 4, it proved placement 1 unroutable and routed placement 2.

## Characterisation

drschar characterises each cell on the netlist that `signoff extract` writes, with one ngspice process for each cell, related pin and corner (doc/characterisation.rst). That is four processes for drs_th22_1 and six for drs_nclbit_1, each of which steps a 6 by 6 grid of input slew and load. `build/cmake/drschar --config lib/drs_char.toml --out build/lib --work build/char --jobs 2` took 438 s under `taskset -c 0,1` (701 CPU-seconds), and drs_nclbit_1 alone took 654 CPU-seconds of it in a separate run. `make lib JOBS=8` took 185 s on 8 cores. The ctest drschar_budget fails when a dry run would start more than one process for each arc and corner.

## TH22 hold bench

benches/th22_null_hold.sp holds the extracted drs_th22_1 in each of its four hold cases for 1 us, and drsmeasure reads its raw file (doc/study.rst). `signoff sim signoff/regstudy.toml th22_null_hold` gave a largest droop of 0.000038% at tt and 0.000079% at ss (limit 10%) and a largest hold current of 0.69 nA at tt and 1.52 nA at ss (limit 500 nA). With the planted feedback cut, the sign-off's faults item measured a droop of 100% at both corners.

## KO arcs under unequal loads

benches/nclbit_ko_loads.sp runs the extracted drs_nclbit_1 with Q0 and Q1 loaded unlike KO, and `drsmeasure arcs` compares every KO edge with lib/drs_tt.lib or lib/drs_ss.lib at KO's own load (doc/characterisation.rst, Loads on the other outputs). `signoff sim signoff/regstudy.toml nclbit_ko_loads` gave a worst error of 0.881 times the allowed 5% or 2 ps at tt and 0.861 times at ss (limit 1). With the planted fault ko_from_rails, a bit whose NOR2 and TH22 feedback take Q0 and Q1, the sign-off's faults item measured 15.6 at tt and 22.8 at ss.

## Comparison with the kit's C-element

The smallest C-element that the kit's own cells make is Y = NAND(NAND(A, B), O21AI(A, B, Y)), from two sg13g2_nand2_1 and one sg13g2_o21ai_1. `make compare` (`drschar compare --drs-tt lib/drs_tt.lib --drs-ss lib/drs_ss.lib`) reads both corners of lib/ and the kit's typ_1p20V_25C and slow_1p08V_125C Liberty files, and composes the kit circuit's figures from its cells' tables.

Input slew 80 ps (20% to 80%), output load 5 fF, delays from 50% to 50%.

| circuit | corner | area (um2) | rise A→Y (ps) | fall A→Y (ps) | energy per cycle of Y (fJ) |
|---|---|---|---|---|---|
| drs_th22_1 | tt | 16.33 | 144.5 | 155.8 | 17.46 |
| drs_th22_1 | ss | 16.33 | 218.4 | 234.2 | 14.24 |
| 2 sg13g2_nand2_1 + sg13g2_o21ai_1 | tt | 23.59 | 113.2 | 182.1 | 28.73 |
| 2 sg13g2_nand2_1 + sg13g2_o21ai_1 | ss | 23.59 | 166.0 | 268.9 | 22.79 |

The energy is the sum of the rise_power and fall_power tables of every output that switches in one cycle of Y. For the kit circuit that is the inner sg13g2_nand2_1, the sg13g2_o21ai_1 and the output sg13g2_nand2_1, plus the charge of its two inner nets and of the o21ai's B1 pin on Y. drs_th22_1 is 31% smaller and 14% faster to fall, 28% slower to rise, and takes 39% less energy a cycle at tt.

tests/test_kitcmp.py measures the tt rise delay of both circuits in one direct ngspice run (benches/kitcmp/celement_delay.sp) and fails when a figure composed from the Liberty that `make lib` has just written in build/lib differs from it by more than 5%. The direct run gave 144.5 ps for drs_th22_1 and 114.7 ps for the kit circuit, against 144.5 ps and 113.2 ps from the tables. The composed kit fall (182.1 ps) was 6.3% under a direct ngspice run of the same circuit (194.4 ps) in a one-off run that is not part of the tests.

## Solver cases

tests/cases/solver holds 36 placement and routing cases, each with at least one pair and its matched-length optimum, found by tests/solver_search.py, an exhaustive search that shares no code with drsgen. Five of them place a row that leaves columns empty, and six are unsat by construction and must make drsgen fail. place_th22_rails (24 transistors, the two TH22 rails of the NCL bit) and place_mirror_nclbit (30 transistors, the NCL bit with KO gated by its output rails, as drawn before its inner rails, mirrored about KO) are the large placement cases. The search settles them by branch and bound in about 2 s and 4 s of one core, and drsgen places them in 16 s and 35 s. `python3 -m pytest -rP tests/test_solver_cases.py` printed a hit rate of 100% (36 of 36), so no case stands in signoff/pending as a miss. tests/test_width_bound.py holds drsgen's width bound to the least width of each placement case. It is equal on all five cases with empty columns and on place_open_nor2, and at or below it on the rest.

## CI

.ci/run installs its packages, runs `make check`, prints the time of each step and the pending list, and fails unless the sign-off ends in SIGNOFF PASS or SIGNOFF OPEN.

The step times below were measured with `bash .ci/run` from a fresh clone and an empty HOME, with the machine otherwise idle: under `taskset -c 0,1` at commit 08b0033 and on 8 cores at commit 20534fc. The two commits draw the same cells. The packages were already installed, so the install step only checked them. The last two columns are the runs of b7046aa (2 cores) and c425b1c (8 cores, while other runs shared the machine), before drs_nclbit_1 had its inner rails and the fault ko_from_rails.

| step | 8 cores (s) | 2 cores (s) | 8 cores, c425b1c (s) | 2 cores, b7046aa (s) |
|---|---|---|---|---|
| install | 3 | 4 | 4 | 2 |
| make setup | 2 | 3 | 3 | 3 |
| make tools | 33 | 133 | 44 | 121 |
| make cells | 272 | 399 | 136 | 86 |
| make extract | 2 | 3 | 3 | 1 |
| make lib | 149 | 451 | 177 | 304 |
| make unit | 366 | 515 | 402 | 352 |
| make signoff | 526 | 902 | 412 | 625 |
| total | 1353 | 2410 | 1181 | 1494 |

On 2 cores the faults item took 763 s of the sign-off's 902 s, and on 8 cores 480 s of 526 s. Each of the two feedback-cut faults builds the tools and drs_th22_1 again in its own copy. The swap fault builds the tools and drs_nclbit_1, which keeps its placement and route because its patch exchanges the two names back as drsgen reads them, and ko_from_rails builds the tools and the bit of its patch. `make cells` runs its two cells at once, so it takes about as long as drs_nclbit_1 alone, whose route solve sets it. pytest runs one test at a time, so the unit step gains little from more cores. tests/test_arcs_crosscheck.py spends about 65 s in ngspice at the two corners. The drsgen cases of the generator table above take about 175 s of one core between them, of which drs_test_band_1 and drs_test_cross_1 take 86 s and 81 s. The two large placement cases add about 50 s to the solver cases, which test_width_bound.py reads again without a second run.

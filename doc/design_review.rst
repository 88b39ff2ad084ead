Design review
=============

The plan of the study was reviewed against the specification before any design
work began. The reviewers had only the specification and the plan. They worked
concrete cases through the plan at the worst corner with real loads, recomputed
its budgets, and reported a fault only when they could give a case that fails.
Every fault in rows DR1 to DR10 was fixed in the plan, and no requirement of the
specification was eased to fix one. Rows R2.1 and R2.2 hold the cases of a
second review, which read the plan and the specification and simulated nothing.
Row R3.1 was found while routing the NCL bit. The change to the plan that it
needed, the crossing band, was reviewed on its own by a reviewer who had only
the specification and the plan, and rows R3.2 to R3.5 hold that review's cases.
Rows R4.1 to R4.5 hold the cases of a fourth review, which ran drsgen and
railcheck.py on cells that the project does not hold and planted small changes
in a copy of the code. Rows R5.1 and R5.5 are the two rows of a fifth review of
the plan that concern drsgen's placer and its figures in CI.

A row is covered when the test or run that covers it is part of the build and
runs in CI. An open row names the test or run to come and the key under which
its missing part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 24 10

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covering test or run
     - status
   * - DR1
     - high
     - The balance figures were recomputed under pytest before ``signoff run``
       had written a raw file. On a fresh clone the recomputation failed, and
       the 1% comparison was never made on the run that gates CI.
     - The unit cases of tests/test_balance.py run ahead of the sign-off. The
       recomputation runs after it on that run's report.json and bench run
       folders, and fails when they are missing.
     - .ci/run from a fresh clone with empty build/ and HOME, which prints the
       number of figures compared, and a second run with one raw file deleted,
       which must fail (own:test:balance_recompute).
     - open
   * - DR2
     - high
     - A 256-transition bench split into chunks gave wrong locked figures. One
       chunk of an even register showed a bit spread of 14.9%, and two chunks
       at 3.0% and 3.4% hid a variance of 5.5% over the whole sequence. On 2
       cores the split saved no time.
     - Each locked figure is taken from one bench run, never from chunks. The
       cost is cut with lighter loads and phase lengths set for each corner.
     - A drsmeasure unit case with its maximum early in the sequence and its
       minimum late (own:tool:drsmeasure), and the register benches
       timed under ``taskset -c 0,1`` (own:bench:balance_dffreg4,
       own:bench:balance_nclreg4,
       own:bench:balance_pchbreg4).
     - open
   * - DR3
     - high
     - The feedback cut in drs_th22_1 went undetected. It was planted in a
       generator that also writes the schematic, so the schematic lost the
       feedback as well and LVS matched. With its feedback gates floating at
       about 0.6 V to 0.7 V the cell behaves as an OR gate, which still holds
       Y at 1 in the one hold case that the bench applied.
     - The cut is planted in the emit stage of drsgen and leaves the schematic
       whole. The hold bench applies all four hold cases and reports the hold
       current, which rises from tens of nA to microamps with the cut.
     - tests/faults/th22_feedback_cut.patch as two [[fault]] entries, with
       fails = "lvs" and fails = "spec:th22_null_hold". The hold bench
       benches/th22_null_hold.sp passes on the intact cell at tt and ss, and
       on the faulted copy the sign-off measured a droop of 100% at both
       corners and a hold current of 7.1 uA at tt (doc/study.rst).
     - covered
   * - DR4
     - medium
     - A Metal1 signal wire of 0.16 um on track 1 or 8 lies 0.12 um from the
       0.44 um supply rail. The spacing rule is 0.18 um, so any route on those
       tracks fails DRC.
     - The template allows signal Metal1 on tracks 2 to 7 only, and the router
       takes its grid from that list.
     - tests/test_template.py, whose planted copy with a wire on track 1 must
       fail, the z3 router, which builds its grid from the template's signal
       tracks, and the kit DRC of the sign-off on drs_th22_1 as the router
       draws it, and on drs_nclbit_1. To come is the kit DRC on the other
       slices (own:cell:drs_pchbbit_1, own:cell:drs_dffbit_1).
     - covered for the template, the router, drs_th22_1 and drs_nclbit_1,
       open for the other slices
   * - DR5
     - medium
     - The PCHB NULL delay was measured from the inputs returning to NULL,
       although that return does not start the precharge. With RACK falling
       first the cycle delay came out near -1 ns, so the figure measured the
       environment's schedule.
     - The DATA delay starts at the latest of the last input rail, RACK rising
       and EN rising. The NULL delay starts at the later of RACK falling and EN
       falling. A delay of zero or less fails the run.
     - Unit cases in which both orders of the environment's edges give the
       same NULL delay, and a case with a negative delay that must fail
       (own:test:balance_units, own:tool:drsmeasure).
     - open
   * - DR6
     - high
     - The dual-rail stages power up in illegal states. An NCL bit with D at
       NULL and KI at 1 keeps both rails high, and a PCHB bit can keep a stale
       rail and a stale validity. The first transitions then measure garbage
       that still passes the phase check.
     - Each bench opens with an unmeasured preamble in which the stage's own
       inputs drive it into its legal idle state. drsmeasure fails any sample
       after the preamble with both rails of a pair high. Resettable variants
       are the first cells after the study's.
     - A PCHB slice run started from an .ic with a stale R1B and VN, which must
       be legal after the preamble (own:bench:slice_drs_pchbbit_1),
       and an NCL run without a preamble, which must be rejected
       (own:test:balance_units). The resettable cells are
       own:cell:th22_with_reset and
       own:cell:pchbbit_with_reset.
     - open
   * - DR7
     - medium
     - Exchanging D1 and KI at the rail-1 TH22 alone plants no fault, because
       a TH22 gives the same output for either order of its inputs.
     - The patch exchanges the ports D1 and KI of drs_nclbit_1, in schematic
       and layout alike, so the change reaches both TH22 gates.
     - tests/faults/data_ki_swap.patch as the [[fault]] data_ki_swap, with
       fails = "logic", which the sign-off's faults item catches. In the
       faulted copy drs_nclbit_1 still passes LVS, because its schematic and
       its layout carry the exchanged names alike.
     - covered
   * - DR8
     - high
     - A jog of one track adds 0.035 fF to a rail of about 10 fF, which moves
       the slope by 0.3% and is not flagged. Rails of equal length on each
       layer can still differ, because one rail can run beside a feed-through
       and pick up 0.2 fF to 0.6 fF of coupling that its twin lacks. A single
       worst-pair figure passes whichever pair is the one flagged.
     - Dual-rail slices are drawn as mirror halves, and the solver matches the
       parallel run of each rail beside every neighbour. railcheck.py
       estimates coupling and fails a pair whose rails differ by more than
       0.1 fF. The planted jog is at least 1.2 fF, and its patch states the
       arithmetic. Delay and slope are reported for each pair, peak and energy
       for the slice, and a project check passes only when the Q pair alone is
       flagged.
     - The geometric part: drsgen's hard constraints on every pair (equal
       Metal1 and Metal2 length, Via1 count and parallel run beside each
       mirrored neighbour), exercised by the solver cases of
       tests/test_solver_cases.py, several of which are decided by the run
       rule; tests/test_railcheck.py, whose planted pairs just past each
       limit in both orders and whose rail beside a 3.78 um Metal2
       feed-through that its twin lacks must fail; railcheck.py on the
       generated drs_nclbit_1 in tests/test_railcheck.py. To come are the
       rail-jog [[fault]] entries (own:fault:rail_jog, own:check:q_pair_alone) and a
       ``signoff sim`` sweep of 0.3 fF, 0.6 fF and 1.2 fF on Q1
       (own:run:q1_jog_sweep).
     - covered for the solver, railcheck.py and drs_nclbit_1, open for the
       other slices and the jog
   * - DR9
     - medium
     - With one ngspice process for each grid point, models were loaded about
       1,100 times at 1.5 s to 2 s each, and characterisation alone took 14 to
       18 minutes on 2 cores.
     - drschar starts one ngspice process for each cell, arc and corner and
       steps the grid and the bisections inside ``.control``, which needs
       about 50 model loads.
     - The ctest drschar_budget, which fails when a dry run of drschar would
       start more processes than arcs times corners, with cases at and just
       past the limit. The characterise step took 44 s for drs_th22_1 under
       ``taskset -c 0,1`` (README, section Characterisation).
     - covered
   * - DR10
     - high
     - The CI budget added up to 75 minutes on 2 cores against the limit of 60
       minutes, and the balance benches alone took 38 CPU-minutes.
     - The budget is counted in CPU-minutes. The cost of each step is measured
       on 2 cores before the step lands, and loads and phases are cut until
       the total fits.
     - .ci/run prints the time of each step, and ``make check`` under
       ``taskset -c 0,1`` must end within 60 minutes
       (own:ci:budget).
     - open
   * - R2.1
     - high
     - Both cycle delays end at the output rail. Suppose Q0 and Q1 switch
       alike but KO rises 60 ps after Q0 falls and 100 ps after Q1 falls,
       since the series PMOS stack of the NOR2 makes its inputs unequal. The
       sender waits for KO, so the cycle depends on the data while the delay
       variance reads 0%. The slice rows cover dual-rail pairs only and miss
       KO as well. In PCHB the delay starts at the later of RACK and EN, so
       when EN is later any data-dependent delay through VN and the tree is
       taken off the result.
     - Not simulated, because the benches are not built. The benches will
       also measure both phases of the cycle delay from the external inputs
       to KO or LACK (to VN in the PCHB slice bench), and the locked delay
       figure will report the worse of the output-rail and acknowledge
       variances.
     - The acknowledge delays of balance_nclreg4, balance_pchbreg4,
       slice_drs_nclbit_1 and slice_drs_pchbbit_1
       (own:rule:handshake_delay).
     - not built yet, open (own:rule:handshake_delay)
   * - R2.2
     - high
     - The bench loads each R rail with one PCHB evaluate stack, a single NMOS
       gate. In a pipeline R0 and R1 drive L0 and L1 of the next bit, and each
       of these also drives one input of NOR(L0, L1). With the sizes assumed
       in the case (a 1 um stack device and a NOR input of 0.5 um NMOS and
       1 um PMOS), the real load is 2.5 um of gate against 1 um in the bench.
       The missing NOR is also unbalanced, because one of its inputs drives
       the PMOS at the supply and the other the PMOS at the output. Slope,
       delay, peak and energy can then pass at about 40% of the real load and
       without the rail imbalance that the next stage adds.
     - Not simulated, because the benches are not built. Each R0/R1 pair will
       be loaded with the complete L0/L1 input circuit of drs_pchbbit_1,
       evaluate stacks and validity NOR included, in the macro bench and in
       the slice bench.
     - The output loads of balance_pchbreg4 and slice_drs_pchbbit_1
       (own:rule:pchb_output_load).
     - not built yet, open (own:rule:pchb_output_load)
   * - R3.1
     - high
     - Found while routing drs_nclbit_1, with no simulation. Under the plan's
       exact mirror, the NOR2 that gives KO needs Q0 and Q1 on both sides of
       the centre line, because each of its series PMOS stacks holds one
       device of each rail and the image of one stack is the other. The route
       of Q0 across the centre line and its mirror image, the route of Q1,
       then lie on one track and overlap, so no mirror-symmetric route
       exists. With the crossing pair left out of the mirror, z3 proved that
       placement 1 at a contact offset of 0.085 um has no route whose Q0 and
       Q1 runs beside every other net are equal (1270 s), while the same
       placement routes without the pair constraints (564 s). Placements 2
       and 3 at that offset, each routed alone by a copy of drsgen with a hook
       that skips the others, used up the routing rlimit of 2,000,000,000
       undecided, and no fourth placement was found within the placement
       rlimit. A later set of 22 runs on placement 1, with hooks in a copy
       of drsgen that drop one family of pair constraints at a time, routed
       it as soon as the Q0/Q1 parallel run beside KO alone was dropped (the
       route gave Q0 5.86 um beside KO and Q1 1.41 um). With the run beside KI
       dropped instead, the best route missed by 0.23 um beside KI (18.495 um
       against 18.725 um). The cause is at the centre line: KO's n and p
       contacts take the centre Metal2 column, so KI, KO, Q0 and Q1 all cross
       on Metal1 tracks 3 to 6, and no order of the four gives Q0 and Q1 the
       same neighbours. Spare columns at the edges or in the middle gap, KI
       on the centre column, KI split into halves with a feed-through in each,
       other centre regions and a contact offset of 0.17 um gave no matched
       route, each proved unroutable or undecided at the rlimit. The same
       runs found that drsgen's drawing stage gives no minimum-area growth to
       the pieces of a pair left out of the mirror, and that the router does
       not count minimum area.
     - Fixed by a change to the plan, which had its own review (rows R3.2 to
       R3.5). KO's n and p contacts stand on the centre line and are joined
       there on Metal2. KI comes from a mirrored pair of Metal2 columns closed
       into a ring by Metal1 on tracks 3 and 6, and the rails that gate the
       NOR2 (Y0 and Y1 since row R6.1) cross between them on tracks 4 and 5,
       as a band that the generator file names. Inside
       the band each rail is the other's half-turn image and outside it their
       mirror images, so every run beside another net is equal on both rails.
       The NOR2 now has one 0.50 um NMOS for each rail, so the PMOS-only
       columns hold the outer inputs. drsgen also grows the pieces of a band's
       rails with their half-turn twins, and the router counts Metal1
       minimum area at every poly contact.
     - ``make cells`` draws drs_nclbit_1 (13.92 um by 3.78 um, the second
       placement at a contact offset of 0.085 um, with [floorplan]
       spare_columns = 4 and [[band]] entry = 0). ``signoff run
       signoff/regstudy.toml`` passes drc, abutment, lvs, pex, lef and
       original on it, and scripts/railcheck.py passes all six of its pairs
       in tests/test_railcheck.py. tests/test_drsgen_band.py checks the crossing
       tracks on a small band cell.
     - covered
   * - R3.2
     - high
     - Widening a cell only after every placement at a width was proved
       unroutable needed 16 decided proofs of up to 1270 s each, about 5.6
       CPU-hours against a budget of 4 CPU-minutes for every cell. Two tries
       ran out of rlimit undecided, and a spare column at x = 0 frees nothing,
       because KO's contact holds the centre column.
     - The generator file sets the spare columns, a mirrored pair at the ends
       of the band, and the band's entry, and CI generates only that width.
       ``drsgen --search`` is a separate run that reports every try as
       routed, unsat or undecided, and calls a width unroutable only when
       every try was unsat and the placer proved that no further placement
       exists.
     - drs_nclbit_1 is generated in CI by ``make cells``, which prints its
       rlimits and time (README, section Generator figures).
       tests/test_drsgen_input.py runs the search with too small an rlimit
       and requires every try and the width to be reported as undecided, and
       a proved case to be reported as unroutable.
     - covered
   * - R3.3
     - high
     - Both PCHB floorplans fail. Every crossing is on Metal1 at the centre
       line, where L0, L1, R0, R1, RACK and EN would all cross on six signal
       tracks, and a column off the centre adds no place to cross.
     - Both options are struck. The PCHB floorplan review starts from this
       count, with a bit two rows high and one band a row, or a validity
       circuit with no series stack of both rails.
     - The PCHB floorplan review, before the slice is drawn
       (own:cell:drs_pchbbit_1).
     - open
   * - R3.4
     - medium
     - A PMOS-only column beside a contacted NMOS source lets the source
       Activ reach 0.035 um under the column's poly, which forms a stray
       transistor. A broken diffusion there leaves 0.135 um of Activ space,
       against 0.21 um for rule Act.b.
     - A one-row column's poly ends at its poly contact, at least 0.07 um
       (Gat.d) from the other row's Activ. In the empty row the placer ends
       the diffusion with a contact on each side and spaces the nearest gates
       that the row holds by 0.38 um each side of the empty column.
     - The kit DRC and LVS of drs_nclbit_1 in ``signoff run``; the place
       cases place_open_nor2, place_mirror_open_nor2 and
       place_mirror_open_slice of tests/cases/solver, whose optima
       tests/solver_search.py derives; tests/test_drsgen_band.py, which
       counts the gate regions of a cell with one-row columns.
     - covered
   * - R3.5
     - medium
     - The band straddles the NWell edge at y = 1.75 um. Q0 on track 4 lies
       over the substrate and Q1 on track 5 over the NWell, so 0.1 fF to
       0.2 fF of Q0 returns to VSS and as much of Q1 to VDD, while the totals
       that railcheck.py compares stay equal.
     - Under the band the NWell's lower edge is drawn at y = 1.31 um (NW.d),
       and railcheck.py compares each rail's capacitance to VDD-tied and to
       VSS-tied nodes separately as well as in total.
     - tests/test_railcheck.py, whose planted pair with one rail over the
       NWell and its twin over the substrate fails, and railcheck.py on
       drs_nclbit_1. On drs_nclbit_1 the rails' parts to VDD differ by
       0.0006 fF with the lowered NWell and by 0.011 fF in a copy with the
       NWell left at 1.75 um, both under the 0.1 fF bound, because the band
       is short.
     - covered
   * - R4.1
     - high
     - A mirrored cell of two inverters a rail (pairs D, Q and the inner
       nodes Q0B/Q1B, no band, no spare columns) drew clean at the previous
       review. At 954b797 it routed in 333 s and then failed in the drawing
       stage: "a Metal1 piece of Q1B has no mirror twin". Its best placement
       put Q0B and Q1B across the centre line, where the router matches the
       rails by length, via and run constraints alone and draws no mirror
       image.
     - When the best placement lets a pair or image net that no band carries
       cross the centre line, the placer asks once more with every such net
       kept in its own half, and takes that placement where one exists
       (doc/generator.rst, Placement). Cells whose best placement has no such
       crossing are placed as before; drs_nclbit_1 and drs_th22_1 are drawn
       byte for byte as before.
     - tests/test_drsgen_mirror.py on tests/cases/drsgen/drs_test_bufpair_1:
       each net's Metal1, Via1 and Metal2 are the mirror image of its twin's,
       and railcheck.py passes it. The kit's DRC, LVS, LEF and abutment
       checks passed on it outside CI with
       tests/cases/drsgen/signoff_cases.toml.
     - covered
   * - R4.2
     - medium
     - A pair that must cross the centre line without a band has no mirror
       twin in the drawing stage either.
     - None yet: a piece of such a rail that must grow to the minimum area
       has no twin to grow with. drs_test_cross_1 (drs_test_band_1 with its
       band taken away) routes and then fails with "a Metal2 piece of Q0 has
       no mirror twin": the route of Q0 has a Via1 whose Metal2 pad of
       0.058 um2 joins no other Metal2, and Q1 has no such pad.
     - tests/test_drsgen_mirror.py runs drs_test_cross_1 as a listed miss
       (own:miss:drsgen_crossing_pair).
     - open
   * - R4.3
     - medium
     - The cell of R4.1 routed 16 times slower than at the previous review
       (289 solves, rlimit 127 million), and no rule added since 851ba34 was
       named as the cause.
     - The crossing placement was the cause. Each of the three rules added
       since (no two touching cuts of one net, the pad area rule, growths
       held to their mirror images) was taken out in a scratch build and
       measured on the cell; doc/generator.rst, Routing, gives the table. At
       the mirrored placement the cell routes in 124 solves and an rlimit of
       24.0 million, against 37.4 million at 851ba34.
     - README, Generator figures, from one drsgen run a core on every cell
       and case that CI draws.
     - covered
   * - R4.4
     - medium
     - Changing ``outer < 0`` to ``outer <= 0`` in the band setup passed
       every test, because no cell had its outermost band gate in column 0.
     - None needed in the setup. drs_test_band_2, whose only gates are the
       band's rails, has its band gates out to column 0 with no spare
       columns and routes. Its NWell dip then reached the cell's sides and
       failed the sign-off's abutment check against sg13g2_nand2_1 on rule
       NW.d, so the dip now keeps ``[nwell] band_edge_space`` (0.31 um) from
       both sides, and tests/template_check.py holds every dip to it.
     - tests/test_drsgen_band.py draws drs_test_band_2 and checks its
       crossing tracks, its dip and, with tests/template_check.py, its edge
       space, and fails
       drs_test_band_3 with "no gate of Q0 or Q1 stands beside the centre
       line". tests/test_template.py plants dips one grid step past the edge
       space on each side. The kit's DRC, LVS, LEF and abutment checks
       passed on drs_test_band_2 outside CI with
       tests/cases/drsgen/signoff_cases.toml.
     - covered
   * - R4.5
     - low
     - Where a rail's wire is widened under a pad of the same rail,
       railcheck.py counted the part under the pad as new length: a 0.04 um
       widening was reported as 0.125 um of Metal1 against 0.085 um of new
       wire.
     - Under a pad of its net, another shape counts only inside the band of
       the wire width through the pad's centre along the shape's longer
       side.
     - tests/test_railcheck.py, test_widening_beside_pad_hand_calculation
       (0.34 um by 0.04 um over 0.16 um gives 0.085 um, to 1e-9 um) on each
       rail, and the same widening on both rails, which passes.
     - covered
   * - R5.1
     - high
     - A column that holds one device (the outer columns of the NCL bit's
       NOR2) has no (n net, p net) vertex in the joint diffusion graph, so a
       width bound from that graph finds no pairing or charges both its
       sides as broken gaps (0.89 um each against a true 0.38 um), about
       1 um above a placement that exists. The placer would then call a
       wider width least, or find nothing.
     - A one-device column is an edge whose empty side may stand on any
       vertex at the open cost. The graph holds only pairings of one gate
       net, since drsgen has no poly cut yet (doc/generator.rst, Width
       bound).
     - tests/test_width_bound.py runs ``drsgen --case`` on every placement
       case of tests/cases/solver and holds the bound to the least width
       that tests/solver_search.py finds: equal on every case whose rows
       leave a column empty and on place_open_nor2 (the NOR2 block), at or
       below it on every other case, including one where a one-device column
       stands beside a contacted source.
     - covered
   * - R5.5
     - medium
     - Keeping the best wirelength when the rlimit runs out would let CI
       pass a search that ended on its limit, against the specification's
       rule that a timed-out solve is a failure.
     - The searches for the least width, wirelength, route length and via
       count run outside CI (``drsgen --figures``) and print the figures
       they reached and whether each is proved least. The generator file
       states them in ``[figures]``, and CI makes one decided solve of each
       stage at them. An unsat or exhausted solve fails the build.
     - Every cell and drsgen case is generated in CI at its stated figures,
       with the rlimit of each stage printed. tests/test_drsgen_figures.py
       states each figure of drs_test_invpair_2 one step below the least and
       needs a failure that names it, and runs the figure search on the
       cell, which must print the figures its generator file states.
     - covered
   * - R6.1
     - high
     - KO's NOR2 took Q0 and Q1, so every KO arc carried the rails' loads
       (ss: 637 ps against 330 ps in the Liberty).
     - The NOR2 and TH22 feedback take inner rails Y0 and Y1.
     - Row nclbit_ko_loads; fault ko_from_rails.
     - covered

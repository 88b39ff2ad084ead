Balance study
=============

The study measures, after extraction, how far the delay, the supply-current
spike and the energy of each register stage depend on the data it holds. Its
balance benches are not built yet. Each of them stands in signoff/pending, and
this page fixes the measurement rules that they must follow, including those
added after the second review of the plan (doc/design_review.rst, rows R2.1 and
R2.2). The TH22 hold bench, the first bench of the study, is built.

Figures
-------

For each figure the report gives the maximum variance percentage across input
combinations, (max - min) / min x 100, as defined in Delay-Insensitive Ternary
Logic, Section IV, Table IV.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - one transition
   * - transition slope
     - 10% to 90% time of each output rail that switches
   * - cycle delay, NCL
     - DATA delay from the later of the last input rail and KI rising, plus
       the NULL delay from the later of the last input rail falling and KI
       falling, each measured to the output rail at 50% and also to KO at 50%
   * - cycle delay, PCHB
     - DATA delay from the latest of the last input rail, RACK rising and EN
       rising, plus the NULL delay from the later of RACK falling and EN
       falling, each measured to the output rail at 50% and also from the
       external inputs (L0, L1, RACK) to LACK at 50%
   * - clock-to-Q, clocked
     - CLK at 50% to Q at 50%, for the bits that change
   * - peak supply-current spike
     - largest magnitude of the device's supply current in the window
   * - energy
     - integral of supply voltage times supply current over the window

Acknowledge timing
------------------

The sender of a dual-rail stage waits for KO (NCL) or LACK (PCHB), so a data
dependence there changes the real cycle even when the output rails switch
alike. The NOR2 that gives KO has a series PMOS stack, so its two inputs are
not equivalent. The locked delay variance of each dual-rail register is
therefore the worse of the output-rail variance and the acknowledge variance.
In the PCHB slice bench the acknowledge is VN. Where EN is the later edge, the
acknowledge delay is measured from the external inputs, so that a
data-dependent delay through VN and the tree is not subtracted.

Loads
-----

Each output rail drives what would receive it in a pipeline. In the PCHB
benches, slice and macro alike, each R0/R1 pair is loaded with the complete
L0/L1 input circuit of drs_pchbbit_1, which is the evaluate stacks and the
validity NOR. The NOR's two inputs reach different positions in its PMOS
stack, so leaving it out would remove both most of the gate load and its
imbalance.

TH22 hold bench
---------------

benches/th22_null_hold.sp holds the extracted drs_th22_1 in each of its four
hold cases for 1 us. A and B come through kit inverters (sg13g2_inv_1) on their
own supply, and Y drives one input of a second drs_th22_1, as in a completion
tree. The cell under test has its own supply source, and only that source's
current is measured.

====  ======================  ==========  =========
Hold  Inputs                  Y           Window
====  ======================  ==========  =========
1     A released, B at 1      held at 1   25 ns to 1025 ns
2     B released, A at 1      held at 1   1050 ns to 2050 ns
3     A raised, B at 0        held at 0   2075 ns to 3075 ns
4     B raised, A at 0        held at 0   3100 ns to 4100 ns
====  ======================  ==========  =========

Each window starts 10 ns after the last input edge. Two behavioural markers,
v(phase) and v(level), carry the hold number and the level that Y must hold.
They add no breakpoints, because a breakpoint inside a hold cuts the time step
to femtoseconds, where the node tolerance alone shows as microamps of capacitor
current. The deck runs with the gear method, since the trapezoidal rule rang by
several microamps from step to step during a hold.

drsmeasure, the study's post-processor, reads the binary raw file with its own
reader. A sample belongs to a hold when v(phase) lies within 0.1 of the hold's
number. drsmeasure prints droop_pct, the largest distance of Y from its held level as a
share of the supply, and hold_current_na, the largest magnitude of the cell's
supply current in any hold window. It fails on a missing or truncated raw file,
a missing vector, a value that is not a number, a Y that never rises through
half the supply before the first hold, and a run that ends before the last
hold, and a supply v(rail) that is not above zero. A hold needs at least two
samples.

tests/test_hold_crosscheck.py runs the same stimulus directly in ngspice at tt
(1.2 V) and at ss (1.08 V), once as the bench stands and once with Y loaded by
a resistor to ground (27 kOhm at tt, 39 kOhm at ss), which droops Y by 8.82%
and 9.06% of the supply in holds 1 and 2. It fails when drsmeasure differs by
more than 2% from ``.measure`` lines for the droop of hold 1, the current of
hold 3 and the largest of each over all holds. The loaded runs compare a droop
near the 10% limit, where dividing by 1.2 V instead of 1.08 V at ss is a 10%
error.

============================  ==========  ==========  =======
Figure                        tt          ss          Limit
============================  ==========  ==========  =======
droop_pct (%)                 0.000038    0.000079    10
hold_current_na (nA)          0.69        1.52        500
============================  ==========  ==========  =======

The figures are from ``signoff sim signoff/regstudy.toml th22_null_hold``. With
the feedback cut of tests/faults/th22_feedback_cut.patch, Y flips in holds 3
and 4, so the droop is 100% at both corners, and the hold current rises to
7.1 uA at tt and 3.2 uA at ss (the faults item of ``signoff run``).

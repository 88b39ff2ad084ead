Balance study
=============

The study measures, after extraction, how far the delay, the supply-current
spike and the energy of each register stage depend on the data it holds. Its
benches are not built yet. Each of them stands in signoff/pending, and this
page fixes the measurement rules that they must follow, including those added
after the second review of the plan (doc/design_review.rst, rows R2.1 and
R2.2).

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

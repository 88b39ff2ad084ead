Cells
=====

Each cell on this page is a row cell on the kit's CoreSite, 3.78 um high, with
VDD and VSS on Metal1 rails along its top and bottom edges. Transistors are
sg13_lv devices with a gate length of 0.13 um, sized for 1.2 V by the sizing
benches in benches/sizing.

drs_th22_1
----------

drs_th22_1 is the static TH22 gate, a two-input C-element. Y is set when A and B
are both 1, cleared when both are 0, and held while they differ. It is the
hysteresis gate of every NCL rail and the element of the completion trees of the
NCL and PCHB stages.

The gate has twelve transistors in two stages. The internal node Z is pulled low
by A·B or by Y·(A+B) and pulled high by !A·!B or by !Y·(!A+!B), and an inverter
gives Y = !Z. The branches gated by Y are the hysteresis feedback, which holds Z
while the inputs differ. The cell has no reset, so after power-up it holds
whichever state it woke in until its inputs first agree.

Ports
~~~~~

========  =========  ==============================================================
Port      Direction  Function
========  =========  ==============================================================
A, B      input      gate inputs
Y         output     set when A and B are 1, cleared when both are 0, held otherwise
VDD, VSS  supply     Metal1 rails
========  =========  ==============================================================

Transistors
~~~~~~~~~~~

======  ====  ======  ======  ==============================================
Device  Type  W (um)  L (um)  Role
======  ====  ======  ======  ==============================================
MN1     NMOS  0.50    0.13    A in the pull-down A·B, on the Z side
MN2     NMOS  0.50    0.13    B in the pull-down A·B, on the VSS side
MN3     NMOS  0.50    0.13    feedback Y in the pull-down Y·(A+B)
MN4     NMOS  0.50    0.13    A in the pull-down Y·(A+B)
MN5     NMOS  0.50    0.13    B in the pull-down Y·(A+B)
MP1     PMOS  0.78    0.13    A in the pull-up !A·!B, on the Z side
MP2     PMOS  0.78    0.13    B in the pull-up !A·!B, on the VDD side
MP3     PMOS  0.78    0.13    feedback Y in the pull-up !Y·(!A+!B)
MP4     PMOS  0.78    0.13    A in the pull-up !Y·(!A+!B)
MP5     PMOS  0.78    0.13    B in the pull-up !Y·(!A+!B)
MN6     NMOS  0.50    0.13    output inverter, pull-down of Y
MP6     PMOS  0.78    0.13    output inverter, pull-up of Y
======  ====  ======  ======  ==============================================

Sizing
~~~~~~

All NMOS share one width and all PMOS share one width, because drsgen draws each
row of diffusion at one width. The slice template allows 0.30 um to
0.50 um for the NMOS, which keeps one contact per diffusion region, and 0.30 um
to 0.96 um for the PMOS. The NMOS is set at its 0.50 um limit, and the PMOS width
is chosen for equal rise and fall delay of Y at the tt corner (25 C, 1.20 V).

The bench drives A and B together from a kit sg13g2_inv_1 whose own input has
100 ps edges. Y is loaded by input A of a second drs_th22_1 and by 3 fF of wire.
Input B of that load follows A and B of the gate under test, so Y is always the
load's last input to arrive and the load switches on every edge. Delays are taken
from A and B at half the supply to Y at half the supply. One ngspice process
steps the PMOS width from 0.30 um to 1.20 um in 0.02 um steps with alterparam
and takes the step with the smallest difference between the rise and fall delays.
The sweep runs past 0.96 um so that a clamp to the limit would show. The sizes
below were made with this command, which takes about 30 s and writes its run
folder build/sizing/th22::

   benches/sizing/run_th22.sh

ngspice loads the kit's sg13_lv_nmos and sg13_lv_pmos only as subcircuit calls,
and alterparam reaches a width only as a parameter. The run script therefore
simulates a copy of the schematic in which each transistor is an X instance with
the width wn or wp, and it fails unless the copy holds six NMOS and six PMOS. The
schematic itself keeps M instances with fixed widths, as the layout generator
reads them.

The rise and fall delays cross between 0.78 um and 0.80 um, and 0.78 um is the
closer step, so no clamp applies. Above 0.48 um the rise delay grows with the
PMOS width, since the gate of MP6 and the drains of MP1 and MP3 add to the load
that the NMOS stack discharges at Z, while the fall delay levels off near
170 ps. At the 0.96 um limit the rise delay is 12.0 ps longer than the fall
delay.

=====  ======
Type   W (um)
=====  ======
NMOS   0.50
PMOS   0.78
=====  ======

The run measured these delays at the chosen sizes. The ss row is for information
and does not enter the choice. The figures come from the schematic without the
cell's layout parasitics. lib/drs_tt.lib and lib/drs_ss.lib, characterised on the
extracted layout, supersede them.

======  =======  ==========  ===============  =====================  ===========  ===========
Corner  Process  Supply (V)  Temperature (C)  A, B slew 10-90% (ps)  Y rise (ps)  Y fall (ps)
======  =======  ==========  ===============  =====================  ===========  ===========
tt      mos_tt   1.20        25               85.8                   171.9        172.5
ss      mos_ss   1.08        125              117.4                  274.4        273.9
======  =======  ==========  ===============  =====================  ===========  ===========

The transient runs with a 5 ps maximum step. At a PMOS width of 0.96 um a 1 ps
step moved the rise and fall delays by less than 0.05 ps.

Layout
~~~~~~

drsgen places and routes the gate from its schematic and a generator file that
gives only the pin directions (doc/generator.rst). The cell is 4.32 um by
3.78 um, nine Metal2 columns, with 13.815 um of wire and five vias, which the
figure search proved least at that placement. At a contact offset of 0 um the
placements with the least diffusion (3.285 um) were proved unroutable, and the
eighth placement that the stated check gives at a diffusion of 3.795 um, broken
once, routed. The figures and the run are in the README.

Simulation model
~~~~~~~~~~~~~~~~

cells/drs_th22_1/drs_th22_1.v models the gate for logic simulation as module
drs_th22_1 (A, B, Y), with no power pins. Its specify block is written by
``make specify`` from lib/drs_tt.lib at an input slew of 80 ps and a load of
5 fF (doc/characterisation.rst). An unknown input makes Y unknown unless every value that input
could take leaves Y as it is, which is how a C-element primitive treats x. The
model is a behavioural always block rather than a user-defined primitive because
Yosys does not read primitives. Yosys reads the block as a latch ($dlatch) with a
warning that a latch was inferred. The latch is intended, since it holds the
gate's state.

drs_nclbit_1
------------

drs_nclbit_1 is one bit of the NCL register stage. Each rail is a TH22 of its
data input and KI, so Q0 = TH22(D0, KI) and Q1 = TH22(D1, KI), and the bit's
completion signal is KO = NOR(Q0, Q1). With KI at rfd (1) the bit takes DATA0 or
DATA1 from D0 and D1 and lowers KO. With KI at rfn (0) it returns to NULL once D
is NULL and raises KO again. While D and KI disagree, each rail holds its state.

The cell has 34 transistors. Each rail is the TH22 of drs_th22_1 with A on the
data input and B on KI, and its node Z drives two inverters. One gives the
inner rail Y, which closes the TH22's feedback and gates the NOR2 of KO, and
the other gives the output Q. The loads on Q0 and Q1 therefore do not enter the
delay of KO or the feedback of the TH22. A NOR2 gated by Q0 and Q1 themselves
would carry the loads of the rails in every KO arc, which no Liberty table,
indexed by its own output's load alone, can hold. The internal nodes of rail 0
are Z0, Y0, N1_0, N2_0, P1_0 and P2_0, and those of rail 1 carry the suffix 1.
KO is a balanced NOR2 of six transistors. The cell has no reset. After
power-up the rails hold whatever state they woke in, both high included, until
D is NULL and KI is 0 at the same time.

The netlist maps onto itself when D0 and D1, Q0 and Q1, X0 and X1 and the
internal nodes of the two rails are exchanged, with KI, KO, VDD and VSS kept.
Device names follow the same exchange (suffix _0 against _1). The generator
needs this symmetry to draw the two rails as mirror halves.

Ports
~~~~~

========  =========  ==============================================================
Port      Direction  Function
========  =========  ==============================================================
D0, D1    input      dual-rail data from the sender
KI        input      acknowledge from the receiver, rfd = 1
Q0, Q1    output     Q0 = TH22(D0, KI), Q1 = TH22(D1, KI)
KO        output     NOR(Q0, Q1), rfd (1) while the bit holds NULL
VDD, VSS  supply     Metal1 rails
========  =========  ==============================================================

Transistors
~~~~~~~~~~~

======  ====  ======  ======  ==================================================
Device  Type  W (um)  L (um)  Role
======  ====  ======  ======  ==================================================
MN1_0   NMOS  0.50    0.13    D0 in the pull-down D0·KI of Z0, on the Z0 side
MN2_0   NMOS  0.50    0.13    KI in the pull-down D0·KI of Z0, on the VSS side
MN3_0   NMOS  0.50    0.13    feedback Y0 in the pull-down Y0·(D0+KI)
MN4_0   NMOS  0.50    0.13    D0 in the pull-down Y0·(D0+KI)
MN5_0   NMOS  0.50    0.13    KI in the pull-down Y0·(D0+KI)
MP1_0   PMOS  0.96    0.13    D0 in the pull-up !D0·!KI of Z0, on the Z0 side
MP2_0   PMOS  0.96    0.13    KI in the pull-up !D0·!KI of Z0, on the VDD side
MP3_0   PMOS  0.96    0.13    feedback Y0 in the pull-up !Y0·(!D0+!KI)
MP4_0   PMOS  0.96    0.13    D0 in the pull-up !Y0·(!D0+!KI)
MP5_0   PMOS  0.96    0.13    KI in the pull-up !Y0·(!D0+!KI)
MN6_0   NMOS  0.50    0.13    rail 0 output inverter, pull-down of Q0
MP6_0   PMOS  0.96    0.13    rail 0 output inverter, pull-up of Q0
MN9_0   NMOS  0.50    0.13    rail 0 inner inverter, pull-down of Y0
MP9_0   PMOS  0.96    0.13    rail 0 inner inverter, pull-up of Y0
MN1_1   NMOS  0.50    0.13    D1 in the pull-down D1·KI of Z1, on the Z1 side
MN2_1   NMOS  0.50    0.13    KI in the pull-down D1·KI of Z1, on the VSS side
MN3_1   NMOS  0.50    0.13    feedback Y1 in the pull-down Y1·(D1+KI)
MN4_1   NMOS  0.50    0.13    D1 in the pull-down Y1·(D1+KI)
MN5_1   NMOS  0.50    0.13    KI in the pull-down Y1·(D1+KI)
MP1_1   PMOS  0.96    0.13    D1 in the pull-up !D1·!KI of Z1, on the Z1 side
MP2_1   PMOS  0.96    0.13    KI in the pull-up !D1·!KI of Z1, on the VDD side
MP3_1   PMOS  0.96    0.13    feedback Y1 in the pull-up !Y1·(!D1+!KI)
MP4_1   PMOS  0.96    0.13    D1 in the pull-up !Y1·(!D1+!KI)
MP5_1   PMOS  0.96    0.13    KI in the pull-up !Y1·(!D1+!KI)
MN6_1   NMOS  0.50    0.13    rail 1 output inverter, pull-down of Q1
MP6_1   PMOS  0.96    0.13    rail 1 output inverter, pull-up of Q1
MN9_1   NMOS  0.50    0.13    rail 1 inner inverter, pull-down of Y1
MP9_1   PMOS  0.96    0.13    rail 1 inner inverter, pull-up of Y1
MN7_0   NMOS  0.50    0.13    Y0 in the pull-down of KO
MN7_1   NMOS  0.50    0.13    Y1 in the pull-down of KO
MP7_0   PMOS  0.96    0.13    Y0 in the pull-up of KO through X0, on the VDD side
MP8_0   PMOS  0.96    0.13    Y1 in the pull-up of KO through X0, on the KO side
MP7_1   PMOS  0.96    0.13    Y1 in the pull-up of KO through X1, on the VDD side
MP8_1   PMOS  0.96    0.13    Y0 in the pull-up of KO through X1, on the KO side
======  ====  ======  ======  ==================================================

Balanced NOR2
~~~~~~~~~~~~~

In a plain NOR2 one input gates the PMOS at VDD and the other the PMOS at KO. KO
then rises with a delay that depends on which rail fell, so the acknowledge that
the sender waits for depends on the data even when the two rails switch alike.
This is the failing case of row R2.1 of the Design review. drs_nclbit_1
therefore pulls KO up through two series stacks in opposite order. One runs from
VDD through X0 to KO with Y0 at VDD and Y1 at KO, and the other through X1 with
Y1 at VDD and Y0 at KO. The pull-down has one NMOS on each input. Y0 and Y1 each
drive one NMOS gate, one PMOS gate at VDD and one at KO, so both see the same
load and the same position in the stacks, and the NOR2 maps onto itself under
the rail exchange.

Sizing
~~~~~~

All NMOS share one width and all PMOS share one width, as in drs_th22_1,
because drsgen draws each row of diffusion at one width. The NMOS is
set at its 0.50 um limit, and the PMOS width is chosen for equal rise and fall
delay of Q0 at the tt corner (25 C, 1.20 V).

The bench places the bit in the environment of a register stage. D0, D1 and KI
are each driven by a kit sg13g2_inv_1 whose own input has 100 ps edges. Q0 and
Q1 are each loaded by input A of a drs_th22_1 (the next stage's rail) and by
3 fF of wire, and KO by input A of a drs_th22_1 (the completion tree) and 3 fF.
The loads are simulated at their own widths from the drs_th22_1 schematic. Input
B of each Q load follows KI and input B of the KO load follows the inverse of
KI, so the rail or KO is always the load's last input to arrive and every load
switches on every edge.

The stimulus starts with 1 ns of D at NULL and KI at 0, which clears every TH22
and is not measured. It then runs one four-phase cycle on each rail, 1 ns per
phase: KI rises, DATA0, KI falls, NULL, KI rises, DATA1, KI falls, NULL. The
bench fails unless Q0, Q1 and KO are at their expected levels (above 90% of the
supply for a high level, below 10% for a low one) at the end of every phase,
which also tests the hold while KI and D disagree. Delays are taken from D at
half the supply to Q or KO at half the supply. Q rises and KO falls after D
rises with KI already at 1, and Q falls and KO rises after D falls with KI
already at 0.

One ngspice process steps the PMOS width from 0.30 um to 1.20 um in 0.02 um
steps with alterparam and takes the step with the smallest difference between
the rise and fall delays of Q0. The sweep runs past the 0.96 um PMOS limit of
the slice template so that a clamp to the limit would show. The run script
converts the schematics to X instances with the width parameters wn and wp, as
the drs_th22_1 bench does, and fails unless the copy of drs_nclbit_1 holds 16
NMOS and 18 PMOS and the copy of drs_th22_1 holds six of each. It also fails
unless every figure of the two corners below is present. The sizes and delays
below were made with this command, which takes about 90 s and writes its run
folder build/sizing/nclbit::

   benches/sizing/run_nclbit.sh

The rise and fall delays of Q0 cross between 0.98 um and 1.00 um, and 0.98 um
is the closer step. It lies above the 0.96 um PMOS limit of the template, so the
run clamps the width to 0.96 um, where the fall of Q0 is 2.0 ps longer than its
rise. The chosen width differs from the 0.78 um of drs_th22_1, because Z0
drives the gates of two inverters and Q0 falls through the 0.50 um NMOS of the
output inverter. A wider PMOS raises Z0, the gate of that NMOS, sooner.

=====  ======
Type   W (um)
=====  ======
NMOS   0.50
PMOS   0.96
=====  ======

The run measured these delays at the chosen sizes. The ss rows are for
information and do not enter the choice. The figures come from the schematic
without the cell's layout parasitics. lib/drs_tt.lib and lib/drs_ss.lib,
characterised on the extracted layout, supersede them. drschar finds seven arcs
for the bit: D0 to Q0 and KO, D1 to Q1 and KO, and KI to Q0, Q1 and KO.

======  =======  ==========  ===============  ====  ==================  ===========  ===========  ============  ============
Corner  Process  Supply (V)  Temperature (C)  Rail  D slew 10-90% (ps)  Q rise (ps)  Q fall (ps)  KO fall (ps)  KO rise (ps)
======  =======  ==========  ===============  ====  ==================  ===========  ===========  ============  ============
tt      mos_tt   1.20        25               0     45.6                158.1        160.1        229.7         218.7
tt      mos_tt   1.20        25               1     45.6                158.1        160.1        229.7         218.7
ss      mos_ss   1.08        125              0     56.9                256.5        251.3        371.5         344.1
ss      mos_ss   1.08        125              1     56.9                256.5        251.3        371.5         344.1
======  =======  ==========  ===============  ====  ==================  ===========  ===========  ============  ============

Rail 0 is measured from D0 and rail 1 from D1, and the two agree to the 0.1 ps
of the printout, as expected of two copies of one circuit in a symmetric bench.
The KO delays include the TH22 of the rail. The transient runs with a 5 ps
maximum step. A copy of the bench run with a 1 ps step at 0.90 um moved every
delay and slew of this table by 0.2 ps or less, and the KO delays of the next
table not at the 0.1 ps of the printout.

KO delays
~~~~~~~~~

The same run measures KO from the inner rail that switches it, at the tt
(mos_tt, 1.20 V, 25 C) and ss (mos_ss, 1.08 V, 125 C) corners. KO falls after Y0
rises in DATA0 and after Y1 rises in DATA1, and it rises after the same rail
falls in the following NULL, with the other rail low throughout. Delays are
taken from the inner rail at half the supply to KO at half the supply. The
figures come from the schematic at a PMOS width of 0.96 um, without layout
parasitics.

======  =======  ==========  ===============  ====  =========================  =========================
Corner  Process  Supply (V)  Temperature (C)  Rail  KO fall after Y rise (ps)  KO rise after Y fall (ps)
======  =======  ==========  ===============  ====  =========================  =========================
tt      mos_tt   1.20        25               0     72.5                       64.7
tt      mos_tt   1.20        25               1     72.5                       64.7
ss      mos_ss   1.08        125              0     117.4                      103.1
ss      mos_ss   1.08        125              1     117.4                      103.1
======  =======  ==========  ===============  ====  =========================  =========================

In a plain NOR2 the rise of KO would depend on which rail fell. Here the rise
delays after Y0 and after Y1 agree in every digit that ngspice prints to
build/sizing/nclbit/nclbit_tran.log (64.70152 ps at tt, 103.1123 ps at ss), so
the difference is below 0.0001 ps. The fall delays agree in the same way.

Layout
~~~~~~

The bit is drawn as two mirror halves about its vertical centre line, with the
TH22 of rail 0 on the left and that of rail 1 on the right. The generator file
lists the pairs D0/D1, Q0/Q1, Y0/Y1, Z0/Z1, N2_0/N2_1 and P2_0/P2_1, and the
diffusion-only nodes N1, P1 and X as mirror images. KO's n and p contacts stand
on the centre line and are joined there by a Metal2 wire, so no KO wire runs
along a Metal1 track across it.

Y0 and Y1 must reach gates of the NOR2 on both sides of the centre line, so
they cross it in a band (doc/generator.rst, section Crossing band). KI comes
from a mirrored pair of Metal2 columns that Metal1 on tracks 3 and 6 closes
into a ring, and Y0 and Y1 cross between these two wires on tracks 4 and 5.
Inside the band each rail is the other's half-turn image, and outside it their
mirror images, so each rail has the other and KI beside it over equal runs.
Under the band the NWell reaches down to y = 1.31 um, so that both rails lie
over the well. Q0 and Q1 stay in their own halves.

===================  =====================================================
Generator file key   Value
===================  =====================================================
[floorplan] centre   KO
crossing_limit       4, so that no stretch of the row carries more signal
                     nets than tracks 3 to 6 can hold past a contact
spare_columns        4, two Metal2 columns in each half
[[band]]             pair Y0/Y1 on tracks 4 and 5, side net KI on tracks 3
                     and 6, entry 0
[figures]            the second placement at a diffusion length of
                     11.710 um and a wirelength of 100, with no route
                     figures
===================  =====================================================

The figure search (``drsgen --figures``) proved 11.710 um and 100 the least
diffusion length and wirelength at the contact offset of 0.085 um. With two
spare columns, z3 proved all eight placements at these figures unroutable. With four, it proved the first placement unroutable and routed the
second. The route figures are left out of the generator file, so CI takes the
first matched route, 89.060 um with 48 vias, in one solve of 12 checks
(382 s of one core in ``make cells JOBS=2``). Under the searched route figures
of 88.540 um and 48 vias the same solve took 27 checks, an rlimit of
751 million against 303 million, and 914 s. scripts/railcheck.py finds
the six pairs matched, with Y0 and Y1 at 3.0120 fF and 3.0106 fF and Q0 and Q1
at 1.0100 fF each (``python3 scripts/railcheck.py --gds
build/gds/drs_nclbit_1.gds --generator cells/drs_nclbit_1/drs_nclbit_1.toml``
on the cell that ``make cells`` draws).

Simulation model
~~~~~~~~~~~~~~~~

cells/drs_nclbit_1/drs_nclbit_1.v models the bit for logic simulation as module
drs_nclbit_1 (D0, D1, KI, Q0, Q1, KO), with no power pins. Its specify block is
written by ``make specify`` from lib/drs_tt.lib at an input slew of 80 ps and a
load of 5 fF. Each rail is a C-element of its data input
and KI with the x handling of drs_th22_1, so an unknown input makes the rail
unknown unless every value that input could take leaves the rail as it is. KO is
the NOR of Q0 and Q1. Both rails start unknown, and D at NULL with KI at 0
clears them, as in the cell. Yosys reads each rail as a latch ($dlatch) with a
warning that a latch was inferred.

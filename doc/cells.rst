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

All NMOS share one width and all PMOS share one width, because the layout places
each row on one continuous diffusion strip. The slice template allows 0.30 um to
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
cell's layout parasitics. Liberty characterised on the extracted layout will
supersede them.

======  =======  ==========  ===============  =====================  ===========  ===========
Corner  Process  Supply (V)  Temperature (C)  A, B slew 10-90% (ps)  Y rise (ps)  Y fall (ps)
======  =======  ==========  ===============  =====================  ===========  ===========
tt      mos_tt   1.20        25               85.8                   171.9        172.5
ss      mos_ss   1.08        125              117.4                  274.4        273.9
======  =======  ==========  ===============  =====================  ===========  ===========

The transient runs with a 5 ps maximum step. At a PMOS width of 0.96 um a 1 ps
step moved the rise and fall delays by less than 0.05 ps.

Simulation model
~~~~~~~~~~~~~~~~

cells/drs_th22_1/drs_th22_1.v models the gate for logic simulation as module
drs_th22_1 (A, B, Y), with no power pins and no delays. The delays come from the
Liberty file. An unknown input makes Y unknown unless every value that input
could take leaves Y as it is, which is how a C-element primitive treats x. The
model is a behavioural always block rather than a user-defined primitive because
Yosys does not read primitives. Yosys reads the block as a latch ($dlatch) with a
warning that a latch was inferred. The latch is intended, since it holds the
gate's state.

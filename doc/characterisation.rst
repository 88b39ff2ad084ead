Characterisation
================

drschar writes the library's timing and power views, lib/drs_tt.lib and
lib/drs_ss.lib, from ngspice runs on the netlists that ``signoff extract``
writes::

   drschar --config lib/drs_char.toml --out build/lib --work build/char --jobs N

``make lib`` runs the extraction and drschar into build/lib, and ``make views``
copies the fresh files into lib/, where the sign-off reads them and compares
them with a rebuild. A run that fails exits with status 1, prints the cell,
related pin and corner of every failed process with the reason, and writes no
Liberty file.

Settings
--------

lib/drs_char.toml lists the cells and the grid, and names the file that holds
the corners. The corners are read from signoff/regstudy.limits.toml, so the
characterised process, supply, temperature and resistor and capacitor corners
are the sign-off's. Each deck loads the kit's corner libraries in the order
that the sign-off uses.

=======  =======  ==========  ===============  ========
Corner   Process  Supply (V)  Temperature (C)  res, cap
=======  =======  ==========  ===============  ========
tt       tt       1.20        25               typ
ss       ss       1.08        125              wcs
=======  =======  ==========  ===============  ========

Every delay and transition table is 6 by 6. The input slews run from 10 ps to
1.2 ns and the loads from 0.5 fF, under one kit input, to 40 fF, a long routed
net with several inputs. The thresholds are the sign-off's defaults: delays from
50% to 50%, transitions from 20% to 80%. The driver is a straight ramp whose
20% to 80% time is the slew index, so the full ramp lasts the slew over 0.6.

Cell files
----------

Each cell has a characterisation file, cells/NAME/NAME.char.toml, with its
inputs, outputs, supply pins and function. A state-holding cell gives its
function as a Liberty statetable with internal nodes, and each output as a
function of those nodes. The file may also give the legal input vectors and the
start vector that sets every node.

==========  ===========================================================
Key         Meaning
==========  ===========================================================
inputs      input pins, in the order of the statetable columns
outputs     output pins
legal       Boolean expression that every applied input vector meets
start       H or L for each input, the vector the stimulus starts from
nodes       internal nodes of the statetable
table       statetable rows, ``inputs : present : next``
functions   each output as an expression of the inputs and nodes
nets        nets inside the netlist, each with its level as an expression
            of the inputs and nodes
==========  ===========================================================

A held state has no unique operating point, so a state-holding cell names
under ``[nets]`` the nets inside it that keep the state. Each statetable node
must appear in the level of at least one net, a net must not be a port, and its
name must be a net of the extracted netlist (compared without regard to case).
drs_th22_1 gives ``Z = "!IQ"`` and drs_nclbit_1 gives ``Z0 = "!IQ0"`` and
``Z1 = "!IQ1"``, the inputs of the output inverters.

drschar checks that the pins equal the schematic's ports and that the extracted
netlist has the schematic's ports in the same order.

Stimulus
--------

For each input pin drschar finds every held state from which an edge of that
pin is legal. Every such edge is measured, whether or not an output switches.
The states are reached from the start vector through single-input edges, found
by a breadth-first search over held states. The edges that switch an output are
taken first, each time the nearest unmeasured one, and the edges that switch no
output follow in the same way. These are used only at the lightest load (input
power and pin capacitance), so at the other loads the transient ends after the
last edge that switches an output.

A measured edge ramps over its slew index divided by 0.6, and a set-up edge
ramps in 33 ps (a 20 ps slew). Each is then given 2 ns to settle
(``settle_ns``). At the end of every slot each output and each net of
``[nets]`` must lie within 1% of its rail, so every grid point shows that its
slots were long enough. The slowest output is KO of drs_nclbit_1 rising into
40 fF at ss, through two p-channel devices in series. In a run with a 4 ns
settling time (lib/drs_char.toml with drs_nclbit_1 alone, ``settle_ns = 4`` and
``max_step_ns = 0.01``, KI process at ss), KO came within 1% of its rail 1.55 ns after the end of a
10 ps input ramp and 0.85 ns after the end of a 1.2 ns one.

The transient's largest time step is 50 ps (``max_step_ns``). Within an edge the
step is set by the truncation error (``trtol=0.15``), so the limit only thins
out the settled part of each slot. On a 3 by 3 subset of the grid (slews of
10 ps, 200 ps and 1.2 ns, loads of 0.5 fF, 5 fF and 40 fF) at both corners,
raising the limit from 10 ps to 50 ps moved no delay of either cell by more than
0.12% and no transition by more than 0.44%. The internal energy of Y of
drs_th22_1 rising into 40 fF moved by up to 2.1%, because the tail of the supply
current is sampled more coarsely, and no other energy by more than 0.3%.

There is one ngspice process for each cell, related pin and corner, with one
thread. The grid is stepped inside ``.control`` with ``alterparam`` and
``reset``, and each grid point's transient is written with ``wrdata``. The held
states' leakage comes from operating points in the same process, where the
input levels and a ``.nodeset`` on each output and each net of ``[nets]`` are
parameters that select the state. Every output and net must come within 10% of
its rail at each of these operating points. The processes run in a pool of
workers, one run folder each.

ngspice writes its results to NAME.log in the run folder and its notes and
warnings to NAME.err. The two are kept apart because a note on stderr can
otherwise land in the middle of a result line. An error line in either file
(one that starts with ``Error`` or reports an interrupted simulation) fails the
process, and so does a result line that can't be read. The message of a failed
process quotes the first error line, or else the last line of NAME.err.

Run time
--------

With lib/drs_char.toml under ``taskset -c 0,1`` and ``--jobs 2`` (ngspice-45),
drs_th22_1 alone took 26 s and 48 CPU-seconds, and drs_nclbit_1 alone (a copy
of the file that lists only that cell, under ``taskset -c 2,3``) took 404 s and
654 CPU-seconds. The run of both cells, as ``make lib`` starts it, took 438 s
and 701 CPU-seconds.

Figures
-------

=====================  ====================================================
Figure                 Measurement
=====================  ====================================================
delay                  input at 50% to output at 50%, the slowest side state
                       at each grid point
transition             20% to 80% of the same edge
internal power         supply energy over the slot, less the held state's
                       leakage and the load's C V\ :sup:`2` when the output
                       rises
input power            the same for edges that switch no output, the largest
                       side state at each slew, at the lightest load
pin capacitance        charge from the input's source over the supply, the
                       mean over side states and slews at the lightest load
leakage                all sources at the operating point of each held state
=====================  ====================================================

When one edge switches two outputs, the energy is given to the first of them in
the cell file's order. The timing sense comes from the statetable: an arc is
positive unate when each output edge follows the input edge in direction,
negative unate when it opposes it, and non-unate otherwise. The timing arcs
carry no ``when``, because each table already holds the slowest side state.

Loads on the other outputs
--------------------------

drschar puts the same load on every output of a cell at each grid point, and a
Liberty table is indexed by its own output's load alone. Every arc must
therefore hold whatever the cell's other outputs drive.
benches/nclbit_ko_loads.sp tests this on the KO arcs of drs_nclbit_1. Five
copies of the extracted bit share ideal inputs with 80 ps ramps (20% to 80%),
and each copy has one load on Q0 and Q1 and another on KO.

=======  ===============  ========
Copy     Q0, Q1 (fF)      KO (fF)
=======  ===============  ========
light    0.5              40
heavy    40               0.5
fanout   20               5
wire     2                20
even     5                5
=======  ===============  ========

The stimulus runs a DATA and NULL cycle on each rail in which D switches KO and
one in which KI does, so every copy gives eight KO edges, from D0, D1 and KI in
both directions. benches/nclbit_ko_loads.events lists the KO vector and load of
each copy and a 4 ns window around each of the eight input edges.

``drsmeasure arcs`` reads the raw file, the Liberty of the corner and the
events file. In each window the input must cross its threshold once and every
output once after it, in the sense of the arc's ``timing_sense``. The delay and
the output transition are measured with the Liberty's own thresholds and slew
derate, and the table value is interpolated bilinearly at the measured input
slew and the listed load, the largest over the arc's timing groups. A point
outside a table's index is an error, as are a missing vector, threshold or
arc, a glitch and a ``nom_voltage`` that differs from the corner's supply by
more than 1 mV. The figure ``arc_error_ratio`` is the worst error over the
larger of 5% and 2 ps, and the row nclbit_ko_loads of signoff/regstudy.toml
allows at most 1 at tt and at ss.

On the bit as drawn, ``signoff sim signoff/regstudy.toml nclbit_ko_loads``
gave 0.881 at tt and 0.861 at ss. The worst comparison at ss is KO rising after
KI falls with the rails at 40 fF and KO at 0.5 fF, 347.5 ps against 363.1 ps in
the table. tests/test_arcs_crosscheck.py runs the same stimulus directly in
ngspice at both corners. It compares every delay and transition with
``.measure`` lines within 0.5 ps or 0.5%, and every table value with the grid
value read from the Liberty by a separate reader. The sign-off fault
ko_from_rails restores a bit whose NOR2 and TH22 feedback take Q0 and Q1, and
the row must fail on it.

Liberty form
------------

A state-holding cell is a ``statetable`` with internal nodes and a
``state_function`` on each output. OpenSTA 3.1 reads this form with no warning
and times the arcs as combinational, while a ``latch`` group whose enable is a
function of the data pins draws its warning 1121. The library header gives the
thresholds, the units (ns, pF, pW, and pJ for internal energy) and the corner's
operating conditions.

Verilog delays
--------------

``drschar specify`` writes the specify block of each cells/NAME/NAME.v from the
typical Liberty, at one slew and load, between two comment lines that say so.
``make specify`` runs it for every cell.

Kit comparison
--------------

``drschar compare`` reads lib/drs_tt.lib and lib/drs_ss.lib with the kit's
typical and slow Liberty files and prints drs_th22_1 beside the smallest
C-element of kit cells, Y = NAND(NAND(A, B), O21AI(A, B, Y)). The kit circuit's
delays are composed stage by stage, each stage at the slew and load that the
one before gives it. Its energy is the sum of the internal power of the three
cells for one cycle of Y, plus the charge of its two inner nets and of the
O21AI's B1 pin on Y. A timing or power group whose ``when`` holds in the
switching state is taken first, and then the default group. ``make compare``
prints the table at 80 ps and 5 fF, and ``--csv`` gives the figures in full.

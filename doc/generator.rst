Generator
=========

drsgen draws a row cell from its schematic, its generator file and the slice
template, and writes the GDS and LEF with the project's own stream and LEF
writers::

   drsgen --template template/sg13g2_slice.toml --cell cells/NAME \
          --gds build/gds/NAME.gds --lef build/lef/NAME.lef

The transistor order and every wire are found by z3. ``make cells`` runs
drsgen for every cell, one process a cell, and ``make views`` copies the fresh
LEF into lef/. A failed run exits with status 1, names the file and line or the
cell and stage at fault, and leaves neither output behind, not even one from an
earlier run.

Row
---

Every cell is one CoreSite row, 3.78 um high, with the VSS and VDD rails
(Metal1, 0.44 um) centred on its bottom and top edges. A ptap1 under VSS and an
ntap1 under VDD run the full width, with a contact on every Metal2 column. The
NMOS transistors stand on diffusion from y = 0.50 um and the PMOS transistors
on diffusion ending at y = 3.30 um. Each gate is one poly line through both
rows, so the transistors in one column share their gate net. A column may hold
a transistor in one row only. Its poly line then ends at its poly contact, which
keeps at least 0.07 um (rule Gat.d) from the other row's diffusion, because a
poly line over that diffusion would form a stray transistor. All NMOS of a cell
have one width and all PMOS one width.

Horizontal Metal1 runs only on tracks 2 to 7 (y = 0.84 um to 2.94 um, pitch
0.42 um). Track 1 and track 8 are left empty because a 0.16 um wire there is
0.12 um from a rail, below the 0.18 um spacing of rule M1.b. Poly contacts sit
on tracks 3, 4 and 5, with a Metal1 pad of 0.16 um by 0.26 um whose end caps
point up and down. Diffusion contacts of the NMOS row stay below y = 0.93 um
and those of the PMOS row above y = 2.83 um, so the strap over each contact
reaches track 2 (NMOS) or track 7 (PMOS) without a wire.

Generator file
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - key
     - meaning
   * - ``[cell] name``
     - cell name, equal to the schematic's .subckt
   * - ``[cell] pins``
     - direction of each signal port (INPUT, OUTPUT, INOUT)
   * - ``[cell] pairs``
     - dual-rail pairs, each a list of two nets of the schematic; no net may
       be in two pairs
   * - ``[cell] mirror``
     - true when the cell is drawn as two mirror halves about its vertical
       centre line; the nets of each pair are each other's image
   * - ``[cell] images``
     - nets that are each other's mirror image without being a matched pair,
       such as series nodes inside the diffusion
   * - ``[floorplan] centre``
     - net of the n and p contacts on the centre line of a mirrored cell
   * - ``[floorplan] crossing_limit``
     - most signal nets that may cross any cut between neighbouring
       positions of the placement, 1 to 64; none when absent
   * - ``[floorplan] spare_columns``
     - Metal2 columns with no transistor, even in a mirrored cell; 0 when
       absent
   * - ``[[band]] pair``
     - a pair whose rails cross the centre line of a mirrored cell
   * - ``[[band]] tracks``
     - the two neighbouring signal tracks of the pair's first and second rail
       at the centre line
   * - ``[[band]] side``, ``side_tracks``
     - the side net, its own mirror image and no rail of a pair, and its two
       tracks, the outer neighbours of the band's tracks
   * - ``[[band]] entry``
     - the via stop, counted outward from the band's outermost gate from 0,
       at which each rail enters the band; 0 when absent
   * - ``[solver]``
     - optional overrides of the template's ``placement_rlimit``,
       ``routing_rlimit``, ``placement_tries``, ``improve_rounds`` and
       ``contact_offsets``; the last three steer the figure search only
   * - ``[figures]``
     - the figures at which CI places and routes the cell (see Stated
       figures)

Any other key is an error. The placement rlimit bounds each step of the
placer on its own: the width bound, the checks for a width and the checks for a
shorter wirelength.

Placement
---------

Transistors of one row with the same gate and the same two diffusion nets can
stand in for each other, so the placer orders these classes rather than single
devices. Each column holds one transistor class in the longer row, and one
class with the same gate net or none in the shorter row, each turned either
way. Where the right net of a column equals the left net of the next one the
diffusion is shared, otherwise it is broken. The gap between two gates depends
on the region between them:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - region
     - gap (um)
     - from the template
   * - shared, with a contact
     - 0.38
     - contact plus contact-to-gate space on both sides
   * - shared series node, no contact
     - 0.305
     - two poly pads on neighbouring tracks clear each other by 0.18 um
   * - broken
     - 0.89
     - two contacts, their Activ enclosure and the 0.21 um Activ space
   * - beside a column that the row leaves empty
     - 0.38
     - a contact, its Activ enclosure and half the Activ space beyond the
       empty column's gate length

A net with exactly two diffusion terminals that is no gate, port or supply gets
no contact where both terminals meet. A signal contact can keep an extra
offset from the gates beside it (see Routing). The larger of the two rows'
gaps sets the column pitch.

The placer's figures are the diffusion length (width) and the estimated
wirelength, which is the sum over signal nets of the span between their first
and last appearance, counted in half columns. Both are sums of booleans (a
ladder of cost levels for each gap, and one boolean for each net and cut), so
the whole problem stays in z3's SAT core, and a limit on either is one
pseudo-Boolean constraint. The placer uses plain z3 checks and no optimiser.
Searching for the least, it checks each width that the gaps' cost levels can
sum to, from the width bound (below) upward, until one holds a placement, and
then asks for a shorter wirelength at that width until z3 proves that none
exists. The next placement is the best one left. In CI it makes one check at
the figures that the generator file states (see Stated figures). The two rails of a pair must have
equal spans. In a mirrored cell only the left half is free; the right half is
its image, and a class that is its own image must be placed an even number of
times. A transistor whose image is itself cannot be placed and is reported as
cut by the mirror axis. A centre net puts its contacts on the centre line in
both rows. A crossing limit bounds, at every cut, the number of signal nets
whose spans cross it. The bound keeps the placer from stacking more wires
through one stretch than the tracks between the contact straps can carry, a
congestion that the wirelength estimate does not see.

A pair or image net with terminals in both halves of a mirrored cell crosses
the centre line, where the router can't draw it as its twin's mirror image (see
Routing). Only a band should carry a pair across. So the placer first asks
whether a placement exists with every such net that no band carries held in
its own half. If one does, every placement it gives keeps that rule, even at a
greater width or wirelength. If none does, the placer goes on without it.
Without this rule the best
placement of drs_test_bufpair_1 (two inverters a rail) put the inner nodes Q0B
and Q1B across the centre line. It was no wider and no longer than the mirrored
placement, and was picked among equals. Its route needed 289 solves and an
rlimit of 127.3 million, against 124 solves and 24.0 million now, and the
drawing stage then found no mirror twin for a piece of Q1B.

Width bound
-----------

Every column is an edge of the joint diffusion graph, from the vertex (left n
net, left p net) to the vertex (right n net, right p net), for each pairing of
an NMOS and a PMOS with the same gate and each twist of their diffusions. A
run of columns with no diffusion break is a trail in that graph. Half the count
of odd vertices therefore bounds the runs from below, and every run after the
first costs a broken gap (0.89 um), while a joint inside a run costs at least
the contacted or the open gap (0.38 um). A joint costs the uncontacted gap only
on a vertex whose two nets are series nodes, or a series node and an empty
side, and such a vertex serves one joint at most. A column that holds one
device is an edge whose empty side may stand on any vertex, because its
neighbour pays the open cost there and not a break. In a mirrored cell the
graph holds one half, chosen class by class with the classes' images, and the
two halves' runs join at the centre only on a vertex that is its own image.
z3's Optimize finds the least cost over the pairings, twists and empty sides,
a problem far smaller than the placement.

The bound leaves out the contact offset, the pairs' equal spans, the centre net
and the crossing limit, each of which can only widen a placement, and it does
not count the graph's connected parts, so it never exceeds the least width.
tests/test_width_bound.py holds it to the least width that
tests/solver_search.py finds. It is equal on every placement case of
tests/cases/solver whose rows leave a column empty and on the NCL bit's NOR2
block (place_open_nor2), and at or below it on the rest. It falls below only on
place_nand3_nor2 and place_span_stretch, whose pairs' equal spans cost width.
On drs_nclbit_1 it is 10.35 um against a least width of 11.71 um at the contact
offset of 0.085 um, which the bound leaves out.

The cell width is the diffusion length plus 0.11 um on each side, rounded up
to whole Metal2 columns of 0.48 um, with the diffusion centred. Spare columns
widen, by one Metal2 pitch each, the gaps outside the outermost gates of the
first band, half on each side, or else the two ends of the cell.

Routing
-------

The routing graph has a node on every track at every stop, where a stop is the
x of a gate, a diffusion contact or a Metal2 column. Its edges are:

* Metal1 wires along a track between neighbouring stops;
* Metal1 straps between neighbouring tracks at a contact;
* Metal2 wires between neighbouring tracks at a column or a contact;
* a Via1 at a column or a contact;
* a poly contact from each gate to its column on each of tracks 3 to 5;
* a growth of each poly contact's Metal1 pad along its track, to the left, to
  the right or half on each side.

Every edge carries the shapes it would draw. Two edges whose shapes on one
layer touch are never used by two nets, and two that come closer than the
layer's spacing without touching are used together only by one net and only
with an edge that closes the gap (a notch is a spacing error in the kit's
deck). A wire that meets or nearly meets a fixed shape (rail, contact strap,
poly line) is left to the fixed shape's net. A net may use edges only within
``route_margin`` (0.96 um) of its outermost terminals.

A poly contact's Metal1 pad (0.16 um by 0.26 um) is under the minimum area of
rule M1.d. A net that uses a pad must also use a run of Metal1 wire through it
along its track, long enough that pad and run reach that area (0.305 um), or a
strap that is nearer than that length along the track, or one of the pad's
growths (0.305 um on one side or 0.155 um on each). A growth keeps its spacing
like any other edge, so the router rather than the geometry stage finds the
room that a lone pad needs. Growths add no wire length.

Each net is a tree that holds all its terminals: a contact's node on track 2
or 7, and a gate, which must have one poly contact. One unit of flow runs from
the first terminal to each other terminal over the net's edges, which makes
the net connected. A loop or a loose piece of wire that the flows leave out is
cut off by a clause and the solve repeated.

Two cuts (Via1 or Cont) that touch or come closer than their spacing are never
used together, even by one net, because they would merge into one cut of the
wrong size (rule V1.a).

For every pair the two rails have equal Metal1 length, equal Metal2 length and
an equal Via1 count, and each rail's parallel run beside every other net equals
its twin's run beside that net's image. A parallel run is the overlap of two
facing edges of one layer no more than ``coupling_space`` (0.28 um) apart.
In a mirrored cell every net's route is also the image of its twin's. Two
rails that cross the centre line cannot be mirror images, since the images
would overlap on one track, so a pair with terminals on both sides is matched
by the constraints above alone, unless a band carries it. The drawing stage
can't yet grow such a rail's pieces (see Geometry).

The cost of three routing rules was measured on drs_test_bufpair_1 at its
placement, each rule taken out in turn from a scratch build (drsgen on one
core, ``taskset -c N``). drsgen at commit 851ba34, which had none of the three,
routed it in 179 solves and an rlimit of 37.4 million.

.. list-table::
   :header-rows: 1

   * - rules in the build
     - solves
     - routing rlimit (million)
   * - all three, as drawn in CI
     - 124
     - 24.0
   * - no rule against two touching cuts of one net
     - 202
     - 29.7
   * - no pad area rule (pads grown in the drawing stage)
     - 123
     - 20.8
   * - growths not held to their mirror images
     - 247
     - 23.2

The pad area rule costs about 16% of the rlimit here, and the other two save
solves rather than cost them. At the crossing placement that the placer picked
before the rule of its own halves, the same four builds needed 289, 183, 128
and 227 solves and 127.3, 118.4, 70.6 and 155.0 million, each route 10.95 um
long with 8 vias against 9.78 um with 4 vias at the mirrored placement.

Crossing band
-------------

A band gives a crossing pair the same neighbours on both rails. At the centre
line the Metal1 edges of the band's four tracks are forced: the pair's rails
cross on the two middle tracks and the side net on the two outer ones. The band
reaches from its entry, a via stop outside the outermost gate of the pair's
nets beside the centre line, to the image of that stop. Between the side tracks
and inside that reach, each rail uses an edge exactly when its twin uses the
edge's half-turn image about the band's middle. Everywhere else the rails are
mirror images. Each rail therefore enters the band from a Metal2 column of its
own half that spans the band's tracks, mirrored with its twin's, and every run
beside the band's other nets is equal on the two rails. The pair constraints
above still hold and are still checked. The side net may close one loop through
its forced edges, the ring that covers the band, and every other net stays a
tree.

Under a band the NWell's lower edge is drawn at ``[nwell] band_bottom`` of the
template (1.31 um, 0.31 um above the n diffusion by rule NW.d), from one
Metal1 pitch outside one entry to one pitch outside the other, but no nearer
to the cell's sides than ``[nwell] band_edge_space`` (0.31 um). A kit cell
beside the slice may have n diffusion 0.30 um from its side and up to 1.33 um
high (sg13g2_nand2_1), and a dip out to the cell's side failed the sign-off's
abutment check with it on rule NW.d. The dip stays symmetric, so both rails keep the same part over the
well. Both rails then
lie over the NWell, so each has the same capacitance to VDD-tied and to
VSS-tied nodes. In the drawing stage a piece of a rail inside the band grows
alike with its half-turn twin.

Unsat cores
-----------

When no matched route exists, drsgen solves once more with every constraint
held under a literal of its family (for example ``pair Q0/Q1 parallel run
beside KI``, ``band crossing of KI``, ``net D0 mirrors D1``) and prints the
families of z3's unsat core, so that a blocked cell names its cause. The core
is the one z3 returns and is not minimised. The second solve runs in what is
left of the routing rlimit, and where that runs out the core is reported as
undecided.

Stated figures
--------------

Every generator file states the figures of its cell in a ``[figures]`` table,
and CI makes one decided solve of each stage at them.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - key
     - unit
     - meaning
   * - contact_offset
     - um
     - offset of the signal contacts; the first of ``contact_offsets`` when
       left out
   * - width
     - um
     - diffusion length of the placement; needed by every other key
   * - wirelength
     - half columns
     - placement wirelength
   * - placement
     - count
     - which placement at these figures, in the order that the placer gives
       them; 1 when left out
   * - route_length
     - um
     - Metal1 and Metal2 of every net
   * - vias
     - count
     - Via1 cuts

The placer checks for a placement at or below the width and the wirelength,
and takes the given one in its order, blocking each before it. The router then
checks once for a matched route at or below the route length and the via
count. A check that cuts a loop or a loose piece of wire is repeated, and the
route line counts these checks. An unsat check or an exhausted rlimit fails
the cell. The figures are assumptions of the check, so z3's unsat core shows
whether a figure is the cause, and a figure below the least is named, for
example ``unsat at the stated width of 2.335 um, which is below the least``.
Where the core holds both route figures, each is tried alone first.

The figures come from a search outside CI::

   drsgen --template template/sg13g2_slice.toml --cell cells/NAME --figures

At each contact offset it finds the least width and wirelength and says
whether each is proved least. It then takes the figure pairs in order from the
least, and at each the placements in the order that CI's stated check gives
them, skipping any placement (or its reversal) routed before. It routes each,
first any matched route and then up to ``improve_rounds`` rounds that each ask
for a shorter route and then for fewer vias, poly contacts and growths. It
stops at the first placement that routes and draws, says whether the route was
proved least, and prints the ``[figures]`` table for the generator file.
``placement_tries`` bounds the placements routed at each offset. Because the
search reaches each placement through the same check as CI, with the z3
release that scripts/requirements.txt pins, CI draws the placement that the
search routed.

Width search
------------

CI generates every cell at the width and band entry that its generator file
sets. Finding them is a separate run::

   drsgen --template template/sg13g2_slice.toml --cell cells/NAME --search 4 \
          [--entries 4] [--placements N]

It tries 0 spare columns and then wider (two at a time in a mirrored cell), at
each width every placement at every contact offset, best first, and every band
entry from 0. Each try is printed as routed, unsat or undecided (its rlimit ran
out). A width is called unroutable only when every try at it was proved unsat
and the placer proved that no further placement exists; otherwise it is
undecided. The search stops at the first width that routes, prints the keys to
set, writes no files and exits 0, or exits 1 when no width up to the limit
routes.

Every z3 check runs under an rlimit, a count of z3's work that does not depend
on machine load. An exhausted ``placement_rlimit`` or ``routing_rlimit`` fails
the cell, and so does a proof that no matched route exists. No route that
breaks a pair constraint is ever drawn.

Geometry
--------

The geometry stage draws the row, the diffusion islands, the contacts, the poly
lines and the shapes of every used edge. A piece of Metal1 under the 0.09 um2
area of rule M1.d grows: a strap toward its own rail, a wire or a poly
contact's pad along its track. A piece that holds a pad is large enough
already, because of the router's pad rule. A piece of Metal2 under 0.144 um2
grows at both ends, or else at one. A growth that would break a spacing fails the cell. In a mirrored cell a
piece and its twin grow alike. A rail that crosses the centre line without a
band has no twin, so a piece of it under the minimum area fails the cell with
"has no mirror twin". drs_test_cross_1, drs_test_band_1 with its band taken
away, fails so: the route of Q0 has a Via1 whose Metal2 pad joins no other
Metal2 and is under the Metal2 minimum area, and Q1 has no such pad. It stands
in signoff/pending as a listed miss. Every port and every net of a pair gets a text
label on Metal1 (8/25), so that scripts/railcheck.py can find the rails.

Abstract cases
--------------

``drsgen --case FILE`` solves an abstract placement or routing case of
tests/cases/solver with the same engines and prints one line, for example
``case pair_detour route length=2880 vias=0 rlimit=127111``. A place case
also prints ``bound=``, the width bound in nm. The case format
and the rules of its optimum are given at the top of tests/solver_search.py,
an exhaustive search that shares no code with drsgen.

A place case may give its n and p rows different numbers of transistors. The
shorter row then leaves slots empty. In that row a gap beside an empty slot
costs the open cost given at the top of the search, and a gap between two
empty slots costs nothing. A mirrored place case needs an even number of
transistors in each row.

Checks
------

drsgen refuses a schematic it can't read, a template or generator-file key
that is missing, unknown, negative, not a number or off the 5 nm grid, an
rlimit of zero or above z3's limit, a pair that names a net the schematic
lacks, a net in two pairs and a transistor cut by the mirror axis. It refuses a
band whose tracks are not neighbours or not signal tracks, whose side tracks
are not its outer neighbours, whose side net is a rail or has a mirror twin,
whose pair is not one of the cell's pairs, or that stands in a cell that is not
mirrored, an odd or negative spare-column count in a mirrored cell, and a
figure that is negative, not a number or given without a width. Each of
these names the file and line, exits with status 1 and leaves no output. A
generator file with no ``[figures]`` fails with its file named.
tests/test_drsgen_figures.py plants each bad figure, states each figure of
drs_test_invpair_2 one step below the least and needs the failure to name it,
and runs the figure search, which must print the figures that the file states.
tests/test_drsgen_input.py plants each of these in a copy, together with an
exhausted rlimit, an unsat cell whose unsat core is printed, and width searches
that end routed, unroutable and undecided. tests/test_drsgen_band.py generates
drs_test_band_1, a small cell with one band, and drs_test_band_2, whose only
gates are the band's rails, so that the band reaches out to column 0, and
checks on each the tracks of the crossing, the NWell under the band, the gate
count of its one-row columns and every rule of tests/template_check.py, the
dip's edge space among them. It also runs
drs_test_band_3, whose band pair gates nothing, which must fail with "no gate
of Q0 or Q1 stands beside the centre line". tests/test_drsgen_mirror.py
generates drs_test_bufpair_1 and checks that each net's Metal1, Via1 and
Metal2 are the mirror image of its twin's and that scripts/railcheck.py passes
it. It runs drs_test_cross_1 as a listed miss. The kit's DRC, LVS, LEF and
abutment checks passed on drs_test_bufpair_1 and drs_test_band_2 outside CI,
with tests/cases/drsgen/signoff_cases.toml (its first lines say how).
tests/test_drsgen_cells.py generates
drs_test_aoi21, whose lone pads can stand close together on one track, and
measures every Metal1 piece against the minimum area. The drawn result is
judged by tests/test_template.py against the template, by scripts/railcheck.py
on the rails and by the sign-off's DRC, LVS and LEF checks.

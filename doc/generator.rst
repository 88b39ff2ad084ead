Generator
=========

drsgen draws a row cell from its schematic, its generator file and the slice
template, and writes the GDS and LEF with the project's own stream and LEF
writers::

   drsgen --template template/sg13g2_slice.toml --cell cells/NAME \
          --gds build/gds/NAME.gds --lef build/lef/NAME.lef

The transistor order and every wire are found by z3. ``make cells`` runs
drsgen for every cell, and ``make views`` copies the fresh LEF into lef/. A
failed run exits with status 1, names the file and line or the cell and stage
at fault, and leaves neither output behind, not even one from an earlier run.

Row
---

Every cell is one CoreSite row, 3.78 um high, with the VSS and VDD rails
(Metal1, 0.44 um) centred on its bottom and top edges. A ptap1 under VSS and an
ntap1 under VDD run the full width, with a contact on every Metal2 column. The
NMOS transistors stand on diffusion from y = 0.50 um and the PMOS transistors
on diffusion ending at y = 3.30 um. Each gate is one poly line through both
rows, so the transistors in one column share their gate net. All NMOS of a cell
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
   * - ``[solver]``
     - optional overrides of the template's ``placement_rlimit``,
       ``routing_rlimit``, ``placement_tries`` and ``contact_offsets``

Any other key is an error.

Placement
---------

Transistors of one row with the same gate and the same two diffusion nets can
stand in for each other, so the placer orders these classes rather than single
devices. Each column holds one NMOS and one PMOS class with the same gate net,
each turned either way. Where the right net of a column equals the left net of
the next one the diffusion is shared, otherwise it is broken. The gap between
two gates depends on the region between them:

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

A net with exactly two diffusion terminals that is no gate, port or supply gets
no contact where both terminals meet. A signal contact can keep an extra
offset from the gates beside it (see Routing). The larger of the two rows'
gaps sets the column pitch.

z3 minimises the diffusion length first and then the estimated wirelength,
which is the sum over signal nets of the span between their first and last
appearance, counted in half columns. Both objectives are sums of booleans (a
ladder of cost levels for each gap, and one boolean for each net and cut), so
the whole problem stays in z3's SAT core. The two rails of a pair must have
equal spans. In a mirrored cell only the left half is free; the right half is
its image, and a class that is its own image must be placed an even number of
times. A transistor whose image is itself cannot be placed and is reported as
cut by the mirror axis.

The cell width is the diffusion length plus 0.11 um on each side, rounded up
to whole Metal2 columns of 0.48 um, with the diffusion centred.

Routing
-------

The routing graph has a node on every track at every stop, where a stop is the
x of a gate, a diffusion contact or a Metal2 column. Its edges are:

* Metal1 wires along a track between neighbouring stops;
* Metal1 straps between neighbouring tracks at a contact;
* Metal2 wires between neighbouring tracks at a column or a contact;
* a Via1 at a column or a contact;
* a poly contact from each gate to its column on each of tracks 3 to 5.

Every edge carries the shapes it would draw. Two edges whose shapes on one
layer touch are never used by two nets, and two that come closer than the
layer's spacing without touching are used together only by one net and only
with an edge that closes the gap (a notch is a spacing error in the kit's
deck). A wire that meets or nearly meets a fixed shape (rail, contact strap,
poly line) is left to the fixed shape's net. A net may use edges only within
``route_margin`` (0.96 um) of its outermost terminals.

Each net is a tree that holds all its terminals: a contact's node on track 2
or 7, and a gate, which must have one poly contact. One unit of flow runs from
the first terminal to each other terminal over the net's edges, which makes
the net connected. A loop or a loose piece of wire that the flows leave out is
cut off by a clause and the solve repeated.

For every pair the two rails have equal Metal1 length, equal Metal2 length and
an equal Via1 count, and each rail's parallel run beside every other net equals
its twin's run beside that net's image. A parallel run is the overlap of two
facing edges of one layer no more than ``coupling_space`` (0.28 um) apart.
In a mirrored cell every net's route is also the image of its twin's. Two
rails that cross the centre line cannot be mirror images, since the images
would overlap on one track, so a pair with terminals on both sides is matched
by the constraints above alone.

The first solve finds any route that meets all constraints. A cell for which
none exists is tried again with the next placement (``placement_tries``, best
first) and then with the next contact offset (``contact_offsets``); when every
try is unsat drsgen fails. After the first route, up to ``improve_rounds``
rounds each ask for a shorter one, and then for one with fewer vias and poly
contacts. A round that proves none exists ends the search, and the route is
reported as the least. A round that spends its ``round_rlimit`` without an
answer also ends it, and the route is then reported as not proved least.

Every z3 check runs under an rlimit, a count of z3's work that does not depend
on machine load. An exhausted ``placement_rlimit`` or ``routing_rlimit`` fails
the cell, and so does a proof that no matched route exists. No route that
breaks a pair constraint is ever drawn.

Geometry
--------

The geometry stage draws the row, the diffusion islands, the contacts, the poly
lines and the shapes of every used edge. A piece of Metal1 under the 0.09 um2
area of rule M1.d grows: a strap toward its own rail, a wire or a poly
contact's pad along its track. A piece of Metal2 under 0.144 um2 grows at both
ends. A growth that would break a spacing fails the cell. In a mirrored cell a
piece and its twin grow alike. Every port and every net of a pair gets a text
label on Metal1 (8/25), so that scripts/railcheck.py can find the rails.

Abstract cases
--------------

``drsgen --case FILE`` solves an abstract placement or routing case of
tests/cases/solver with the same engines and prints one line, for example
``case pair_detour route length=2880 vias=0 rlimit=127111``. The case format
and the rules of its optimum are given at the top of tests/solver_search.py,
an exhaustive search that shares no code with drsgen.

Checks
------

drsgen refuses a schematic it can't read, a template or generator-file key
that is missing, unknown, negative, not a number or off the 5 nm grid, an
rlimit of zero or above z3's limit, a pair that names a net the schematic
lacks, a net in two pairs and a transistor cut by the mirror axis.
tests/test_drsgen_input.py plants each of these in a copy, together with an
exhausted rlimit and an unsat cell. The drawn result is judged by
tests/test_template.py against the template, by scripts/railcheck.py on the
rails and by the sign-off's DRC, LVS and LEF checks.

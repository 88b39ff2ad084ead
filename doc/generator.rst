Generator
=========

drsgen draws a row cell from three inputs and writes its GDS and LEF with the
project's own stream and LEF writers::

   drsgen --template template/sg13g2_slice.toml --cell cells/NAME \
          --gds build/gds/NAME.gds --lef build/lef/NAME.lef

The inputs are the slice template, the schematic cells/NAME/NAME.spice and the
generator file cells/NAME/NAME.toml. ``make cells`` runs it for every cell, and
``make views`` copies the fresh LEF into lef/. A failed run exits with status 1,
prints the file and line at fault, and leaves neither output behind, not even
one from an earlier run.

Row
---

Every cell is one CoreSite row, 3.78 um high, with the VSS and VDD rails
(Metal1, 0.44 um) centred on its bottom and top edges. A ptap1 under VSS and an
ntap1 under VDD run the full width, with a contact on every Metal2 column. The
NMOS transistors share one diffusion strip from y = 0.50 um and the PMOS
transistors one strip ending at y = 3.30 um. Each gate is one poly line through
both strips, so the transistors in the same column of the two rows share their
gate net.

Horizontal Metal1 runs only on tracks 2 to 7 (y = 0.84 um to 2.94 um, pitch
0.42 um). Track 1 and track 8 are left empty because a 0.16 um wire there is
0.12 um from a rail, below the 0.18 um spacing of rule M1.b. Metal2 runs
vertically on columns 0.24 um + k times 0.48 um. Poly contacts sit on tracks 3,
4 and 5 between the strips. Diffusion contacts of the NMOS strip stay below
y = 0.93 um and those of the PMOS strip above y = 2.83 um, so that track 6 can
pass under a VDD strap.

Generator file
--------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - key
     - meaning
   * - ``[cell] name``
     - cell name, equal to the schematic's .subckt
   * - ``[cell] width``
     - width in Metal2 columns of 0.48 um
   * - ``[cell] pins``
     - direction of each signal port (INPUT, OUTPUT, INOUT)
   * - ``[cell] pairs``
     - dual-rail pairs, each a list of two nets of the schematic
   * - ``[placement] nmos``, ``pmos``
     - transistors of each strip from left to right; neighbours must share a
       diffusion net, and drsgen turns each transistor to match
   * - ``[placement] widen``
     - extra width in um of a diffusion region, by region number
   * - ``[placement] gate_tracks``
     - Metal1 track of each gate column's poly contact
   * - ``[[metal1]]``
     - ``net``, ``track`` and two ends, ``from`` and ``to``
   * - ``[[metal2]]``
     - ``net``, ``column`` and the tracks ``from`` and ``to``, with a Via1 at
       each end
   * - ``[[link]]``
     - ``net`` and ``region``: Metal1 straight from the NMOS contact of a region
       to its PMOS contact

A route end is a diffusion region of the NMOS strip (``n3``) or the PMOS strip
(``p3``), a gate column (``g2``) or a Metal2 column number. Regions and gates
are counted from 0 at the left. A region whose net joins only the two
transistors beside it gets no contact. A region's Metal1 strap grows to every
track that a route takes from it, and a strap too short for rule M1.d grows
toward its own rail.

Checks
------

drsgen refuses a schematic it can't read, a template key that is missing,
negative, not a number or off the 5 nm grid, a pair or route that names a net
the schematic lacks, a route end that is not a region, gate or column of the
cell, a Metal1 route off tracks 2 to 7 and a Metal2 column outside the cell.
tests/test_drsgen_input.py plants each of these in a copy. The drawn result is
judged by tests/test_template.py against the template and by the sign-off's
DRC, LVS and LEF checks.

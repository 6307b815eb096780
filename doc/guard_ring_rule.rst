Guard-ring rule
===============

``rules/guard_ring_check.py`` checks the GDS that Magic writes for a cell.
Every MOS gate must lie in the hole of a closed tap ring of the right type,
and every point of the gate must lie within the set distance of that ring.
The check is a KLayout Python script that flattens the top cell, finds each
gate as poly over diffusion and prints one line for each gate that breaks
the rule.

Rule
----

The ring that a gate needs follows from its implant and its well.

.. list-table::
   :header-rows: 1

   * - Gate
     - Found as
     - Ring needed
   * - NMOS on the substrate
     - gate under nsdm, outside n-well and deep n-well
     - closed p+ tap ring outside n-well and deep n-well
   * - PMOS in an n-well
     - gate under psdm, inside one n-well shape
     - closed n+ tap ring that lies entirely on that n-well
   * - NMOS in an isolated p-well
     - gate under nsdm, inside one deep n-well shape and outside n-well
     - closed p+ tap ring inside that deep n-well and outside n-well, and a
       closed n-well ring that covers the deep n-well edge and carries a
       closed n+ tap ring

A ring is a merged shape of tap (65/44) under the implant of its type that
holds at least one licon, so an uncontacted tap does not count. It is closed
when the shape has a hole that contains the whole gate. A gap in one side,
however narrow, leaves no hole and fails. The distance applies to the p+ ring
of an NMOS gate and the n+ ring of a PMOS gate. The deep n-well ring must be
closed around the gate but has no distance limit. A gate that fits none of
the three rows fails with its reason (an NMOS gate over an n-well, a PMOS
gate outside an n-well, a gate that crosses a deep n-well edge, or a gate
under both or neither implant).

The distance test grows the ring by the distance with a 128-sided polygon
inscribed in the circle and requires the gate to lie inside the grown ring.
The inscribed polygon makes the test slightly strict, by less than 3 nm at
5 um. When a ring is too far, the reported distance is the farthest gate
point from the ring, found by bisection to 1 nm.

Layers
------

The layer numbers are those of the kit's KLayout layer properties
(``sky130A/libs.tech/klayout/tech/sky130A.lyp``). A buffer built with
``make build/gds/buffer.gds`` holds all of them. Magic writes the medium
voltage devices and taps of the g5v0d10v5 transistors as diff or tap with
nsdm or psdm under hvi, so the same layers serve thin and thick oxide.

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS
     - Used for
   * - diff
     - 65/20
     - gates (with poly)
   * - tap
     - 65/44
     - rings
   * - poly
     - 66/20
     - gates (with diff)
   * - licon1
     - 66/44
     - contacted rings
   * - nsdm
     - 93/44
     - NMOS gates, n+ rings
   * - psdm
     - 94/20
     - PMOS gates, p+ rings
   * - nwell
     - 64/20
     - PMOS wells, deep n-well rings
   * - dnwell
     - 64/18
     - isolated p-wells
   * - hvi
     - 75/20
     - thick-oxide gates, counted in the summary only

Distance
--------

The default distance is 5 um. The kit states its latch-up rules in the
Magic technology file (``sky130A/libs.tech/magic/sky130A.tech``). LU.2, LU.2.1
and LU.3 limit the distance from any n diffusion to a p tap contact, and
from any p diffusion to an n tap contact, to 15 um, measured from the tap
licon centre. The file notes that 15 um holds only inside the
``areaid.lowTapDensity`` marker (81/14), which Magic writes 250 um inside
the bounding box of the top cell for a whole chip, and that 6 um is used
elsewhere. A library
cell may be placed anywhere on a die, so the 6 um limit is taken. The check
measures from the gate to the tap edge, so 1 um is kept back for the
source and drain diffusion that lies beyond the gate and for the offset of
the licon centres within the tap. A larger or smaller figure is set with
``--distance``.

Running the check
-----------------

The script runs with ``python3`` or ``$PYTHON_EXE``, each of which has the
``klayout`` module.

::

    python3 rules/guard_ring_check.py build/gds/buffer.gds --top buffer
    python3 rules/guard_ring_check.py case.gds --distance 6

``--top`` names the cell to check and may be left out when the file has one
top cell. A failing gate is printed as a line that begins with
``VIOLATION`` and gives the gate centre and box in um, its kind and the
reason. The last line gives the number of gates checked by kind, the number
under hvi, the number that failed and the distance.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - at least one gate was checked and every gate passed
   * - 1
     - at least one gate failed
   * - 2
     - nothing was checked: a missing file, a file that is not a readable
       GDSII stream, no such top cell, several top cells without ``--top``,
       a cell without any gate, or a distance that is not a positive number

The ``guard_rings`` target of the Makefile runs the check on the GDS of
every cell in ``CELLS``, and ``make test`` depends on it. The tests in
``tests/cases/test_guard_ring_rule.py`` run it on cases that they write with
``klayout.db`` into a temporary folder.

Limits
------

The check leaves the following to DRC, LVS or review:

* the net that a ring is tied to, and whether it is the supply of its well
* the number and spacing of contacts along a ring, and metal over them
* diffusion that is not a gate, such as diodes, resistors and the
  diffusion of a device beyond its gate
* the 15 um and 6 um latch-up rules themselves, which the kit checks from
  the licon centres
* the difference between thin and thick oxide, which share the rule
* rings drawn across cell boundaries, since only the flattened top cell is
  read
* a ring that is closed only through diffusion or another layer than tap

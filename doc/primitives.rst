Primitive reference
===================

The generators form the Tcl package ``diobiquad`` in ``tcl/diobiquad/``.
They run inside Magic with the sky130A technology and use Magic's own sky130
device generators for the transistors. Each generator takes named
parameters, checks all of them before it draws, draws into the current edit
cell and returns a dictionary of its terminals. A terminal is a dictionary
with the keys ``net``, ``layer`` (``metal1`` or ``metal2``) and ``box``
(``{llx lly urx ury}`` in um), large enough for a via, so an assembly script
can route to it without reading geometry. A bad parameter raises a Tcl
error that names the parameter and its accepted range, and nothing is drawn.

Lengths are in um and lie on the 0.005 um grid. ``-origin`` places the lower
left corner of the generated shapes. Implant and thick-oxide layers that
Magic adds reach up to 0.27 um beyond that box, which an assembly leaves
clear. ``-name`` prefixes the instance names of the devices, and a name
already used in the cell is refused.

transmission_gate
-----------------

One ``sky130_fd_pr__nfet_g5v0d10v5`` and one ``sky130_fd_pr__pfet_g5v0d10v5``
of equal size side by side, the nfet in a ``psub`` guard ring and the pfet
in an ``nwell`` guard ring (see guard_ring).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Default
   * - ``-name``
     - letters, digits, underscores
     - required
   * - ``-origin``
     - ``{x y}``
     - ``{0 0}``
   * - ``-w``
     - 0.42 to 20 (per finger)
     - required
   * - ``-l``
     - 0.5 to 20
     - required
   * - ``-fingers``
     - 1 to 8
     - 1
   * - ``-wiring``
     - ``switch`` or ``inverter``
     - ``switch``

.. list-table::
   :header-rows: 1

   * - Terminal
     - Wiring
     - Net
   * - ``a``, ``b``
     - switch
     - the joined drains and the joined sources
   * - ``gn``, ``gp``
     - switch
     - nfet gate and pfet gate
   * - ``in``, ``out``
     - inverter
     - the joined gates and the joined drains
   * - ``vss``, ``vdd``
     - both
     - p+ ring (nfet body) and n+ ring (pfet n-well)

One row at W 1.0, L 0.5 and one finger is 5.695 by 3.395 um. The
rings are named ``<name>_n_ring`` and ``<name>_p_ring``. Separate n-wells
must touch or lie 2.0 um apart, so rows are abutted (as in the demonstration
cell) or mirrored so that the pfets face each other.

differential_pair
-----------------

An nfet pair interdigitated as A B B A (repeated) in one shared-diffusion
row, with a matched load pair above it. ``-fingers`` and ``-load_fingers``
are segments per device. With one finger the row is A B, two mirror-image
devices that share the source column on the pair's axis. The A gates are
contacted above the row and the B gates below it, with the ``ga`` pad at
the left end of the row and the ``gb`` pad at the right end.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Default
   * - ``-name``, ``-origin``
     - as above
     - ``pair``, ``{0 0}``
   * - ``-w``, ``-l``
     - 0.42 to 20, 0.5 to 20, on a 0.01 um grid
     - required
   * - ``-fingers``
     - 1, 2, 4, 6 or 8
     - 2
   * - ``-load_type``
     - ``nfet`` or ``pfet``
     - ``nfet``
   * - ``-load_w``, ``-load_l``
     - as ``-w``, ``-l``
     - required
   * - ``-load_fingers``
     - 1, 2, 4, 6 or 8
     - 2
   * - ``-load_wiring``
     - ``diodes`` or ``mirror`` (pfet loads only)
     - ``diodes``
   * - ``-isolation``
     - ``true`` or ``false`` (nfet loads need ``true``)
     - ``true``

The loads are wired as follows. The pfet loads share one row, interdigitated
like the pair (A B B A, or A B for one finger).

.. list-table::
   :header-rows: 1

   * - Load type
     - Wiring
     - Connection
   * - nfet
     - diodes
     - drain and gate on ``vdd``, source on the pair drain, each load in its
       own isolated p-well tied to its source
   * - pfet
     - diodes
     - each gate on its own drain, sources on ``vdd``, in an n-well on
       ``vdd``
   * - pfet
     - mirror
     - both gates on drain A, drain B is the output

With isolation the pair sits in an isolated p-well tied to ``tail``. All
isolated p-wells share one deep n-well, separated by n-well strips 0.84 um
wide, with an n+ ring on ``vdd``. The nfet loads of each device are split
over wells so that both centroids lie on the pair's axis (A1 | B1 B2 | A2
for two segments, with both A wells on ``da``). One segment per device gives
two wells A | B, placed symmetrically about the axis. Without isolation the
pair body is a p+ ring on ``vss``.

With nfet loads and one or two fingers the A drains lie at the row ends and
reach the A wells on a metal1 bus between the pair and the load wells,
which is then the ``da`` terminal. No rail runs along the A gates in that
case, which keeps the output away from the input.

.. list-table::
   :header-rows: 1

   * - Terminal
     - Net
   * - ``ga``, ``gb``
     - gates of A and B
   * - ``da``, ``db``
     - drains of A and B, the load outputs
   * - ``tail``
     - common source (and the pair's p-well with isolation)
   * - ``vdd``
     - supply of the loads and the deep n-well ring
   * - ``vss``
     - p+ ring, without isolation only

guard_ring
----------

A closed tap ring around a box, the shapes to enclose, with a metal1 rail
on the chosen sides. Each side of the ring has its own row of tap contacts
under local interconnect, and the sides overlap at the corners, so the ring
is closed. The contacts stop 0.3 um short of the corners. Only paint is
drawn, and the name is recorded in the cell property ``guard_rings``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Default
   * - ``-name``
     - letters, digits, underscores
     - required
   * - ``-kind``
     - ``psub``, ``nwell`` or ``dnwell``
     - required
   * - ``-box``
     - ``{llx lly urx ury}`` of non-zero size
     - required
   * - ``-spacing``
     - the least spacing of the kind (table below) to 20
     - the least spacing of the kind
   * - ``-width``
     - 0.29 to 2 (tap width)
     - 0.29
   * - ``-net``
     - letters, digits, underscores
     - required
   * - ``-rails``
     - one or more of ``bottom``, ``top``, ``left``, ``right``
     - ``bottom``

``-spacing`` runs from the box to the inner edge of the tap. The kinds draw
the following shapes.

.. list-table::
   :header-rows: 1

   * - Kind
     - Shapes
     - Least spacing
   * - ``psub``
     - p+ tap ring (``mvpsd``) on the substrate or in an isolated p-well
     - 0.37 um, n diffusion to p+ tap (diff/tap.15b)
   * - ``nwell``
     - n+ tap ring (``mvnsd``) and an n-well over the ring and the box,
       0.33 um beyond the tap (diff/tap.19)
     - 0.27 um, p diffusion to n+ tap (diff/tap.3)
   * - ``dnwell``
     - deep n-well under the box, reaching 0.11 um beyond an n+ tap ring,
       and an n-well ring on its edge that overlaps the deep n-well by
       0.4 um outside and at least 1.03 um inside (nwell.5a, 7)
     - 0.76 um, p+ tap to n+ tap (diff/tap.20)

An isolated p-well is drawn as two rings. The ``psub`` ring goes around the
devices of the well, and its ``tap`` box is passed as ``-box`` of the
``dnwell`` ring. Inside the n-well ring the deep n-well is free of n-well,
which makes it the isolated p-well. The ``psub`` ring carries the body net of
the well and the ``dnwell`` ring the supply. The p+ tap then lies 0.13 um
or more inside the n-well edge (diff/tap.11). A box that gives a deep n-well
narrower than 3 um (dnwell.2) is refused.

.. list-table::
   :header-rows: 1

   * - Terminal
     - Layer
     - Shape
   * - ``bottom``, ``top``, ``left``, ``right``
     - metal1
     - the rail on that side, 0.3 um wide on the tap's centre line and
       running over the corners, for each side in ``-rails``
   * - ``tap``
     - ``mvpsd`` or ``mvnsd``
     - the outer edge of the tap ring

Every terminal carries the net given by ``-net``. Metal1 and metal2 may
cross a side without a rail. Rings of different kinds are spaced by the
assembly. An n+ tap and the n-well diffusion of a pfet keep 0.76 um from a
p+ tap (diff/tap.20), and an n-well keeps 4.5 um from a deep n-well
(nwell.7).

The differential pair and the buffer draw their rings with the same
procedures, ``diobiquad::ring::tap``, ``diobiquad::ring::rail`` and
``diobiquad::ring::isolation``, on rings placed by their own rows.

Demonstration cells
-------------------

Each demonstration cell has a hand netlist in ``netlist/`` and is signed off
for DRC, LVS and extraction by ``signoff run signoff/biquad_lpf.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
   * - ``transmission_gate_demo``
     - one switch and one inverter (group sizes in ``design/sizes.tcl``)
     - A B CK CKB IN OUT VDD VSS
   * - ``differential_pair_demo``
     - the buffer configuration (nfet diode loads, isolated) and an nfet pair
       with a pfet mirror on the substrate
     - INP1 INN1 OUTP1 OUTN1 TAIL1 INP2 INN2 OUT2 TAIL2 MIR2 VDD VSS
   * - ``guard_ring_demo``
     - an nfet in an isolated p-well (body B3), an nfet in a ``psub`` ring
       on VSS and a pfet in an ``nwell`` ring on VDD
     - S1 D1 G1 S2 D2 G2 S3 D3 G3 B3 VDD VSS

``tests/cases/transmission_gate_params.tcl``,
``tests/cases/differential_pair_params.tcl`` and
``tests/cases/guard_ring_params.tcl`` call each generator with bad
parameters and check that each call fails with the parameter named and
leaves the cell empty. The guard ring cases also sample the centre line of
one ring of each kind for a gap.

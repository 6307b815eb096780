Primitive reference
===================

The generators form the Tcl package ``diobiquad`` in ``tcl/diobiquad/``.
They run inside Magic with the sky130A technology and use Magic's own sky130
device generators for the transistors and the MIM capacitor. Each generator takes named
parameters, checks all of them before it draws, draws into the current edit
cell and returns a dictionary of its terminals. A terminal is a dictionary
with the keys ``net``, ``layer`` (``metal1``, ``metal2`` or ``metal3``) and ``box``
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

capacitor_array
---------------

A grid of equal ``sky130_fd_pr__cap_mim_m3_1`` units that realises a list
of capacitors with a common centroid, surrounded by rings of dummy units.
The unit is generated once by Magic's device generator and placed at every
site. Its lower plate is metal3 and its top plate (capm) is reached from
metal4 through via3.

Each entry of ``-capacitors`` is either ``{name count top lower}`` or, for
a differential capacitor, ``{name count {first second}}``. A differential
capacitor is split into two halves of ``count / 2`` units, ``<name>p`` with
its top plate on the first net and ``<name>n`` with its top plate on the
second, and each half is placed as a capacitor of its own. The parameter
is a list of such entries even for one capacitor. One entry given without
its outer braces, or any other flat list of words, is refused with the
whole argument quoted.

.. code-block:: tcl

   diobiquad::capacitor_array -name cap -w 6.28 -l 6.28 -rings 1 \
       -capacitors {{cs1p 6 S1P VSS} {ci1p 8 XAP L1P} {ci2 12 {YAP YAN}}}

Placement
~~~~~~~~~

The units of every capacitor are point symmetric about the centre site of
the grid, so each centroid lies on the centre. The inner grid has an odd
number of rows and columns, and each site holds one unit of one capacitor
or a dummy. The placement is accepted only when every capacitor holds
exactly its own count of sites and no site is held twice. Of the grids that
hold every unit, the one with the smallest estimated outline is taken, and
outlines more than twice as long as they are wide are tried last. A grid
that cannot hold the set is widened by two columns, twice at most, before
the next outline is tried. Where no outline holds the set, square grids are
tried in increasing size up to four times the unit count, which always
holds it.

Odd counts are placed first:

* A capacitor of one unit takes the centre site. Only one such capacitor is
  accepted.
* The two halves of a differential capacitor of two units take the
  nearest pair of sites on either side of the centre, such as (-1, 0) and
  (1, 0). The capacitor as a whole is centred, and the centroid of each
  half is one site pitch off the centre.
* Any other odd count, the halves of a differential capacitor with an odd
  half count included, takes a centre group of three sites whose centroid
  is the centre, for example (-2, 0), (1, 1) and (1, -1) in site pitches,
  and the rest of its units in mirror pairs. The mirror sites of a centre
  group, (2, 0), (-1, -1) and (-1, 1) in the example, are left without a
  partner. The next odd count takes that mirror image as its centre group
  if it is free, so two odd counts use six sites, and the two halves of a
  differential capacitor with an odd half count lie in mirror image. An
  odd count with no partner leaves its three mirror sites as dummies inside
  the array.

Even counts, and the rest of each odd count, are placed as pairs of sites
mirrored through the centre. Only a pair whose two sites are both free is
handed out. The pairs go out ring by ring from the centre outwards, each to
the capacitor that has placed the smallest share of its pairs, so every
capacitor is spread over the whole array.

Sites that no capacitor takes hold dummies, so a grid with no single unit
has a dummy at its centre.

``tests/cases/test_capacitor_placement.tcl`` runs the placement alone, in
tclsh, on 1,285 capacitor lists: one to four capacitors of 1 to 25 units,
differential ones of 2 to 24 units among them, each list with 0, 1 or 2
dummy rings. For each list it checks that every site lies on the grid and
is held once, that every capacitor holds its count in the drawn site table,
that the dummy rings hold only dummies, and that every centroid lies on the
centre, the halves of a two-unit differential capacitor aside. Three of the
sets are drawn as cells and signed off for DRC and LVS with the
demonstration cells (table below).

Routing
~~~~~~~

Rows are paired around horizontal routing channels, the last row alone
when the row count is odd. A channel carries one metal4 track for every net
that the units of its two rows use. Each unit has two stubs into its
channel:

* The top plate is taken up on metal4 across the edge of the lower plate,
  down to metal3 through via3 beyond the clearance, and up to its track
  through a second via3.
* The lower plate continues as a metal3 stub up to its track.

The units below and above a channel use different stub columns, so no two
stubs of different nets cross. Metal3 buses at the sides of the array join
each net's tracks through via3. Nets that are only top plates have their
buses on the left. Lower plate nets, the nets of differential capacitors and
the dummy net have theirs on the right. Each track runs from its bus to the
farthest unit that needs it.

Magic's rules keep metal3 of another net 1.34 um from capm (capm.11). Since
capm lies 0.2 um inside the lower plate, neighbouring plates are placed
1.2 um apart, and metal3 in a channel starts 1.2 um beyond the plate edge.
A channel is 3.58 um high plus 0.74 um for each track. Tracks and stubs are
0.44 um wide with 0.3 um spacing.

Dummies have both plates on ``-dummy_net``, and LVS drops them as shorted
devices. Magic extracts 3.97 fF between the plates of each 6.28 um unit
beside the MIM device itself, which is counted in the wiring capacitance of
the cell.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Default
   * - ``-name``, ``-origin``
     - as above
     - required, ``{0 0}``
   * - ``-w``, ``-l``
     - 2 to 30, the capm size of one unit
     - required
   * - ``-capacitors``
     - entries as above, names of letters, digits and underscores used
       once (the half names included), 1 to 400 units each, an even count
       for a differential capacitor and two different nets
     - required
   * - ``-rings``
     - 0 to 2 rings of dummy units
     - 1
   * - ``-dummy_net``
     - a net name
     - ``VSS``

.. list-table::
   :header-rows: 1

   * - Terminal
     - Layer
     - Box
   * - one per net, named after the net
     - ``metal3``
     - the net's bus at the side of the array

Ratio and mismatch
~~~~~~~~~~~~~~~~~~

``bench/capacitor_ratio.sp`` reads Ci1 and Cs1 of the P half of
``capacitor_array_demo`` as the current into each top plate held at ac
ground while only its own lower plate is driven at 10 kHz, and prints
their ratio. On the schematic the ratio is 1.3333 (8 units over 6). The
extracted array gives 711.5 fF and 562.3 fF, a ratio of 1.2653, 5.1% low,
because the routing adds 18 fF to Ci1 and 42 fF to Cs1 beside the 3.97 fF
of each unit (``signoff sim signoff/biquad_lpf.toml capacitor_ratio
--corner tt``). The ratios of the filter are therefore to be solved again
with the extracted array.

The row ``capacitor_ratio_mismatch`` holds the spread of the ratio over 30
mismatch samples of the extracted array at tt to a sigma/mean of at most
0.0067. Each section's f0 moves by about half the error of its ratios, and
1% of the bandwidth row is given to capacitor mismatch at three sigma,
which allows 2% of ratio error at three sigma. The kit's model gives each
unit a relative sigma of 0.0047 over the square root of its effective area
((6.28 + 0.15) um squared), 0.073%, so the ratio of 8 units to 6 units has
a sigma of 0.073% times the square root of 1/8 + 1/6, 0.040%. The 30
samples give 0.038% (``signoff sim signoff/biquad_lpf.toml
capacitor_ratio --samples 30 --corner tt``).

Demonstration cells
-------------------

Each demonstration cell has a hand netlist in ``netlist/`` and is signed off
for DRC, LVS and extraction by ``signoff run signoff/biquad_lpf.toml``. The
three capacitor array cases are drawn by
``tests/cases/capacitor_array_case.tcl`` from the lists in
``tests/cases/capacitor_array_cases.tcl``, and their netlists are written
into ``build/netlist/`` from the same lists by
``tests/cases/capacitor_array_case_netlist.tcl``, which expands each
capacitor unit by unit without the placement code.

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
   * - ``capacitor_array_demo``
     - the filter's capacitors of both halves from ``design/sizes.tcl``,
       with ci2 and ci4 split between the halves, and one dummy ring
     - S1P S2P S3P XAP L1P XBP L3P OUTP, the same with N, YAP YAN YBP YBN
       VSS
   * - ``capacitor_array_odd_even``
     - ``{{c1 3 T1 VSS} {c2 8 T2 VSS}}``, one dummy ring
     - T1 T2 VSS
   * - ``capacitor_array_no_rings``
     - ``{{d1 4 {P1 N1}} {c2 12 T2 L2} {c3 9 T3 VSS}}``, no dummy ring
     - L2 N1 P1 T2 T3 VSS
   * - ``capacitor_array_two_rings``
     - ``{{c1 13 T1 VSS} {c2 10 T2 L2} {d3 6 {P3 N3}}}``, two dummy rings
     - L2 N3 P3 T1 T2 VSS

``tests/cases/transmission_gate_params.tcl``,
``tests/cases/differential_pair_params.tcl``,
``tests/cases/guard_ring_params.tcl`` and
``tests/cases/capacitor_array_params.tcl`` call each generator with bad
parameters and check that each call fails with the parameter named and
leaves the cell empty. The guard ring cases also sample the centre line of
one ring of each kind for a gap.

Primitives
==========

Every primitive is a Python module in ``cliprim/primitives`` that draws one
cell. You call its ``build`` function with an output folder, and it writes the
Magic Tcl of the cell, runs it in Magic, and writes the netlist, the port list
and the matching record beside the layout. ``python3 -m cliprim.build`` does
this for every library cell, and ``python3 -m cliprim.build --list`` prints
their names. A primitive module lists its library cells in a ``CELLS`` table,
so a new primitive adds one module and no other file changes.

.. list-table:: Library cells
   :header-rows: 1

   * - Primitive
     - Cells
     - Devices
   * - PNP array
     - ``pnp_array_W3p40L3p40``, ``pnp_array_W0p68L0p68``
     - ``sky130_fd_pr__pnp_05v5``
   * - Guard ring
     - ``guard_ring_ptap``
     - one ``sky130_fd_pr__pnp_05v5_W0p68L0p68``
   * - Resistor string
     - ``res_string_A2B4_L5p30``, ``res_string_A4B2C1_L3p00``
     - ``sky130_fd_pr__res_xhigh_po_1p41``
   * - Mirror
     - ``mirror_p_core``, ``mirror_p_bias``, ``mirror_n_load``,
       ``mirror_n_bias``, ``mirror_p_tail``, ``mirror_p_amp``,
       ``mirror_n_amp``
     - ``sky130_fd_pr__pfet_01v8``, ``sky130_fd_pr__nfet_01v8``
   * - Input pair
     - ``input_pair_lvt_amp``, ``input_pair_lvt_small``,
       ``input_pair_lvt_large``
     - ``sky130_fd_pr__pfet_01v8_lvt``
   * - Deep n-well ring
     - ``guard_ring_dnw_L5p30``, ``guard_ring_dnw_L3p00``
     - one ``sky130_fd_pr__res_xhigh_po_1p41`` in the isolated p-well
   * - MIM array
     - ``mim_array_miller``, ``mim_array_filter``
     - ``sky130_fd_pr__cap_mim_m3_1``
   * - Shielded line
     - ``shield_line_L40``, ``shield_line_L50_B2``
     - one ``sky130_fd_pr__res_generic_m2`` segment of the line
   * - MOS
     - ``mos_n_trim_switch``, ``mos_n_pulldown_L8x4``, ``mos_p_injector``,
       and the start-up's cells named by size (``mos_n_W1L0p5`` and others)
     - ``sky130_fd_pr__nfet_01v8``, ``sky130_fd_pr__pfet_01v8``

Every cell in this table passes drc, lvs and pex in
``signoff run signoff/refbias.toml``. A MOS or resistor unit is placed by the
PDK's device generator and flattened into the library cell, so that Magic
saves only the library's own cell. The PDK's fixed PNP cells stay as
instances of the PDK's layouts.

PNP array
---------

``pnp_array.build(out, size)`` draws a 5 by 5 grid of the PDK's fixed-geometry
PNP. Each unit is placed by the PDK's device generator, and the library draws
everything around it. Q1 is the centre unit and Q2 the eight units around it,
which gives the 1:8 emitter ratio of the reference core. The outer ring holds
16 dummies, whose emitter, base and collector are tied to VSS. Base and
collector of Q1 and Q2 are tied to VSS as well, because every PNP of the core
is diode connected.

.. list-table:: Sizes
   :header-rows: 1

   * - Size
     - Model
     - Pitch
     - Cell
   * - ``W3p40L3p40``
     - ``sky130_fd_pr__pnp_05v5_W3p40L3p40``
     - 6.44 um
     - ``pnp_array_W3p40L3p40``, 35.0 by 36.6 um
   * - ``W0p68L0p68``
     - ``sky130_fd_pr__pnp_05v5_W0p68L0p68``
     - 3.72 um
     - ``pnp_array_W0p68L0p68``, 21.4 by 23.0 um

Each base is tied to the collector ring of its own unit by a short li1
strap, and each dummy emitter to its base the same way. The emitters of Q2
leave the array northwards on metal2 tracks that join in a bus above the
guard ring, and the emitter of Q1 leaves southwards on a track of its own.
The centre column carries both, 0.44 um apart. A p-tap guard ring encloses
the grid 0.75 um from its edge and is strapped to the unit collectors in the
middle of each side.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - E1
     - metal2
     - emitter of Q1
   * - E2
     - metal2
     - emitters of Q2
   * - VSS
     - metal1
     - bases, collectors, dummies and guard ring

The netlist repeats one instance for every unit, 25 in all. Note that the
PDK's PNP subcircuit uses ``mult`` for mismatch scaling only, so ``m=8`` or
``mult=8`` would not make Q2 eight devices.

The matching record holds the grid with its pitch and the centre of unit (0,
0), the device of every unit, the nets and centroids of Q1 and Q2, the
intended ratio of 8, the common-centroid group, a centroid tolerance of
0.01 um, the dummy count of 16, and the guard ring with its layers, net and
boxes.

Guard ring
----------

``tap_ring.draw_ptap(layout, box, net)`` draws a closed p-tap ring of
0.41 um around a box, with tap, li1 and metal1 on every side, and labels its
metal1 with the net. It returns the ring's record, which the PNP array keeps
in its own. The library cell ``guard_ring_ptap`` holds the ring around one
diode-connected W0p68L0p68 PNP. A ring alone contains no device, and
signoff's LVS refuses a schematic without one.

``tap_ring.draw_ntap(layout, box, net)`` draws the same ring in n-tap and
paints one n-well over the ring and everything inside it. The mirror and the
input pair use it as their well tap. Both rings come from
``tap_ring.draw_tap``, and their records differ only in ``kind``. Every
primitive that needs a tap ring imports the module ``tap_ring``, which
imports nothing of the library but the Magic writer, while ``guard_ring``
holds the deep n-well ring and the two guard-ring library cells. No module of
``cliprim/primitives`` imports one that imports it back, and
``tests/test_build.py`` walks every import, those inside functions included,
to hold that. ``tests/test_views.py`` builds every cell and compares the
SHA-1 of its Tcl, SPICE, port list and matching record with
``tests/cases/views.sha1``, written by ``python3 tests/test_views.py``. A
change of any drawn cell must therefore come with a new record.

Deep n-well ring
~~~~~~~~~~~~~~~~

``guard_ring.draw_dnw(layout, box, net)`` isolates a box of p-well from the
substrate. It paints deep n-well under the box and 1.03 um beyond it, and
closes it with an n-well ring that runs from the edge of the box to 0.40 um
outside the deep n-well, so the ring is 1.43 um wide. An n-tap ring (tap,
li1, metal1, 0.41 um wide) sits in the middle of the n-well ring, 0.51 um
from each of its edges, and its metal1 is labelled with the net. The box
itself is the hole of the n-well ring, and the p-well inside it is the
isolated p-well. ``draw_dnw`` returns the ring's record, which a primitive
keeps in its own ``rings`` list.

The two distances are the PDK's minimum values. The PDK requires the deep
n-well to enclose the n-well hole by 1.03 um (nwell.6 of the KLayout deck)
and the n-well to overlap the deep n-well edge by 0.40 um outside and 1.03 um
inside (nwell.5a in Magic's rules). A cell drawn with either distance one
grid step (0.005 um) smaller fails ``signoff run --only drc``, on nwell.6
and nwell.5a for the inner one and on nwell.5a for the outer one.

The library cells enclose one unit of ``sky130_fd_pr__res_xhigh_po_1p41``,
because signoff's LVS refuses a cell without a device. The unit is placed by
the PDK's device generator with its own guard ring turned off, and a p-tap
ring on VPW encloses it 0.75 um away. That ring taps the isolated p-well, which
is the resistor's substrate terminal. The n-well ring starts 0.50 um outside
the p-tap ring. Each end of the resistor leaves on metal2 across both rings,
R1 southwards from the bottom head and R2 northwards from the top head.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Resistor
     - Enclosed box
     - Size
   * - ``guard_ring_dnw_L5p30``
     - l = 5.30 um, the core's unit
     - 4.73 by 12.78 um
     - 7.59 by 18.04 um
   * - ``guard_ring_dnw_L3p00``
     - l = 3.00 um
     - 4.73 by 10.48 um
     - 7.59 by 15.74 um

The enclosed boxes are the ``inner_um`` of the records that
``python3 -m cliprim.build guard_ring_dnw_L5p30 guard_ring_dnw_L3p00``
writes. The sizes include the metal2 port stubs outside the ring, and they
are the ``area_um2`` figures (136.92 and 119.47 um2) of
``signoff run signoff/refbias.toml``. For ``guard_ring_dnw_L3p00`` the
enclosed box follows from the resistor's 1.41 by 7.16 um (two heads of
2.16 um and a body of 3.00 - 0.16 um), grown by 0.75 + 0.41 + 0.50 um on
every side, and ``python3 -m pytest tests/test_guard_ring_dnw.py`` compares
the record of the built cell with that calculation.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - R1
     - metal2, south edge
     - bottom end of the resistor
   * - R2
     - metal2, north edge
     - top end of the resistor
   * - VPW
     - metal1, p-tap ring
     - isolated p-well, the resistor's substrate terminal
   * - VNW
     - metal1, n-tap ring
     - n-well ring and deep n-well

The netlist holds one instance, ``XR R1 R2 VPW sky130_fd_pr__res_xhigh_po_1p41``
with only ``l``. Both cells pass drc, lvs and pex in
``signoff run signoff/refbias.toml``. In the netlist that its pex writes for
``guard_ring_dnw_L3p00``, the resistor's substrate terminal is VPW, VNW has
8.37 fF to VPW and 14.44 fF to the substrate, and VPW has 0.24 fF to the
substrate. Note that the cell does not tap the substrate outside the ring,
so you tie the substrate at the level above. The extracted netlist calls it
``untied_substrate`` and ties it to node 0.

The ring's record holds ``kind`` ``"dnw"``, the layers ``dnwell``, ``nwell``,
``tap``, ``li1`` and ``met1``, the net, ``closed``, the enclosed box
(``inner_um``), the outer edge of the n-well ring (``outer_um``) and its
width of 1.43 um. The record of a library cell lists the VPW p-tap ring
first and the deep n-well ring second.

Matching check of the deep n-well ring
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The matching check reads the deep n-well from GDS layer 64/18 and holds
every ring with ``dnwell`` among its layers as below. The band of the ring is
the area between ``inner_um`` and ``outer_um``.

.. list-table:: Property ``ring`` of a deep n-well ring
   :header-rows: 1

   * - Fails when
     - Message
   * - a layer of the ring has no shape in the band
     - ``no LAYER in the NET ring's band``
   * - the shape of a layer in the band does not close around the enclosed
       box
     - ``the LAYER ring around BOX is open``
   * - the band holds no licon or no mcon
     - ``no licon joins tap and li1``
   * - the deep n-well leaves part of the enclosed box bare
     - ``the dnwell of the NET ring leaves BOX of the enclosed box ... bare``
   * - the metal1 of the ring carries no label of the net
     - ``the met1 ring carries no NET label``

A slot of one grid step across the band opens the ring in every layer, and
a notch that stops one step short of the enclosed box keeps it closed. A
record whose ring has ``dnwell`` among its layers but another ``kind``, or
whose ``"dnw"`` ring lacks one of the five layers or is not ``closed``, stops
the check with ``MATCH ERROR`` and exit 2.

Note that only the matching check finds a missing deep n-well. With the
deep n-well left out and the rest of the cell drawn as usual, the p-tap ring
taps the substrate, which then carries VPW, and ``guard_ring_dnw_L5p30``
passed signoff's drc, lvs and pex. The matching check failed it on ``ring``.

.. list-table:: Planted fault
   :header-rows: 1

   * - Patch
     - Cell
     - Layout
     - Caught on
   * - ``dnw_ring_deleted``
     - ``guard_ring_dnw_L5p30``
     - the deep n-well, the n-well ring and the n-tap ring left out
     - ring, in ``signoff run --only faults``

Resistor string
---------------

``res_string.build(out, units, length, taps, width=1.41)`` draws one or more
resistors as one row of equal units of ``sky130_fd_pr__res_xhigh_po``, ``width``
wide and ``length`` long, so that every resistor of the string has the same
width, length and share of head resistance. Each unit is placed by the PDK's
device generator with its own guard ring turned off and is flattened into the
cell. The row starts and ends with a dummy unit whose two heads are tied to
VSS, and a p-tap guard ring on VSS encloses the row and its wiring 0.75 um
away.

Two unit widths can be drawn. The geometry of each was read from the PDK's
generator with the guard ring off, and the model follows the width.

.. list-table:: Unit widths
   :header-rows: 1

   * - Width
     - Model
     - Head
     - Body
     - Pitch
   * - 1.41 um
     - ``sky130_fd_pr__res_xhigh_po_1p41``
     - 2.16 um
     - ``length`` less 0.16 um
     - 2.00 um
   * - 0.35 um
     - ``sky130_fd_pr__res_xhigh_po_0p35``
     - 2.16 um
     - ``length`` less 0.16 um
     - 1.00 um

The generator steps the 0.35 um unit at 0.83 um. The string uses 1.00 um
because a tap stub sits half a pitch from a column and needs 0.96 um to keep
0.14 um of metal1 from the via pads. A narrow string with taps at 0.83 um
fails met1.2 and met2.2, and the same string at 1.00 um is clean (KLayout and
Magic rules of ``signoff run --only drc,lvs`` on a scratch configuration).

You give the unit count of each resistor in ``units``, for example
``{"A": 2, "B": 4}``, and the taps as pairs of resistor and unit, for
example ``[("A", 1)]`` for a tap after the first unit of A. The order along
the row is a palindrome, so every resistor's centroid is the centre of the
row. Half of each resistor's units
are spread evenly over one half of the row, and the other half is its mirror.
A resistor with an odd unit count takes the centre unit, so only one resistor
of a string can have an odd count. A string of a single resistor has no
centroid to share, but it keeps its end dummies and guard ring. ``build``
raises ``ValueError`` for a request that cannot share a centroid (two odd
counts, a resistor without units), for a unit shorter than the PDK's 0.50 um,
for a width other than 1.41 or 0.35 um, and for a tap that is not a boundary
between two units of its resistor.

.. list-table:: Library cells
   :header-rows: 1

   * - Cell
     - Units
     - Unit length
     - Order
     - Taps
     - Size
   * - ``res_string_A2B4_L5p30``
     - A 2, B 4
     - 5.30 um
     - D B A B B A B D
     - TA1, TB2
     - 17.98 by 17.44 um
   * - ``res_string_A4B2C1_L3p00``
     - A 4, B 2, C 1
     - 3.00 um
     - D A B A C A B A D
     - TA2, TB1
     - 19.98 by 15.14 um
   * - ``res_string_RF_W0p35``
     - A 44 of 0.35 um
     - 98.60 um
     - D, 44 A, D
     - none
     - 47.92 by 109.07 um
   * - ``res_string_RS_L42p40``
     - A 16
     - 42.40 um
     - D, 16 A, D
     - none
     - 37.98 by 52.87 um

The sizes include the metal2 port stubs outside the guard ring. They are the
``area_um2`` figures (313.57, 302.50, 5226.4 and 2007.8 um2) of
``signoff run``, the last two from ``signoff run --only drc,lvs,pex`` on a
scratch configuration that lists only the new cells of the start-up and the
filter, which passed drc, lvs and pex.

``cliprim.primitives.core_cells`` builds the last two cells. ``res_string_RF_W0p35``
is R_F of the VREF noise filter, and ``RF_UNITS`` and ``RF_LENGTH`` set it.
``res_string_RS_L42p40`` is the always-on resistor of the start-up, drawn in
the core's width but in longer units, because every simulation of ``bgr``
carries it. With 128 units of 5.30 um the start-up made a scratch run of the
trim deck (tt, 1.62 V, five temperatures) take 26.9 s against 18.2 s without
it, and with 16 units of 42.40 um it took 22.6 s against 23.7 s without it
in a second pair of runs made side by side. ``RS_UNITS`` and ``RS_LENGTH`` set it. Both have the ports RA1, RA2 and
VSS.

The first cell uses the unit of the reference core. Every core resistor is a
whole number of these units, and one unit is 1% of R2 (800 kohm). A body of
5.30 um at 2000 ohm/sq and 1.41 um, plus the generator's 188.2 ohm for each
head, gives 7894 ohm. ngspice gives 7853 ohm for one unit at tt,
27 C (``python3 -m pytest -s tests/test_res_string.py -k core_unit``).

A 0.35 um unit loses much of its width to the model's width terms. The
combined models take a width of 0.35 - 0.056 - 0.0672 (0.69 - 0.35) = 0.2712 um
for the body and for the heads, so a unit of 98.60 um gives
2000 (98.60 - 0.0592) / 0.2712 ohm of body plus 2 x 188.2 / (0.2712 + 1.41) ohm
of heads, 727.05 kohm. ngspice gives 727.05 kohm for one unit and 31.99 Mohm
for ``res_string_RF_W0p35`` at tt, 27 C and 10 nA (``python3 -m pytest -s
tests/test_res_string.py -k "narrow_unit or filter_resistor"``). At 1 uA the
string holds 32 V and ngspice gives 31.71 Mohm, because the model's body
depends on its voltage to the substrate. With ss and res high the string gives
36.79 Mohm, and with ff and res low 27.19 Mohm (10 nA, 27 C, one ngspice run
outside the tests). The hold study's runs ``rf_CORNER_TEMP`` give 36.77 and
27.18 Mohm (Start-up and VREF filter of bgr).

The netlist repeats one instance for every unit, dummies included, with the
width-specific model and only ``l``, as Magic extracts it. Note that
netgen treats ``sky130_fd_pr__res_xhigh_po_1p41`` and the generic
``sky130_fd_pr__res_xhigh_po`` as different devices (DR7 of the design
review), so a schematic that you draw around the string must use the width-specific
name as well.

Wiring
~~~~~~

The units of each resistor are joined in series from left to right, one
head at a time. The first link of a resistor joins the top heads of its first
two units, the second link joins their bottom heads, and so on. Each link is a
metal2 track above or below the row with a metal1 stub down to each head, so a
link can pass over the units between the two it joins. Links that overlap
along the row take separate tracks 0.60 um apart.

The first port of a resistor leaves from the bottom head of its leftmost unit,
and its last port from the free head of its rightmost unit. A tap is a port on
the node between unit k and unit k+1 of its resistor, counted from its first
port. It leaves its track on a metal1 stub half a pitch right of the left unit
of the link. Every end and tap stub turns to metal2 outside the tracks and
crosses the guard ring, where it carries its port label. The dummy heads are
tied straight to the metal1 of the ring.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - RA1, RB1, RC1
     - metal2
     - first end of resistor A, B or C
   * - RA2, RB2, RC2
     - metal2
     - last end of resistor A, B or C
   * - TAk, TBk
     - metal2
     - node between unit k and unit k+1 of resistor A or B
   * - VSS
     - metal1, guard ring
     - dummies, substrate and guard ring

The port list gives both ends of each resistor in the order of their names,
then the taps, then VSS.

The matching record holds the unit model, width, length and drawn body
(0.16 um shorter than ``l``), the row with its pitch and the centre of the
first unit, the order of the units, the unit count, the two ports and the
centroid of each resistor, the common-centroid group, a centroid tolerance of
0.01 um, the dummy count of 2, each tap with its resistor, its boundary and
the two row positions it joins, and the guard ring. The common-centroid group
of a single resistor is empty.

Matching check of the string
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The check places each extracted unit of the record's model at the centre of
its body (GDS layer 66/13). It follows each resistor from the net
of its first port through the units in series to the net of its last port,
which tells which units belong to which resistor. A unit with both ends on VSS
is a dummy.

.. list-table:: Properties
   :header-rows: 1

   * - Property
     - Fails when
   * - order
     - a unit of the record is missing or lies off its place by more than the
       tolerance, a unit is wired to another resistor than the record's
       order gives, or a resistor's chain branches or does not reach its last
       port
   * - centroid
     - a resistor's centroid lies more than the tolerance from the record's,
       or two resistors lie farther apart than it
   * - dummy count
     - the number of units with both ends on VSS differs from the record's
   * - tap
     - a tap's label is missing, or its net is not the node between the
       record's two units of its resistor
   * - unit
     - a device is of another model (another width), or a unit's drawn body
       differs from the record's by one grid step (0.005 um) or more
   * - width
     - a unit's body, between its heads, differs from the record's width by
       one grid step or more at its widest or on average, or no single body
       shape holds the unit

The model alone does not hold the width. A body narrowed or widened by one
grid step between unchanged 0.35 um heads still extracted as
``sky130_fd_pr__res_xhigh_po_0p35`` in Magic, so the width property measures
the body shape itself. Magic writes that shape 0.08 um into both heads, so
only the stretch between the heads (less 0.01 um at each end) is measured.

The guard ring is held to its record as for the PNP array. A unit without a
length in the extraction, a layout read without layer 66/13, and a record
whose model is not the model of its width stop the check with
``MATCH ERROR``.

.. list-table:: Planted faults of the string
   :header-rows: 1

   * - Patch
     - Cell
     - Layout
     - Caught on
   * - ``res_dummies_removed``
     - ``res_string_A2B4_L5p30``
     - the two end dummies left out
     - dummy count (and order)
   * - ``res_blocks``
     - ``res_string_A2B4_L5p30``
     - D A A B B B B D, centroids 6.000 um apart
     - centroid
   * - ``res_tap_moved``
     - ``res_string_A4B2C1_L3p00``
     - TA2 drawn after unit 1 of A
     - tap
   * - ``res_rf_unit_narrowed``
     - ``res_string_RF_W0p35``
     - the body of unit 5 narrowed to 0.345 um between 0.35 um heads
     - width only

Mirror
------

``mirror.build(out, spec)`` draws a current mirror of ``sky130_fd_pr__pfet_01v8``
as one row of equal unit fingers. Each unit is one kit MOS of one finger,
placed by the PDK's device generator with its own guard ring turned off and
flattened into the cell. The units of every device are spread over the row in
an order that reads the same from both ends, so every device has its centroid
at the middle of the row. One dummy unit at each end has its gate, source and
drain on VDD. The whole row sits in one n-well, and an n-tap ring (tap, li1,
metal1) on VDD encloses it 0.5 um from the units' cells and ties the well.
``tap_ring.draw_ntap(layout, box, net)`` draws that ring. It is the p-tap
ring of the guard ring section with n-tap in place of p-tap, and it paints
the n-well over the ring and everything inside it.

A spec (``mirror.Mirror``) gives the devices with their drain nets and unit
counts, the reference device, the unit W and L, the diode device if there is
one, and the number of dummies at each end. Any ratio of an output to the
reference is drawn as a unit count. The order is built from the counts, and
at most one device can have an odd count, because only one unit can take the
middle of the row. The unit must lie on the 0.005 um grid, with W and L of at
least 1 um. The model is ``sky130_fd_pr__pfet_01v8`` or
``sky130_fd_pr__nfet_01v8`` (see nfet mirror cells below).

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Devices
     - Unit
     - Size
   * - ``mirror_p_core``
     - M1 to M5, 1:1:1:1:1, two units each, gates on G
     - W = 24 um, L = 4 um
     - 61.5 by 30.8 um
   * - ``mirror_p_bias``
     - M0, diode connected, and M1 to M4, 1:1:1:1, two units each
     - W = 2 um, L = 4 um
     - 61.5 by 8.2 um

The unit of ``mirror_p_core`` is the one that the mismatch study below
chose for M1 to M5. The unit of ``mirror_p_bias`` is not sized yet, because
the bias block is not designed. W, L and the unit counts are parameters of
the spec. The sizes are the bounding boxes of the GDS that
``python3 -m cliprim.build mirror_p_core mirror_p_bias`` writes.

.. list-table:: Unit order, from west to east
   :header-rows: 1

   * - Cell
     - Order
   * - ``mirror_p_core``
     - D M1 M2 M3 M4 M5 M5 M4 M3 M2 M1 D
   * - ``mirror_p_bias``
     - D M0 M1 M2 M3 M4 M4 M3 M2 M1 M0 D

Every unit is drawn with its drain on the west side of its gate. The unit
pitch is the width of the kit's MOS cell, L + 0.94 um, which is 4.94 um in
both cells. The record puts the centroid of every device 6 pitches from the
west edge of the first unit, at x = 29.64 um, and
``python3 -m pytest tests/test_mirror.py`` measures each device's centroid in
the extracted layout within 0.005 um of that figure.

The gates of the active units are joined by a metal1 bar over their top gate
contacts, and G leaves northwards on metal2 across the ring. In
``mirror_p_bias`` each M0 unit has its drain tied to that bar on metal1, so the
reference current that you feed into G sets the gate voltage. Each source
runs north on metal2 to a via on the ring. Each drain runs south on metal2 to
a metal1 bus of its own device below the ring, and the port of that device is
labelled on its bus.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - G
     - metal2, north edge
     - gates of the active units, and in ``mirror_p_bias`` the drains of M0
   * - D1 to D5 (D1 to D4 in ``mirror_p_bias``)
     - metal1, bus below the ring
     - drains of M1 to M5
   * - VDD
     - metal1, ring
     - sources, n-well, dummies and ring

The netlist repeats one instance for each of the 12 units and puts no ``m`` on
any of them. Both cells pass signoff's drc, lvs and pex in
``signoff run signoff/refbias.toml``, which gives areas of 1893 um2
(``mirror_p_core``) and 504 um2 (``mirror_p_bias``).

Matching of the mirror
~~~~~~~~~~~~~~~~~~~~~~

The matching record holds the model, the unit W and L, the row's pitch and
the centre of its first unit, the unit order, each device with its drain net,
unit count, ratio to the reference and centroid, the reference and the diode
device, a centroid tolerance of 0.01 um, the dummy count of 2, the gate,
source and bulk nets, and the n-tap ring.

``python3 -m cliprim.matching build/mirror_p_core`` places each extracted
pfet at the centre of its gate. The device of a unit is told by its drain,
which is the end that is not on VDD, because Magic lists the two ends of a MOS
in either order.

.. list-table:: Properties
   :header-rows: 1

   * - Property
     - Fails when
   * - order
     - a place of the row has no unit within the tolerance, two units share a
       place, a unit is wired as another device than the record's, a unit
       lies off the row, or the cell holds a device of another model
   * - terminals
     - an active unit has its gate off G or neither end on VDD, or any unit
       has its bulk off VDD
   * - ratio
     - the unit count of a device against the reference's differs from the
       record's ratio
   * - centroid
     - a device's centroid lies more than the tolerance from the record's, or
       two devices lie farther apart than it
   * - unit
     - a unit's drawn W or L differs from the record's by more than half the
       0.005 um grid, or the extraction gives no size
   * - dummy count
     - the number of units with gate, source and drain on VDD differs from
       the record's
   * - ring
     - as for the PNP array, with the ring's label on VDD

The planted fault ``mirror_no_dummies`` leaves the two end dummies out of
``mirror_p_core`` while the record still lists them, and the check must fail
on the dummy count. It also fails on the order, because places 0 and 11 have
no unit. ``signoff run`` applies it to a copy of the project.

.. list-table:: Planted fault
   :header-rows: 1

   * - Patch
     - Layout
     - Caught on
   * - ``mirror_no_dummies``
     - no dummy unit at either end of the row
     - dummy count

nfet mirror cells
~~~~~~~~~~~~~~~~~

With ``model=mirror.NFET`` the mirror primitive draws
``sky130_fd_pr__nfet_01v8`` units. The row, the unit order, the dummies and
the wiring are those of the pfet mirror, with VSS in place of VDD. The units
sit in the substrate, and a p-tap ring (tap, li1, metal1) on VSS encloses the
row 0.5 um from the units' cells. ``tap_ring.draw_ptap(layout, box, net)``
draws that ring, the same ring that encloses the PNP array. One dummy unit at
each end has its gate, source and drain on VSS.

The amplifier's load pair is two matched diodes, not a mirror, because each
diode's gate also drives one side of the push-pull output stage. You ask for
such a cell with ``own_gates=True`` in the spec. Every unit then has its
drain tied to its own top gate contact on metal1, the cell has no common gate
bar and no G port, and the units of one device are joined through their drain
bus. A spec with ``own_gates`` names no diode device, and no drain may be
on G. ``build`` raises ``ValueError`` otherwise. The pfet cells do not use
the option.

.. list-table:: nfet cells
   :header-rows: 1

   * - Cell
     - Devices
     - Unit
     - Size
   * - ``mirror_n_load``
     - M1 and M2, 1:1, eight units each, each gate on its own drain
     - W = 10 um, L = 4 um
     - 90.6 by 14.1 um
   * - ``mirror_n_bias``
     - M0, diode connected, and M1, 1:1, two units each
     - W = 2 um, L = 4 um
     - 31.4 by 6.3 um

The unit of ``mirror_n_load`` is the one that the load-pair study below
chose, W 80 um and L 4 um a device (W/L of 20). In the amplifier each diode
takes about 0.5 uA from one side of the folded input pair. In
``mirror_n_bias`` the 1 uA from M5 of the core mirror enters G, the drain of
the diode M0, and D1 sinks the 1 uA that sets ``mirror_p_bias``. Its unit is
not sized yet, because the bias block is not designed. The sizes are the
bounding boxes of the GDS that
``python3 -m cliprim.build mirror_n_load mirror_n_bias`` writes.

.. list-table:: Unit order of the nfet cells, from west to east
   :header-rows: 1

   * - Cell
     - Order
   * - ``mirror_n_load``
     - D M1 M2 M1 M2 M1 M2 M1 M2 M2 M1 M2 M1 M2 M1 M2 M1 D
   * - ``mirror_n_bias``
     - D M0 M1 M1 M0 D

The PDK's nfet cell is L + 0.58 um wide and its diffusion reaches both
edges, so the units are placed 0.36 um apart. The pitch is then L + 0.94 um,
as in the pfet cells, which is 4.94 um here. The gate of an nfet unit starts
0.29 um from the west edge of its cell (0.47 um in the pfet). The record puts
every device's centroid at x = 44.28 um in ``mirror_n_load`` and at
x = 14.64 um in ``mirror_n_bias``, and
``python3 -m pytest tests/test_mirror.py`` measures each device's centroid in
the extracted layout within 0.005 um of these figures.

.. list-table:: Ports of the nfet cells
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - G (``mirror_n_bias`` only)
     - metal2, north edge
     - gates of the active units and the drains of M0
   * - D1, D2 (D1 only in ``mirror_n_bias``)
     - metal1, bus below the ring
     - drains of M1 and M2, and in ``mirror_n_load`` the gates of the same
       device
   * - VSS
     - metal1, ring
     - sources, substrate, dummies and ring

The netlist repeats one instance for each of the 18 and 6 units and puts no
``m`` on any of them. Both cells pass drc, lvs and pex in ``signoff run``
with a configuration that lists only them, which gives areas of 1278 um2
(``mirror_n_load``) and 197 um2 (``mirror_n_bias``).

The matching record of an nfet cell holds the same entries as that of a pfet
cell, with VSS as the source, bulk and dummy net and a p-tap ring. Every
record also holds ``own_gates``. In a cell of own gates the record's gate
terminal is null and no device is named as the diode. The check changes for
these cells in two properties.

.. list-table:: Properties of the nfet cells
   :header-rows: 1

   * - Property
     - Fails when
   * - terminals
     - an active unit of a cell of own gates has its gate off its own drain,
       an active unit of ``mirror_n_bias`` has its gate off G, an active unit
       has neither end on VSS, or any unit has its bulk off VSS
   * - dummy count
     - the number of units with gate, source and drain on VSS differs from
       the record's

Amplifier mirror cells
~~~~~~~~~~~~~~~~~~~~~~

The error amplifier takes three more cells from the mirror primitive. Its
offset rests on three current ratios, each load diode to the copy that it
drives and the pfet diode to its copy, so each ratio is one common-centroid
cell. The loads of ``mirror_n_load`` sit in one cell with each other instead,
which matches a ratio that the amplifier does not use, so the amplifier uses
``mirror_n_amp`` twice.

.. list-table:: Amplifier mirror cells
   :header-rows: 1

   * - Cell
     - Devices
     - Unit
     - Size
   * - ``mirror_p_tail``
     - M1, two units, gate on G
     - W = 24 um, L = 4 um
     - 21.9 by 28.4 um
   * - ``mirror_p_amp``
     - M0, diode connected, and M1, 1:1, two units each
     - W = 24 um, L = 4 um
     - 31.8 by 28.4 um
   * - ``mirror_n_amp``
     - M0, diode connected, eight units, and M1, 16 units (1:2)
     - W = 20 um, L = 4 um
     - 130.2 by 24.3 um

The pfet units are those of ``mirror_p_core``, so at 0.75 uA a unit the
tail and the pull-up diode work at the core mirror's current density. The
nfet unit has twice the width of the load-pair study's, which lowers the
current mismatch of each load to its copy. It also lowers the loads' VGS
by 23 mV at -40 C and 38 mV at 125 C (runs ``op_CORNER_TEMP`` of the margin
study before and after the change), but the larger pair lowers its source by
about as much, so the pair's headroom stays near where it was. The sizes are the bounding boxes of the
GDS that ``python3 -m cliprim.build mirror_p_tail mirror_p_amp mirror_n_amp``
writes, and all three cells pass drc, lvs and pex in
``signoff run signoff/refbias.toml``.

.. list-table:: Unit order of the amplifier mirror cells, from west to east
   :header-rows: 1

   * - Cell
     - Order
   * - ``mirror_p_tail``
     - D M1 M1 D
   * - ``mirror_p_amp``
     - D M0 M1 M1 M0 D
   * - ``mirror_n_amp``
     - D M1 M0 M1 M1 M0 M1 M1 M0 M1 M1 M0 M1 M1 M0 M1 M1 M0 M1 M1 M0 M1 M1 M0 M1 D

The other properties are those of the pfet mirror.

.. list-table:: Planted faults of the nfet cells
   :header-rows: 1

   * - Patch
     - Layout
     - Caught on
   * - ``nfet_load_no_dummies``
     - ``mirror_n_load`` without its two end dummies, while the record
       still lists them
     - dummy count
   * - ``nfet_load_block``
     - ``mirror_n_load`` with all eight units of M1 west of all eight of M2,
       record and layout alike, so the centroids lie 39.52 um apart
     - centroid

Input pair
----------

``input_pair.build(out, cell, w, l, groups=1)`` draws the amplifier's input
pair as a common-centroid array of ``sky130_fd_pr__pfet_01v8_lvt`` units.
Each unit is one single-finger device, placed by the PDK's device generator
with its own guard ring turned off. The grid has 4 rows of 4 x ``groups`` + 2
units. Its two inner rows hold device A and device B as ABBA over BAAB, with
the group of four repeated ``groups`` times along each row, so each device
has 4 x ``groups`` units. The outer ring of the grid holds the dummies. Every
row and every column holds as many A as B units, and in each row the A units
and the B units share a centre. All units share one n-well, which a closed
n-tap ring encloses.

Device A has its gate on INP and its drain on DA, device B its gate on INN
and its drain on DB, and both sources are on the tail node S. The n-well,
the n-tap ring, the n-tap strip and every terminal of every dummy are on W,
so that the amplifier can tie the well either to S or to VDD.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Unit W, L
     - Groups
     - Units a device
     - Grid
     - Pitch (x, y)
     - Size
   * - ``input_pair_lvt_amp``
     - 10 um, 4 um
     - 2
     - 8
     - 4 by 10
     - 5.44 um, 11.80 um
     - 59.26 by 52.97 um
   * - ``input_pair_lvt_small``
     - 2 um, 1 um
     - 1
     - 4
     - 4 by 6
     - 2.44 um, 3.80 um
     - 19.50 by 20.97 um
   * - ``input_pair_lvt_large``
     - 10 um, 4 um
     - 4
     - 16
     - 4 by 18
     - 5.44 um, 11.80 um
     - 102.8 by 53.0 um

The size of ``input_pair_lvt_amp`` comes from the mismatch study (Device
sizes from the mismatch model, below), which gives each device a gate of W
80 um and L 4 um, a device W/L of 20. The study names a unit of W 20 um, but
4 such units a device in the former 4 by 6 grid without a strip failed
Magic's DRC on LU.3 (p-diffusion more than 15 um from an n-tap, 8 places)
and on via.5a-via.4a (128 places), and units of W 10 um in that grid still
failed LU.3 at 4 places. The same gate is drawn as 8 units of W 10 um in
two groups instead, with the strip described below. These drc results
come from ``signoff run --only drc`` on a configuration that lists the
trial cells. The sizes in the table are the bounding boxes of the GDS that
``python3 -m cliprim.build input_pair_lvt_amp input_pair_lvt_small`` wrote,
and they agree with the lvs figures ``input_pair_lvt_amp.area_um2`` (3139
um2) and ``input_pair_lvt_small.area_um2`` (408.92 um2) of ``signoff run
--only drc,lvs,pex`` on a configuration that lists the two cells.

The error amplifier uses ``input_pair_lvt_large``, the same unit in four
groups a row, which halves the pair's offset variance. The error gain of the
reference turned out to be 13 rather than 9 (Error amplifier, section Sizing
of the pair and loads), and the pair of 8 units left too little of the VREF
sigma budget. The cell passes drc, lvs and pex in
``signoff run signoff/refbias.toml`` with an area of 5444 um2.

You can draw other sizes through ``w``, ``l`` and ``groups``. The lvt device
needs L of at least 0.35 um, but the routing between the contacts of a unit
needs L of 0.7 um and W of 1 um. A wide unit puts diffusion of the outer
rows more than 15 um from the ring or the strip, and a pair of W 14.5 um and
L 4 um failed drc on LU.3. ``build`` therefore refuses units of L below
0.7 um or of W outside 1 to 13.5 um. The pairs of W 1 um and L 0.7 um with
1 and 3 groups and of W 13.5 um and L 0.7 um with 1 group passed drc, lvs
and pex in signoff, and the pair of W 13.5 um and L 4 um with 2 groups
passed drc and lvs (pex was not run on it).

N-tap strip
~~~~~~~~~~~

An n-tap strip runs across the whole array in the gap between the two
active rows, so that every p-diffusion of the active rows lies within 15 um
of an n-tap. Without it the ring alone leaves the middle of a wide pair too
far from a tap. ``input_pair_lvt_amp`` drawn without the strip failed
Magic's DRC on LU.3 at 20 places in ``signoff run --only drc``. The strip has the ring's own stack (n-tap,
li1 and metal1, 0.41 um wide, with licon and mcon along its middle) and is
butted to the ring at both ends, so it is on W through the ring.

Every row gap is 0.8 um, not only the one that holds the strip, so that the
rows keep one pitch. With a gap of 0.6 um both cells failed drc on the
metal1 spacing between the strip and the gate contacts, and with 0.7 um
they passed.

.. list-table:: Strip of each cell
   :header-rows: 1

   * - Cell
     - Box (x0, y0, x1, y1)
     - Net
   * - ``input_pair_lvt_amp``
     - -0.6, 22.995, 54.5, 23.405 um
     - W
   * - ``input_pair_lvt_small``
     - -0.6, 6.995, 14.74, 7.405 um
     - W

Routing
~~~~~~~

Every unit has its drain on the left and its source on the right. The drains
of the upper row leave northwards on metal2 and those of the lower row
southwards, and metal3 routes outside the ring join them into DA on the east
side and DB on the west side. The sources run on metal2 through both rows,
over the strip, to a bus below the ring. The gates are joined on metal3
along each row, A from the top poly strips to a metal2 line west of the ring
and B from the bottom strips to one east of it. Each dummy has its gate,
drain and source shorted on metal1 and strapped to the ring.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - INP
     - metal2, north-west
     - gates of A
   * - INN
     - metal2, north-east
     - gates of B
   * - DA
     - metal3, east
     - drains of A
   * - DB
     - metal3, west
     - drains of B
   * - S
     - metal2, south
     - sources of A and B
   * - W
     - metal1, n-tap ring
     - n-well, ring, strip and every dummy terminal

Netlist and matching record
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The netlist repeats one instance for every unit, with no ``m``. That is 40
lines in ``input_pair_lvt_amp`` (8 A, 8 B and 24 dummies) and 24 in
``input_pair_lvt_small`` (4 A, 4 B and 16 dummies).

The matching record holds the model, the unit W and L, the grid with its
rows, columns, pitch in x and y and the centre of unit (0, 0), the device and
centre of every unit, the gate and drain nets and the centroid of A and B,
the common-centroid group, a centroid tolerance of 0.01 um, the dummy count
on W, the source and bulk nets, the tap strips (``tap_strips``, each with its
box, net and layers) and the n-tap ring. Both devices have their centroid at
the centre of the grid, (26.95, 23.20) um in ``input_pair_lvt_amp`` and
(7.07, 7.20) um in ``input_pair_lvt_small``. ``python3 -m pytest
tests/test_input_pair.py`` compares these and the strip boxes with a
calculation from the pitch alone, and the centroids with the units that it
reads from the extracted layout.

The matching check tells each extracted unit's device by its gate net. A
record whose strip is on another net than the bulk, or that lists no strip,
is refused.

.. list-table:: Properties of the input pair
   :header-rows: 1

   * - Property
     - Fails when
   * - grid
     - a unit of the record is missing, lies off its place by more than the
       tolerance, is wired as another device, or has no end on its
       device's drain
   * - terminals
     - a unit of A or B has no end on S, or a unit's bulk is not on W
   * - centroid
     - A or B lies more than the tolerance from the record's centroid, or
       the two centroids lie farther apart than it
   * - pattern
     - a row or a column holds more units of one device than of the other,
       or in a row the A units and the B units do not share a centre within
       the tolerance
   * - unit
     - a unit's drawn W or L differs from the record's by more than 0.001 um
   * - dummy count
     - the number of units with gate, drain and source on W differs from
       the record's
   * - well tap
     - the tap does not fill the strip's box, the box holds no li1, metal1,
       licon or mcon, or the metal1 there carries no label of the strip's
       net or carries a label of another net
   * - ring
     - as for every primitive

Note that the pattern is held row by row. AABB over BBAA, repeated along the
row, shares a centroid and has as many A as B units in every row and in
every column, so only the row centres tell it from ABBA over BAAB. A
checkerboard (ABAB over BABA) fails the same way.

.. list-table:: Planted fault
   :header-rows: 1

   * - Patch
     - Layout
     - Caught on
   * - ``pair_aabb``
     - AABBAABB over BBAABBAA in ``input_pair_lvt_amp``, where the A and B
       units of each row centre 10.88 um (2 pitches) apart in the check's
       output under ``signoff run --only faults``
     - pattern

MIM array
---------

``mim_array.build(out, spec)`` draws one or two capacitors as a grid of equal
square units of ``sky130_fd_pr__cap_mim_m3_1`` inside a ring of dummy units.
Each unit is placed by the PDK's device generator and flattened into the
cell. A unit has its bottom plate on metal3, the cap layer 0.2 um inside it,
its top plate on metal4, and a metal4 strip on its east side that via3 ties
to the bottom plate. The units keep the generator's own spacing of 1.2 um
between bottom plates in both directions, so the pitch is the side plus
3.06 um across and the side plus 1.6 um up. The capacitors share one
centroid at the centre of the grid. Every dummy has both plates on VSS.

A spec (``mim_array.Array``) gives the cell name, the unit side, the
capacitors with their top and bottom plate nets, and the inner rows of the
grid from the bottom. ``build`` adds the ring of dummies around those rows.
Every capacitor needs a top plate net of its own. A bottom plate can be on
VSS or on a signal net, but the routing carries only two signal nets besides
VSS, that is two top plates, or one top and one bottom plate.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Capacitors
     - Unit side
     - Inner rows, from the bottom
     - Grid
     - Pitch (x, y)
     - Size
   * - ``mim_array_miller``
     - C, 16 units, CT to CB
     - 12.3 um
     - CCCC four times
     - 6 by 6
     - 15.36 um, 13.90 um
     - 90.96 by 89.80 um
   * - ``mim_array_filter``
     - A and B, 8 units each, TA and TB to VSS
     - 17.5 um
     - BAAB, ABBA, ABBA, BAAB
     - 6 by 6
     - 20.56 um, 19.10 um
     - 122.16 by 121.00 um

``mim_array_miller`` holds the amplifier's Miller capacitor of about 5 pF.
Its bottom plate carries the plate's capacitance to the substrate, so it is
on CB, which you connect to the low-impedance side (the amplifier's output).
``mim_array_filter`` holds the VREF filter of about 10 pF as two equal halves,
which you join at VREF. The halves have top plates of their own, so that the
matching check can tell them apart and hold each one to the centre of the
array. Their bottom plates are on VSS.

Each cell has 36 units, 20 of them dummies, which keeps extraction short.
Signoff notes 2 to 3 minutes for 256 MIM units, and its pex of both cells
took 2 s. The sizes are the bounding boxes of the GDS that
``python3 -m cliprim.build mim_array_miller mim_array_filter`` wrote, and
they agree with the lvs figures ``mim_array_miller.area_um2`` (8168.2 um2)
and ``mim_array_filter.area_um2`` (14781 um2) of
``signoff run --only drc,lvs,pex`` on a configuration that lists the two
cells. Three such runs passed drc, lvs and pex on both cells in 9.6 to
14.0 s of wall time.

You can draw other sizes through the spec. ``build`` refuses a side outside
the generator's 2 to 30 um or off a 0.01 um grid, and a side with no room for
the via4 and metal5 lines on the top plate, which is below 4.3 um for one
capacitor and below 5.57 um for two. The trial cells of one capacitor at
4.3 um and of two at 5.57, 6.0 and 30 um passed drc, lvs and pex in signoff.

Routing
~~~~~~~

Every signal net has one metal5 line, 1.6 um wide, over each column that
holds its units, and a metal5 bus outside the grid. The first capacitor's
top plate runs north, and the other signal net runs south. A top plate line
lands on each of its units with a via4 at the height of the unit's centre,
over the middle of the top plate for one capacitor and 2 um west or east of
it for two. A bottom plate on a signal net is brought from the unit's metal4
strip to a metal4 pad with a via4 under a line over the strip.

Bottom plate strips on VSS are joined along the column on metal4 and reach
a metal4 bus on VSS north and south of the grid. Each dummy has its top
plate tied to its own strip on metal4. The cell has no tap ring
(``rings`` is empty), because it holds no diffusion, and refbias places
its blocks inside one p-tap guard ring.

.. list-table:: Ports of ``mim_array_miller``
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - CT
     - metal5, north bus
     - top plates of C
   * - CB
     - metal5, south bus
     - bottom plates of C
   * - VSS
     - metal4, north and south buses
     - both plates of every dummy

.. list-table:: Ports of ``mim_array_filter``
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - TA
     - metal5, north bus
     - top plates of A
   * - TB
     - metal5, south bus
     - top plates of B
   * - VSS
     - metal4, north and south buses
     - bottom plates of A and B, and both plates of every dummy

The port list gives the top plate first, as signoff's lvs expects of a MIM.
The netlist repeats one instance for each of the 36 units with ``w`` and
``l`` and no ``m``, dummies included.

Capacitance
~~~~~~~~~~~

The hand figure of a unit is the generator's carea times the plate area
plus its cperi times the perimeter, 2.00 fF/um2 times 151.29 um2 plus
0.19 fF/um times 49.2 um, which is 311.93 fF at 12.3 um and 625.80 fF at
17.5 um. ``signoff extract`` wrote the netlists, and
``python3 -m cliprim.primitives.mim_array build/extracted/mim_array_miller.spice build/extracted/mim_array_filter.spice``
counted each capacitor's units in them and summed the wiring capacitance
between its plates.

.. list-table:: Capacitors, extraction against the hand figure
   :header-rows: 1

   * - Cell, capacitor
     - Units
     - Hand
     - Units as extracted
     - Between the plates
     - Total
   * - ``mim_array_miller``, C (CT to CB)
     - 16
     - 4990.8 fF
     - 4990.8 fF
     - 254.8 fF
     - 5245.6 fF, +5.1%
   * - ``mim_array_filter``, A (TA to VSS)
     - 8
     - 5006.4 fF
     - 5006.4 fF
     - 256.0 fF
     - 5262.4 fF, +5.1%
   * - ``mim_array_filter``, B (TB to VSS)
     - 8
     - 5006.4 fF
     - 5006.4 fF
     - 256.4 fF
     - 5262.8 fF, +5.1%

The extracted netlist holds every unit as a device with its drawn ``w`` and
``l``, and wiring capacitance between nets. Wire resistance is not
extracted. Beside the devices Magic reports capacitance between the two
plates of each capacitor, 5.1% of the device value in both cells, so it
grows with the plate area. It was not traced to a rule of Magic's
extraction style, and it is not known whether the PDK's model of the unit
already holds it. The other wiring capacitance is small.

.. list-table:: Other wiring capacitance of the extraction
   :header-rows: 1

   * - Cell
     - Between
     - Value
   * - ``mim_array_miller``
     - CB and substrate
     - 49.3 fF
   * - ``mim_array_miller``
     - CB and VSS
     - 29.4 fF
   * - ``mim_array_miller``
     - CT and VSS
     - 23.2 fF
   * - ``mim_array_miller``
     - CT and substrate
     - 12.1 fF
   * - ``mim_array_filter``
     - VSS and substrate
     - 219.4 fF
   * - ``mim_array_filter``
     - TA and TB
     - 67.5 fF
   * - ``mim_array_filter``
     - TA and substrate, TB and substrate
     - 17.2 fF, 16.8 fF

Most of the plate capacitance to the substrate is on the metal3 bottom
plates, which is why the bottom plate of the Miller capacitor goes on the
driven side. CB and CT see VSS mostly where their lines cross the dummies
and the VSS buses. In the filter the metal5 line of each half runs over the top
plates of the other half's units in the same column, which couples TA to TB
by 67.5 fF (1.3%). That does not matter when both halves are on VREF.

Note that the PDK's model takes W and L 0.025 um smaller (``m3_dw``), so at
tt it gives 4970.9 fF for C and 4992.3 fF for each half, 0.4% under the
generator's figure. The cap corners of its combined library set the area
figure to 1.778 and 2.231 fF/um2. These figures are worked out from the
model files and were not simulated.

Matching record and check
~~~~~~~~~~~~~~~~~~~~~~~~~

The matching record holds the model, the unit side as W and L, the grid with
its rows, columns, pitch in x and y and the centre of unit (0, 0), the
device and centre of every unit, the top and bottom plate nets, unit count
and centroid of every capacitor, the common-centroid group, a centroid
tolerance of 0.01 um, the dummy count of 20 on VSS, and an empty list of
rings. The centre of a unit is the centre of its cap layer. Every capacitor
has its centroid at the centre of the grid, (44.75, 41.10) um in
``mim_array_miller`` and (60.35, 56.70) um in ``mim_array_filter``.
``python3 -m pytest tests/test_mim_array.py`` works these out from the pitch
alone and compares them with the units that it reads from the extracted
layout.

The check reads each extracted ``sky130_fd_pr__cap_mim_m3_1`` with its top
and bottom plate nets, in that order, and places it at the centre of its
cap layer (GDS layer 89/44). The capacitor of a unit is told by its top
plate net, and a unit with its top plate on VSS stands at a dummy's place.

.. list-table:: Properties of the MIM array
   :header-rows: 1

   * - Property
     - Fails when
   * - grid
     - a unit of the record is missing, lies off its place by more than the
       tolerance, or is wired as another capacitor, a unit has its bottom
       plate off its capacitor's bottom net, a capacitor has another unit
       count than the record's, or the cell holds a device of another model
   * - centroid
     - a capacitor's centroid lies more than the tolerance from the
       record's, or two capacitors of the common-centroid group lie farther
       apart than it
   * - unit
     - a unit's extracted W or L differs from the record's by more than
       0.001 um, or the extraction gives no size
   * - dummy count
     - the number of units with both plates on VSS differs from the
       record's

Note that a dummy with only its bottom plate rewired still has its top plate
on VSS, so it passes the grid and fails the dummy count.

.. list-table:: Planted fault
   :header-rows: 1

   * - Patch
     - Layout
     - Caught on
   * - ``mim_dummies_removed``
     - no dummy unit in ``mim_array_miller``, while the record and the
       netlist still list all 20
     - dummy count (0 against 20), and grid, because the 20 places have
       no unit, in ``signoff run --only faults``

Shielded line
-------------

``shield.build(out, cell, path)`` draws a signal line on metal2 between two
VSS lines on metal2, over a VSS plate on metal1. Each 1 uA output of the bias
block runs to the block edge this way. You give the line's centre as a list
of points in um, for example ``[(0, 0), (20, 0), (20, 10), (40, 10)]``. The
first point is the IN end and the last point the OUT end. Every segment must
be horizontal or vertical, and every point between the two ends must be a
right-angle bend. The side lines and the plate follow the line around every
bend and end flush with it at both ends, so the line leaves the cell between
its shields.

.. list-table:: Cross-section
   :header-rows: 1

   * - Part
     - Layer
     - Width
     - Position
   * - signal line
     - metal2
     - 0.30 um
     - on the path
   * - side lines
     - metal2
     - 0.30 um
     - 0.30 um gap to each side of the line
   * - plate
     - metal1
     - 1.50 um
     - under the line and both side lines

Each side line is tied to the plate by via1 contacts at most 2.00 um apart,
centred at least 0.40 um from each bend and end of the side line. ``build`` raises ``ValueError`` for a path
with fewer than two points, a segment that is not axis-parallel, two
segments that do not bend, a segment shorter than the plate width, or a
first segment too short to hold the resistor segment and the IN label.

.. list-table:: Library cells
   :header-rows: 1

   * - Cell
     - Path (um)
     - Length
     - Size
   * - ``shield_line_L40``
     - (0, 0) to (40, 0)
     - 40 um
     - 40.0 by 1.5 um
   * - ``shield_line_L50_B2``
     - (0, 0), (20, 0), (20, 10), (40, 10)
     - 50 um, two bends
     - 40.0 by 11.5 um

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - IN
     - metal2, first point of the path
     - signal, before the resistor segment
   * - OUT
     - metal2, last point of the path
     - signal, after the resistor segment
   * - VSS
     - metal1, plate
     - side lines and plate

Resistor segment
~~~~~~~~~~~~~~~~

A line of bare metal contains no device, and signoff's LVS refuses a
schematic without one. The line therefore carries a 1.00 um piece of the
PDK's metal2 resistor marker (GDS 69/13), starting 1.00 um after IN. Magic
extracts that piece as ``sky130_fd_pr__res_generic_m2`` with w 0.3 and l 1,
which the PDK's ngspice models define as an ``r`` model of 0.124 ohm/sq
(about 0.4 ohm here). The netlist holds this one resistor between IN and OUT,
and signoff's LVS matches it. Note that Magic puts the capacitance of the
marked piece on a node of its own, which the extracted netlist ties to ground
through 1e15 ohm.

Matching record and check
~~~~~~~~~~~~~~~~~~~~~~~~~

The matching record holds the path (``path_um``), the shielded length
(``length_um``, the sum of the segment lengths) with a tolerance of 0.01 um,
the signal nets IN and OUT with the line's layer and width, the net of each
side line and of the plate (``shield_nets``, VSS for all three), the gap, the
widths of the side lines and the plate, the via count of each side, and the
resistor segment (its box, width, length and model). The metal2 resistor
marker splits the line into IN and OUT for LVS, so without it the line is one
net, and the check holds the marker to the record.

``python3 -m cliprim.matching build/shield_line_L40`` takes the line as the
metal2 shape under the IN label, which must also hold the OUT label. A path of
one width w with square bends has area L w and perimeter 2 L + 2 w, so the
check measures the centre-line length L from the shape's area and perimeter
alone. It then follows the centre line of each side line and the line's
centre and both edges, as the record places them, and looks for pieces with
no metal2 (for a side line) or metal1 (for the plate) over them. The left side
is to the left of the path's direction from IN to OUT. The nets of the side
lines and the plate are grown from their labels through via1.

.. list-table:: Properties of the shielded line
   :header-rows: 1

   * - Property
     - Fails when
   * - length
     - the measured length differs from the record's by more than the
       tolerance, the line under IN does not reach an OUT label, or the line
       is not a path of one width
   * - shield
     - a side line or the plate is missing, is broken anywhere along the
       line (a gap of one 0.005 um grid step fails), or stops more than one
       grid step short of an end. Each finding gives the uncovered piece with
       its ends and length.
   * - terminals
     - a metal2 shape on a side line's path or a metal1 shape under the line
       is not on its record's net, or the line itself is joined to a shield
       net
   * - resistor
     - no marker lies on the line, a marker lies off the line's metal2, more
       than one lies on it, an edge lies farther from the record's box than
       the length tolerance, or the line less the marker is not one piece at
       IN and one at OUT

.. list-table:: Planted faults
   :header-rows: 1

   * - Patch
     - Layout
     - Caught on
   * - ``shield_deleted``
     - no right side line and none of its vias in ``shield_line_L50_B2``
     - shield
   * - ``shield_marker_removed``
     - the resistor marker of ``shield_line_L50_B2`` painted as plain metal2
     - resistor

A random draw of layout mutations had found that deleting the marker or
moving it 2 um off the line passed. ``tests/test_shield.py`` now holds both
cases, a marker moved one, two and three grid steps along the line (the
third fails), one a step narrower than the line, a second marker, a marker
on a side line and one at the start of the line.

Capacitance to the shields
~~~~~~~~~~~~~~~~~~~~~~~~~~

The capacitance between the line and VSS can be estimated from the metal2
figures in the PDK's Magic extraction rules. These figures are 133.86
aF/um\ :sup:`2` of area and 67.05 aF/um of fringe over metal1, and 50 aF/um
of side coupling with a 0.3 um offset. Magic divides the side coupling by
the gap plus the offset. A fringe reaches the plate only as far as the next
metal2 edge, which Magic weighs as 2/pi atan(0.02 x 133.86 x gap).

.. list-table:: Capacitance per um of line
   :header-rows: 1

   * - Part
     - Formula
     - aF/um
   * - area
     - 133.86 x 0.30
     - 40.16
   * - fringe, both edges
     - 2 x 67.05 x 2/pi atan(2.677 x 0.30)
     - 57.78
   * - side coupling, both sides
     - 2 x 50 / (0.30 + 0.30)
     - 166.67
   * - total
     -
     - 264.60

``signoff extract`` writes ``build/extracted/CELL.spice``. The sum of the
capacitances between VSS and the nets of the line (IN, OUT and the resistor
segment's own node) is compared below with the total above times the length.
``python3 -m pytest tests/test_shield.py -s`` prints both figures. The
straight cell agrees to within 0.01%. The hand calculation treats the bent
line as straight, and the bent cell comes out 0.4% below it.

.. list-table:: Capacitance of the line to VSS
   :header-rows: 1

   * - Cell
     - Hand calculation
     - Extracted
   * - ``shield_line_L40``
     - 10.584 fF
     - 10.584 fF
   * - ``shield_line_L50_B2``
     - 13.230 fF
     - 13.173 fF

Both cells pass drc, lvs and pex in ``signoff run --only drc,lvs,pex`` on a
configuration that lists the two cells.

MOS
---

``mos.build(out, spec)`` draws one ``sky130_fd_pr__nfet_01v8`` or
``sky130_fd_pr__pfet_01v8`` with its contacts, its wiring and a tap ring of
its own. The device is placed by the PDK's device generator as one
diffusion of ``nf`` gates, with the generator's guard ring turned off, and is
flattened into the cell. The wiring of the contacted diffusion strips between
the gates decides what the cell is. In a device of parallel fingers the strips
alternate between S and D. In a stack every finger is one device in series,
and each strip between two gates is an inner node of the stack, so the inner
nodes are shared diffusion and carry no metal route. All gates share one net.
The primitive draws the devices of the reference that need no matched
partner, such as the trim switches, the start-up injector and the
pull-downs (DR16 of the design review).

A spec (``mos.Mos``) gives the cell name, the model, the finger W and L, the
number of parallel fingers and the number of devices in series. A stack is
drawn with one finger a device. W and L must lie on the 0.005 um grid, with W
of at least 1 um and L of at least 0.5 um, because below an L of 0.5 um the
generator draws the poly contacts in another way than the cell expects.
``build`` raises ``ValueError`` for any other request.

An nfet sits inside a p-tap ring (tap, li1, metal1) on the bulk net B, and a
pfet inside an n-tap ring on B, with one n-well under the ring and the
device. The rings are ``tap_ring.draw_ptap`` and ``tap_ring.draw_ntap``,
0.5 um from the generator's cell.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Device
     - Fingers
     - Use
     - Size
   * - ``mos_n_trim_switch``
     - ``sky130_fd_pr__nfet_01v8``, W 8 um, L 0.5 um
     - 12 in parallel (W 96 um)
     - switch across one trim segment of R2a or R2b, gate on a TRIM bit
     - 11.84 by 12.88 um
   * - ``mos_n_pulldown_L8x4``
     - ``sky130_fd_pr__nfet_01v8``, W 1 um, L 8 um
     - 4 in series, inner nodes N1 to N3
     - long pull-down of the start-up circuit
     - 35.52 by 5.88 um
   * - ``mos_p_injector``
     - ``sky130_fd_pr__pfet_01v8``, W 1 um, L 1 um
     - 1
     - start-up injector into A and B
     - 4.12 by 6.00 um
   * - ``mos_n_W1L0p5``, ``mos_p_W1L0p5``
     - nfet and pfet, W 1 um, L 0.5 um
     - 1
     - start-up inverter, switches and the filter switch
     - 3.15 by 5.88 um, 3.62 by 6.00 um
   * - ``mos_n_W1L4``, ``mos_p_W1L4``
     - nfet and pfet, W 1 um, L 4 um
     - 1
     - start-up diode and mirror, hold inverter, the amplifier's start pfet
     - 6.65 by 5.88 um, 7.12 by 6.00 um
   * - ``mos_n_W2p5L8x5``
     - nfet, W 2.5 um, L 8 um
     - 5 in series
     - start-up threshold pull-down
     - 43.81 by 7.38 um
   * - ``mos_p_W1L8x15``
     - pfet, W 1 um, L 8 um
     - 15 in series
     - start-up injectors and hold charger
     - 127.18 by 6.00 um
   * - ``mos_p_W6L4f2``
     - pfet, W 6 um, L 4 um
     - 2 in parallel (W 12 um)
     - start-up sense device, a quarter of M1
     - 11.41 by 11.00 um
   * - ``mos_n_W8L8f16``
     - nfet, W 8 um, L 8 um
     - 16 in parallel (W 128 um)
     - start-up hold capacitor
     - 135.00 by 12.88 um

The trim switch is sized below. The pull-down and the injector are first
sizes of the start-up circuit's kind. The start-up itself uses the cells
named by their size, which Start-up and VREF filter of bgr describes. Their
sizes are the bounding boxes of the GDS, and ``signoff run --only
drc,lvs,pex`` on a scratch configuration that lists them passed them. The sizes in the table are the bounding boxes of
the GDS that ``python3 -m cliprim.build mos_n_trim_switch mos_n_pulldown_L8x4
mos_p_injector`` writes. ``signoff run --only drc,lvs,pex`` on a
configuration that lists the three cells passed them and gave areas of
152.5 um2 (``mos_n_trim_switch``), 208.86 um2 (``mos_n_pulldown_L8x4``) and
24.72 um2 (``mos_p_injector``).

Routing
~~~~~~~

The gate contacts along the top of the device are joined by a metal1 bar,
and G leaves northwards on metal2 across the ring. Every D strip runs south on
metal2 to a metal1 bus below the ring, and every S strip to a second bus
below that. In a stack only the two outer strips are routed, D from the west
end and S from the east end. The inner nodes carry labels N1, N2 and so on,
which are not ports.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - D
     - metal1, bus below the ring
     - drain, or the west end of a stack
   * - G
     - metal2, north edge
     - every gate
   * - S
     - metal1, second bus below the ring
     - source, or the east end of a stack
   * - B
     - metal1, ring
     - bulk: the substrate under an nfet, the n-well of a pfet, and the ring

Note that S and B are separate ports, because the source of a trim switch
sits above VSS while its bulk is on VSS. You tie them together in the block
where a device needs it.

The netlist repeats one instance for every finger and puts no ``m`` on any
of them, 12 lines in ``mos_n_trim_switch`` and 4 in ``mos_n_pulldown_L8x4``,
where they run D, N1, N2, N3, S.

Matching record and check
~~~~~~~~~~~~~~~~~~~~~~~~~

The matching record holds the device (model, W, L and the fingers of each
series device), the stack (the number of devices in series and the names of
its inner nodes), the drain, gate, source and bulk nets, and the tap ring.
A record whose ring is on another net than the bulk, that lists no ring, or
whose inner nodes do not number one less than the devices in series is
refused with ``MATCH ERROR``.

``python3 -m cliprim.matching build/mos_n_trim_switch`` reads every extracted
device of the record's model. The check follows the chain of nets from D
through the inner nodes to S, and every link of the chain must be drawn by
exactly as many fingers as the record gives.

.. list-table:: Properties
   :header-rows: 1

   * - Property
     - Fails when
   * - device
     - the number of fingers of the record's model differs from the fingers
       times the devices in series, or the cell holds a device of another
       model
   * - unit
     - a finger's drawn W or L differs from the record's by more than half
       the 0.005 um grid, or the extraction gives no size
   * - stack
     - a link from D through the inner nodes to S has another number of
       fingers than the record's, or a finger has both ends on one net or
       runs between two nets that are no link of the chain (a broken or
       shorted inner node, or a stack out of order)
   * - terminals
     - a finger has its gate off G or its bulk off B
   * - ring
     - as for every primitive, with the ring's label on B

.. list-table:: Planted fault
   :header-rows: 1

   * - Patch
     - Layout
     - Caught on
   * - ``mos_ring_deleted``
     - no tap ring around ``mos_n_trim_switch``
     - ring, and terminals, because the fingers' bulk is then the bare
       substrate

Trim switch on-resistance
~~~~~~~~~~~~~~~~~~~~~~~~~

Each trim segment of R2a and R2b is shorted by one switch, and the switches
add their on-resistance to R2. Between neighbouring codes the number of
closed switches changes by up to four (code 15 to code 16), so the
resistance in series with R2 jumps by up to four on-resistances. The switch
is sized so that four on-resistances stay under 5% of one trim step at
125 C, as DR9 of the design review asks.

The worst case is taken at ss, 125 C, with the gate at 1.62 V. The source of
a switch sits up to 31 steps of 1.5 uA above VSS, which is 0.42 V at the res
high step of 9.03 kohm, and the run sweeps the source from 0 to 0.45 V. The
smallest step is one core unit of ``sky130_fd_pr__res_xhigh_po_1p41``
(l = 5.3 um) at the res low corner and 125 C. You rerun the study with
``python3 benches/study/trim_switch.py``. It writes two decks into
``build/study``, runs them in ngspice with one thread each (runs
``trim_switch_ss125`` and ``trim_step_ll125``), and records the figures in
``benches/study/results/trim_switch.json``. The switch deck simulates the
netlist of ``mos_n_trim_switch`` itself, fed 1.5 uA from D to S.

.. list-table:: On-resistance of ``mos_n_trim_switch`` at ss, 125 C, gate at 1.62 V
   :header-rows: 1

   * - Source voltage
     - 0 V
     - 0.1 V
     - 0.2 V
     - 0.3 V
     - 0.42 V
     - 0.45 V
   * - On-resistance
     - 34.9 ohm
     - 38.6 ohm
     - 43.5 ohm
     - 50.1 ohm
     - 62.0 ohm
     - 66.0 ohm

.. list-table:: Jump between neighbouring codes
   :header-rows: 1

   * - Figure
     - Value
   * - Worst on-resistance (source at 0.45 V)
     - 65.95 ohm
   * - Jump, four on-resistances
     - 263.8 ohm
   * - Trim step at res low, 125 C (run ``trim_step_ll125``)
     - 6678.6 ohm
   * - Jump as a share of the step
     - 3.95%, against 5%
   * - Step with the model's own TC applied (hand)
     - 5343.7 ohm
   * - Jump as a share of that step
     - 4.94%

The step from ngspice is 15% smaller than the typical unit, as the res low
corner gives. Note that with the combined models ngspice does not apply the
TC of the unit's body (section Resistor TC and corners). With the TC that the model states, applied
by the resistor's model equations, the step at 125 C is 20% smaller again,
and the jump is 4.94% of it, still under 5% with the source at 0.45 V.
Eight fingers, scaled from the same run, would give about 5.9% of the
simulated step, so 12 fingers are drawn.

The hand figure is the square law in the linear region,
R = L / (W mu Cox (VGS - VT)), for one finger of W 8 um and L 0.5 um with
the source at 0.42 V (VGS = 1.2 V). The kit's parameters of that bin, as
ngspice prints them, are u0 = 0.0291 m2/Vs at tnom = 30 C with
ute = -1.932, and toxe = 4.148 nm with epsrox = 3.9, which give mu = 0.0172
m2/Vs at 125 C and Cox = 8.33 fF/um2. VT is 0.646 V, the threshold that
ngspice reports for the finger at that point, with its body 0.42 V below the
source. The square law gives 788 ohm for the finger and ngspice 745 ohm, a
ratio of 0.945. Twelve fingers give 62.0 ohm in the run, the single
finger's figure divided by 12 within 0.2%.

``tests/test_mos.py`` holds the hand function to a known case, the 5% limit
to a jump just inside and just past it, the choice of the worst
on-resistance to both orders of the sweep, and the reading of the kit's
parameters to missing and garbled ngspice output, which must raise
``MeasurementError``. It reruns the study once and holds the finger's
simulated figure within 15% of the hand figure.

The off-state leakage of the switches at 125 C was not simulated.

Matching check
--------------

``python3 -m cliprim.matching build/CELL`` holds a layout to its record. It
loads ``CELL.mag`` in Magic, flattens and extracts it, and reads the flat GDS
with KLayout. Each extracted device is placed at the centre of its body: a
PNP at the centre of its n-well, a MOS at the centre of its gate (poly over
diffusion) and a resistor at the centre of its body (GDS layer 66/13). The
shared reading of a layout is ``cliprim/matching/layout.py``, and the record's
``primitive`` names the module of the package that judges it, so a new
primitive adds one judge module. The properties of the resistor string, the
mirror and the input pair are given in their own sections. Every record's
rings are held to their layers, closure, label and contacts as below.

A ring record must carry all of ``kind``, ``layers``, ``net``, ``closed``,
``inner_um``, ``outer_um``, ``width_um`` and ``contact_gap_um``, and a record
that lacks one fails with exit 2. The kind is ptap, ntap or dnw, and the
layers must be exactly those of the kind. Before this rule, a deep n-well
ring whose record had lost its ``kind`` and its ``dnwell`` layer skipped the
deep n-well check (case ``tests/cases/ring_dnw_unmarked.match.json``). The
judge also fails any deep n-well drawn outside the outer box of every dnw ring
of the record, so a record that calls the ring a tap ring, or leaves it out,
fails as well.

A tap ring must be tied down along every side, because a ring contacted at
one side only leaves the far side to the resistance of the tap. The check
therefore takes each side of the ring over the length of the enclosed box
and fails when a stretch longer than the record's ``contact_gap_um`` has no
licon, or no mcon. The rings of ``tap_ring.draw_tap`` record 0.70 um. Their
contact strips stop up to 0.68 um short of an inner corner, and one missing
square inside a strip leaves 0.51 um. ``tests/test_ring_contacts.py`` holds
the rule to a gap 5 nm past and 5 nm inside the limit, in the middle and at
the end of a side, and to the four rings that a random probe of the check
had let pass: all licon of one side removed, all mcon of one side removed,
and every licon or every mcon but one square removed. Each of the four now
fails.

.. list-table:: Properties of the PNP array
   :header-rows: 1

   * - Property
     - Fails when
   * - grid
     - a unit of the record is missing, lies off its place by more than the
       tolerance, or is wired as another device
   * - ratio
     - the count of Q2 units to Q1 units differs from the record's ratio
   * - centroid
     - a device's centroid lies more than the tolerance from the record's,
       or two devices of the common-centroid group lie farther apart than it
   * - dummy count
     - the number of units with every terminal on the dummy net differs from
       the record's
   * - terminals
     - a base or a collector is not on the record's net
   * - ring
     - a ring layer has no shape in the ring's band, its shape in the band
       does not close around the enclosed box, or the metal1 ring has no
       label of its net
   * - ring contacts
     - one side of a tap ring has a stretch longer than the record's
       ``contact_gap_um`` (0.70 um) without licon, or without mcon

A missing or unreadable record or layout, an extraction line that cannot be
read, or a Magic failure stops the check with ``MATCH ERROR`` and exit 2.
Failing properties give ``MATCH FAIL`` and exit 1.

Planted faults in ``tests/faults`` are applied by ``signoff run`` to a copy of
the project, and each must make the check fail. ``tests/test_faults.py`` runs
every fault of ``signoff/refbias.toml`` whose command is the matching check
in the same way. The faults of the PNP array are listed below, and those of
the other primitives in their own sections.

.. list-table:: Planted faults of the PNP array
   :header-rows: 1

   * - Patch
     - Layout
     - Caught on
   * - ``pnp_ratio_1to4``
     - only the four units beside Q1 stay on E2
     - ratio, and the ``pnp_dvbe`` row below
   * - ``pnp_centre_moved``
     - Q1 one unit west of the centre
     - centroid
   * - ``pnp_dummies_removed``
     - the outer ring of units left out
     - dummy count
   * - ``pnp_ring_deleted``
     - no guard ring
     - ring
   * - ``ring_contacts_one_side``
     - every tap ring drawn without licon and mcon on its east side, checked
       on ``pnp_array_W3p40L3p40``
     - ring contacts

Electrical check of the array
-----------------------------

The testbench ``benches/pnp_dvbe.sp`` feeds 1.5 uA into E1 and into E2 of the
extracted ``pnp_array_W3p40L3p40`` and prints the difference of the two
emitter voltages as a share of kT/q ln 8. The row ``pnp_dvbe`` of
``signoff/refbias.toml`` holds that share between 0.98 and 1.04 at every
corner. The figures below are from ``signoff sim signoff/refbias.toml pnp``
on the extracted netlist.

.. list-table:: Delta-VBE at 1.5 uA per emitter
   :header-rows: 1

   * - Corner
     - Delta-VBE
     - kT/q ln 8
     - Share
     - VBE of Q1
   * - tt, 27 C
     - 54.43 mV
     - 53.78 mV
     - 1.012
     - 690 mV
   * - ss, -40 C
     - 42.27 mV
     - 41.78 mV
     - 1.012
     - 816 mV
   * - ff, 125 C
     - 72.30 mV
     - 71.35 mV
     - 1.013
     - 493 mV

The hand figure kT/q ln 8 is 25.86 mV times 2.079 at 27 C. With the array
drawn as 1:4 (the fault ``pnp_ratio_1to4_dvbe`` of ``signoff run``), the
share falls to 0.674 to 0.676 over the three corners, close to
ln 4 / ln 8 = 0.667.

Device sizes from the mismatch model
------------------------------------

The input pair of the error amplifier and the core mirror M1 to M5 are sized
from the PDK's own mismatch model, and the TC and corner spread of the core's
resistor unit are taken from its model. You rerun the study with
``python3 benches/study/run.py`` and ``python3 benches/study/summary.py``.
The first writes one deck a run into ``build/study/RUN.sp``, runs at most
three ngspice processes at a time with one thread each, and records the
command of every run in ``benches/study/results/STUDY_commands.txt``. The
second computes the figures below into ``benches/study/results/summary.json``.
Each figure names its run.

Each Monte Carlo is 40 separate ngspice runs of the ``tt_mm`` section at 27 C
and 1.8 V, with ``.options seed=N`` for N from 1 to 40 (runs ``..._mm01`` to
``..._mm40``). Only the PDK's mismatch is drawn, and every unit draws its own
VT shift. The 40 offsets of every size are all distinct. Note that a seed
gives the same normalised draws at every size of four units, so those sizes
are compared on equal draws.

The pair testbench (``benches/study/pair_offset.cir``) feeds the common
source from an ideal 1 uA tail, holds both drains at 0.35 V, the voltage of
the weak-inversion nfet loads, and ties every body to the common source. Gate
A sits at VBE1 (0.69 V at 27 C, 0.80 V at -40 C, 0.48 V at 125 C). A
behavioural source drives gate B with a gain of 1e9 V/A on the difference of
the drain currents, so the offset is the gate difference at equal currents
and no gm enters it. The mirror testbench (``benches/study/mirror_match.cir``)
places M1 to M5 with two units each, holds every drain 1.0 V below the supply
and sets 1.5 uA in M1 through a loop on the common gate. Its figure is
(I_k - I_1)/I_1.

The hand figure is Pelgrom's. The PDK draws one mismatch term for these
devices, the VT shift ``delvto``, with a sigma of A / sqrt(W L) for each unit
(A = 10.89 mV um for ``pfet_01v8_lvt`` and 5.856 mV um for ``pfet_01v8``, in
the PDK's global model parameters). Its oxide and mobility terms are
commented out, so there is no beta term. Between two devices of N units,
sigma(VT) = A sqrt(2 / (N W L)), which is the offset sigma of the pair. The
mirror's current sigma is gm/Id times that, with gm/Id from the tt run at
27 C (16.7/V).

.. list-table:: Input pair offset, 40 samples, tt, 27 C
   :header-rows: 1

   * - Unit, units a device
     - Runs
     - Sigma
     - Hand
     - \|VGS\| at tt 27 C, ss -40 C, ff 125 C
   * - W 10, L 4, 8 (the layout of ``input_pair_lvt_amp``)
     - ``pair_W10L4x8_mm01`` to ``mm40``
     - 0.917 mV
     - 0.861 mV
     - 0.396, 0.616, 0.127 V
   * - W 20, L 4, 4
     - ``pair_W20L4_mm01`` to ``mm40``
     - 0.869 mV
     - 0.861 mV
     - 0.396, 0.616, 0.127 V
   * - W 15, L 5, 4
     - ``pair_W15L5_mm01`` to ``mm40``
     - 0.893 mV
     - 0.889 mV
     - 0.429, 0.646, 0.164 V
   * - W 10, L 8, 4
     - ``pair_W10L8_mm01`` to ``mm40``
     - 0.853 mV
     - 0.861 mV
     - 0.489, 0.698, 0.232 V

The operating points come from the runs ``pair_SIZE_tt27``, ``_ssm40`` and
``_ff125``. The amplifier's budget for pair and loads together is an offset
sigma of 1.3 mV (DR2 of the design review). A device of W 80 um and L 4 um
(device W/L of 20) was chosen. It needs 0.62 V of \|VGS\| at ss, -40 C, where
the architecture allows about 0.64 V, and it stays in weak inversion. Drawn
as eight units of W 10, L 4 it gave 0.917 mV, which leaves 0.92 mV to the
nfet loads. That is 0.017 mV over the 0.9 mV share that the study set for the
pair, and 6% over the hand figure, inside the 11% standard error of a sigma
from 40 samples. W 15, L 5 misses the \|VGS\| limit by 6 mV, and W 10, L 8 by
58 mV. Whether pair and loads together meet 1.3 mV waits for the nfet loads
and the amplifier's own Monte Carlo.

.. list-table:: Core mirror current mismatch, 40 samples, tt, 27 C
   :header-rows: 1

   * - Unit, two units a device
     - Runs
     - Sigma of (I_k - I_1)/I_1
     - Hand
     - \|VSG\| at tt 1.8 V, ss -40 C 1.62 V, ff 125 C 1.98 V
     - gds/Id, worst
   * - W 24, L 4 (``mirror_p_core``)
     - ``mirror_W24L4_mm01`` to ``mm40``
     - 1.07%
     - 1.00%
     - 1.050, 1.177, 0.868 V
     - 0.0087/V
   * - W 16, L 4
     - ``mirror_W16L4_mm01`` to ``mm40``
     - 1.25%
     - 1.17%
     - 1.073, 1.195, 0.897 V
     - 0.0082/V
   * - W 10, L 4
     - ``mirror_W10L4_mm01`` to ``mm40``
     - 1.47%
     - 1.37%
     - 1.102, 1.218, 0.932 V
     - 0.0077/V

The mirror sigma is the root mean square over M2 to M5. For W 24, L 4 the
four are 0.85%, 1.00%, 1.21% and 1.17%. The output conductance stays under a
fifth of its limit of 0.05/V. No size reaches the \|VSG\| of about 1.1 V at
ss, -40 C and 1.62 V that the amplifier's output swing assumes. At 1.5 uA
the pfet_01v8 is close to weak inversion there, and \|VSG\| falls by only
about 0.1 V a decade of width. With W 24, L 4 the amplifier output must
reach 0.44 V at a 1.62 V supply, not 0.5 V.

The mirror has no mismatch budget yet. Note that M3 turns its current into
VREF directly, so 1.07% gives about 5.9 mV of VREF sigma at 0.55 V. Added in
quadrature to the 11.7 mV that the amplifier budget allows (1.3 mV times an
error gain of 9), that is 13.1 mV, over the 12 mV that keeps every one of 40
untrimmed samples inside 0.50 to 0.60 V. This is a hand estimate and was not
simulated in the core. It is DR23 of the project's design review table.

Load pair mismatch
------------------

A current mismatch between the two load diodes shifts the amplifier's input
offset by sigma(dI/I) divided by the gm/Id of the input pair. The pair as
drawn in ``input_pair_lvt_amp`` gives an offset sigma of 0.917 mV (runs
``pair_W10L4x8_mm01`` to ``mm40``) and a gm/Id of 18.4/V at tt, 27 C (run
``pair_W10L4x8_tt27``). Of the amplifier's budget of 1.3 mV (DR2 of the
design review) that leaves sqrt(1.3^2 - 0.917^2) = 0.921 mV to the loads.

The testbench (``benches/study/load_match.cir``) holds the drains and gates
of both diodes at one voltage and moves that voltage until the first diode
carries 0.5 uA. Both diodes then see the same VGS, so the figure is the
current mismatch (I2 - I1)/I1. Feeding both diodes the same current would
show no mismatch in the currents. Every unit has its own gate on its own
drain and its source and body on ground. ``python3 benches/study/run.py load``
writes the decks (runs ``load_SIZE_tt27``, ``_ssm40``, ``_ff125`` and
``_mm01`` to ``_mm40``) and records their commands in
``benches/study/results/load_commands.txt``. The Monte Carlo is run as in the
other studies, with the ``tt_mm`` section at 27 C and ``.options seed=N``
for N from 1 to 40. ``python3 benches/study/summary.py`` writes the figures
below into ``benches/study/results/summary.json``.

The hand figure is Pelgrom's. The PDK draws one mismatch term for the
nfet_01v8, a VT shift with a sigma of A / sqrt(W L) for each unit, where
A = 3.356 mV um (``sw_mm_vth0_sky130_fd_pr__nfet_01v8`` in the PDK's global
model parameters). The current sigma between two devices of N units is
gm/Id times A sqrt(2 / (N W L)), with the load's gm/Id from its tt run. Note
that the PDK scales the nfet's draw by a factor of its W and L, which is
0.998 at W 10, L 4 and 1.043 at W 5, L 2. The hand figure leaves it out.

.. list-table:: Load pair current mismatch, 40 samples, tt, 27 C, 0.5 uA
   :header-rows: 1

   * - Unit, units a device (device W/L)
     - Runs
     - Sigma of (I2 - I1)/I1
     - Hand
     - Input offset sigma, simulated and hand
     - VGS at tt 27 C, ss -40 C, ff 125 C
   * - W 10, L 4, 8 (20), the layout of ``mirror_n_load``
     - ``load_W10L4x8_mm01`` to ``mm40``
     - 0.70%
     - 0.64%
     - 0.381 mV, 0.350 mV
     - 0.448, 0.532, 0.334 V
   * - W 10, L 4, 4 (10)
     - ``load_W10L4_mm01`` to ``mm40``
     - 1.06%
     - 0.89%
     - 0.575 mV, 0.485 mV
     - 0.477, 0.555, 0.371 V
   * - W 10, L 2, 4 (20)
     - ``load_W10L2_mm01`` to ``mm40``
     - 1.54%
     - 1.28%
     - 0.838 mV, 0.696 mV
     - 0.460, 0.547, 0.343 V
   * - W 5, L 2, 4 (10)
     - ``load_W5L2_mm01`` to ``mm40``
     - 2.19%
     - 1.77%
     - 1.188 mV, 0.960 mV
     - 0.494, 0.576, 0.383 V

The load's gm/Id is 24.3/V at tt, 27 C for W 10, L 4, 8 (run
``load_W10L4x8_tt27``) and between 23.6 and 24.1/V for the other sizes. All
40 samples of every size are distinct.

W 10, L 4 with eight units a device was chosen. Its input offset sigma of
0.381 mV is 41% of the 0.921 mV that the loads can take, and with the pair's
0.917 mV it gives 0.993 mV for the amplifier, against the 1.3 mV budget.
The simulated sigma is 9% over the hand figure, inside the 11% standard
error of a sigma from 40 samples. The three sizes of four units share their
draws, and on those draws the VT of the first unit has a sample sigma 14%
over A / sqrt(W L) (0.605 against 0.531 mV at W 10, L 4), which is most of
their 19 to 24% excess. W 5, L 2 misses the share, and W 10, L 2 keeps it
with 9% to spare.

At ff, 125 C the chosen loads need 0.334 V of VGS at 0.5 uA. The pair's
source sits at 0.607 V there in run ``pair_W10L4x8_ff125`` (0.48 V of VBE1
and 0.127 V of \|VGS\|), which leaves the pair 0.273 V between source and
drain. From the 0.69 V source that the section Error amplifier of the
cliprim architecture assumes, it would be 0.356 V. Both are below the 0.38 V
that the same section expects with weak-inversion loads, while the chosen size leaves 37 mV more than a device
W/L of 10. The loads sit at about 24/V of gm/Id at tt, which is moderate
inversion. Whether 0.273 V keeps the pair saturated at ff, 125 C is for the
amplifier's own operating point bench (DR11 of the design review) to show,
and it was not simulated here.

Resistor TC and corners
-----------------------

The resistor figures come from one core unit of
``sky130_fd_pr__res_xhigh_po_1p41`` (l = 5.3 um) fed with 1 uA, stepped to
-40, 27 and 125 C in one run of each section of the combined library, which
sign-off uses (runs ``res_tt``, ``res_hh``, ``res_hl``, ``res_ll`` and
``res_lh``, deck ``benches/study/res_tc.cir``). In the combined library the sections ``hh``
and ``hl`` read the high resistor parameters and ``ll`` and ``lh`` the low
ones, and the five transistor corners keep the nominal resistor.

.. list-table:: res_xhigh_po_1p41, l = 5.3 um
   :header-rows: 1

   * - Figure
     - Simulated
     - Hand, model as simulated
     - Hand, model TC applied
     - Design review (DR8)
   * - R at 27 C, tt
     - 7877 ohm
     - 7877 ohm
     - 7839 ohm
     - about 8 k
   * - R(-40 C)/R(27 C)
     - 0.9996
     - 0.9995
     - 1.174
     - 1.107
   * - R(125 C)/R(27 C)
     - 0.9970
     - 0.9970
     - 0.785
     - 0.885
   * - Box TC, (R(125) - R(-40))/(R(27) 165 K)
     - -15.3 ppm/K
     - -15.3 ppm/K
     - -2361 ppm/K
     - about -1330 ppm/K
   * - (R high - R low)/R typical at 27 C
     - 29.9%
     - 29.9%
     -
     - about 2.9%

The hand figures use the model's own equations. The body is 2000 ohm/sq
times (l - 0.0592)/(w - 0.056), and each head is 188.2/(w - 0.056 + 1.41)
ohm, both at tnom = 25 C. The body's model carries tc1 = -1.47e-3 - 5e-7 rs,
which is -2.47e-3/K at rs = 2000 ohm/sq, and tc2 = 2.7e-6/K^2. The heads
carry tc1 = -4.3e-4/K and tc2 = -1.3e-5/K^2. The res corners set rs to 2300
and 1700 ohm/sq.

With the combined models the simulated TC is near zero, because ngspice
does not apply the body's TC there. The combined models write the body as a
resistor whose value is an expression of its own voltage (its voltage
coefficient), with tc1 and tc2 in a ``.model``, and ngspice 45 does not
apply the TC of a ``.model`` to such a resistor. Only the heads, about 2% of
the unit, then follow temperature, and the hand figure with the head TC
alone matches the simulation within 0.01%. The model's own coefficients
give -2361 ppm/K.

ngspice does apply a TC that is written on the instance line of such a
resistor. The control deck ``benches/study/behavioural_tc.sp`` (run
``res_behavioural``, 1 uA into each of three 7741 ohm resistors) shows both
cases. A plain resistor with a ``.model`` TC gives -2387 ppm/K, the same
``.model`` on an expression of the resistor's own voltage gives 0, and the
same expression with tc1 and tc2 on its instance line gives -2386 ppm/K,
taken from the circuit's tnom of 27 C.

The kit's older ngspice models (``libs.tech/ngspice``) write the body in
that last way, with tc1 = -1.47e-3/K and tc2 = 2.7e-6/K^2 on the instance
line and one head of 232 ohm without TC. ngspice applies that TC, and the
same unit gives 8582, 7750 and 6862 ohm at -40, 27 and 125 C
(run ``unit_older_tt_typical`` of ``python3 -m cliprim.sizing --units``),
which is -1345 ppm/K. The hand figure from
the older model's coefficients agrees within 0.01%. The review's
-1330 ppm/K is therefore the TC of the older models, and not the
-2361 ppm/K that the combined models state. The older models move the unit
by 5.2% between res high and low at 27 C (7953 and 7547 ohm, runs
``unit_older_tt_high`` and ``unit_older_tt_low``), where the combined models
move it by 29.9%, because their sheet resistance moves by 300 of
2000 ohm/sq each way. Neither set gives the review's 2.9%. The combined
spread enters the bias outputs and the start-up threshold, whose windows
were worked out with 2.9%, and it is DR24 of the project's design review
table (``brief:study:res_corner_spread``).

Note therefore that a simulation with the combined models, sign-off
included, sees a unit that hardly moves with temperature although its model
states about -2400 ppm/K, while the older models give about -1350 ppm/K.
VREF rests on resistor ratios and hardly depends on the model set, but the
branch current, the supply current, the bias outputs, the start-up
threshold and the curvature fit follow R(T). The sizing script therefore
writes the expected branch current for each model set (Sizing, section Model
sets). This is DR22 of the project's design review table, and the
rows ``brief:tool:res_tc`` and ``brief:study:model_set`` of
``signoff/pending`` hold it open.

``tests/test_res_models.py`` runs the unit with each model set from -40 to
125 C, one ngspice run a set, and holds R(-40 C)/R(125 C) within 2% of the
hand figure from the coefficients that the kit's files state, 1.2506 with
the older models and 1.0025 with the combined ones. It also checks that the
kit's files still hold those coefficients where the hand figure expects
them, holds the 2% limit just inside and just past on either side, runs the
older res corners against the 5.2% spread, and must fail on a missing or
garbled model library.

``tests/test_mismatch.py`` holds every hand function to a known case, the
sample statistics to samples of known sigma, each limit to a figure just
inside and just past it, every choice of a worst figure to both orders, and
the output reader to missing and garbled ngspice output, which must raise
``MeasurementError``. It makes one ngspice run, the resistor unit at 27 C
against its hand figure. The operating-point figures (\|VGS\|, \|VSG\| and
gds/Id) are read from ngspice and have no hand figure.

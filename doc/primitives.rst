Primitives
==========

Every primitive is a Python module in ``cliprim/primitives`` that draws one
cell. You call its ``build`` function with an output folder, and it writes the
Magic Tcl of the cell, runs it in Magic, and writes the netlist, the port list
and the matching record beside the layout. ``python3 -m cliprim.build`` does
this for every library cell.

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

``guard_ring.draw_ptap(layout, box, net)`` draws a closed p-tap ring of
0.41 um around a box, with tap, li1 and metal1 on every side, and labels its
metal1 with the net. It returns the ring's record, which the PNP array keeps
in its own. The library cell ``guard_ring_ptap`` holds the ring around one
diode-connected W0p68L0p68 PNP. A ring alone contains no device, and
signoff's LVS refuses a schematic without one.

Matching check
--------------

``python3 -m cliprim.matching build/CELL`` holds a layout to its record. It
loads ``CELL.mag`` in Magic, flattens and extracts it, and reads the flat GDS
with KLayout. Each extracted PNP is placed at the centre of its n-well, and
its emitter net tells which device it belongs to.

.. list-table:: Properties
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

A missing or unreadable record or layout, an extraction line that cannot be
read, or a Magic failure stops the check with ``MATCH ERROR`` and exit 2.
Failing properties give ``MATCH FAIL`` and exit 1.

Four planted faults in ``tests/faults`` are applied by ``signoff run`` to a
copy of the project, and each must make the check fail.

.. list-table:: Planted faults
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

Sizing
======

The reference core is sized from the PDK's own PNP model. ``python3 -m
cliprim.sizing`` fits equation (6) of the 1 V paper (Curvature-Compensated
BiCMOS Bandgap with 1-V Supply Voltage, Section V) to ngspice runs of
``sky130_fd_pr__pnp_05v5_W3p40L3p40`` at the currents that the core gives Q1
and Q3, solves equations (4) and (11) together for R1 to R4, and writes the
generated parameter file ``sizing/bgr.toml``. That file holds the resistors
in units, the nominal trim code and the expected branch current at every
corner, temperature and code. The same command writes ``sizing/bgr.param``,
a SPICE include with the same units, and ``benches/study/core_ideal.cir``,
the core with an ideal amplifier. All three files start with a line that
names ``cliprim.sizing`` as their generator, and you regenerate them rather
than edit them. A run takes about 90 s with one ngspice process at a time
(87 s for the run that wrote today's file).

Every resistor is a whole number of one ``sky130_fd_pr__res_xhigh_po_1p41``
unit of l = 5.3 um, one instance a unit. The core is the one of the
architecture: Q1 is one W3p40L3p40 unit, Q2 eight, Q3 one, every PNP diode
connected with base and collector on VSS. R2a and R2b run from A and B to
VSS, R1 from B to the Q2 emitters, R4a and R4b from A and B to the Q3
emitter, M4 feeds Q3 the branch current, and R3 turns the third mirror
current into VREF.

Fit
---

The fit deck feeds Q1 the PTAT current VT ln 8 / R1, where R1 is a string of
kit units, and feeds the eight units of Q2 the same current, which gives the
share of the real delta-VBE in VT ln 8. Q3 gets the branch current VREF / R3
through a string of kit units, and R4a and R4b, strings of kit units, join a
copy of node A to the Q3 emitter, so that Q3 carries the branch current less
both R4 currents, as in the core. One ``dc temp -40 125 5`` run gives 34
points. Equation (6) is fitted by least squares with VG0, VBE(T0) and the
coefficient c = eta - x free, at T0 = 300 K. The exponent x of each current
is the slope of ln I over ln T, and eta = c + x.

.. list-table:: Fit at tt, ``python3 -m cliprim.sizing``
   :header-rows: 1

   * - Figure
     - Q1
     - Q3
   * - VG0
     - 1.1110 V
     - 1.1212 V
   * - eta
     - 5.563
     - 5.184
   * - c = eta - x
     - 4.559
     - 5.003
   * - x
     - 1.005
     - 0.181
   * - VBE at 300 K
     - 0.6699 V
     - 0.6834 V
   * - dVBE/dT at 300 K
     - -1.863 mV/K
     - -1.890 mV/K
   * - rms residual
     - 2.3 uV
     - 9.3 uV

The delta-VBE of Q1 and Q2 is 1.0123 times VT ln 8. The hand figure for the
slope of Q1 follows from the Gummel-Poon model with the kit's EG = 1.125 V
and XTI = 5, dVBE/dT = (VBE - EG)/T - (XTI - x) k/q, which gives
-1.861 mV/K at the fitted VBE and x. ``python3 -m pytest
tests/test_sizing.py`` holds the fit to that figure within 2%, and holds the
fitted VBE of Q1 at 80 C to a separate operating point of Q1 at the same
current within 50 uV (it agrees to 1 uV).

Solving equations (4) and (11)
------------------------------

The branch current is I = dVBE / R1 + VBE1 / R2 + (VBE1 - VBE3) / R4. With
both VBE in the form of equation (6), its T ln T term vanishes for
R2 / R4 = c1 / (c3 - c1), its T term for the R2 / R1 that cancels the
remaining slope, and its constant then sets R2 for 1.5 uA. R3 is
VREF / I. With the ideal currents of the paper (x = 1 for Q1 and 0 for Q3),
this is equation (11), R4 = R2 / (eta - 1).

In this core the R4 currents leave the Q3 emitter, so the current of Q3
depends on R4 itself and bends with temperature (x = 0.18). A smaller R4
then bends it more and asks for a smaller R4 again, so equation (11) has no
fixed point here. The script therefore takes R1 from the equations, rounds
it, and steps R4 over whole units from half to one and a half times the
value of equation (11). For each R4 it finds the R2 of least box drift on
the fitted model, in which each VBE is moved from its fit current to its
core current by VT ln of the ratio, Q3 included. The R4 of least drift is
kept. The fit deck is run again at the new units until the units stand
still, which took two runs.

.. list-table:: Resistors, ``python3 -m cliprim.sizing``
   :header-rows: 1

   * - Resistor
     - Units
     - Ohms at tt, 27 C
     - Equations (4) and (11), units
   * - R1
     - 10
     - 78.8 k
     - 9.75
   * - R2a, R2b at code 15
     - 91 (75 fixed and 16 of the trim segments)
     - 716.7 k
     - 85.2
   * - R3
     - 48
     - 378.1 k
     - 
   * - R4a, R4b
     - 11
     - 86.6 k
     - 8.31

The unit is 7876 ohm at tt and 27 C, measured in the R3 string at its own
bias. The last column is the solution of the equations at the final fit,
before rounding and before R4 is stepped. Over R4 = 4 to 13 units the least
model drift runs 10.5, 8.2, 6.5, 5.4, 4.7, 4.2, 4.0, 4.0, 4.1 and
4.3 ppm/K, at the best R2 for each, so the choice is flat from 9 to 13
units.

Note that R4 at R2 / 8.3 is well below the R2 / 4.1 of the architecture.
The error gain R3 (1/R1 + 1/R2 + 1/R4) becomes 9.7 instead of about 9, which
raises the offset and noise shares of the amplifier and of R4 in the same
ratio.

Trim code
---------

Each of R2a and R2b ends at VSS in five segments of 1, 2, 4, 8 and 16 units,
and a set TRIM bit shorts its segment. R2 is therefore 75 units plus the
units of the open segments, 106 units at code 0 and 75 at code 31. A higher
code raises the branch current.

The nominal code is the tt optimum, the code whose VREF(T) from the fitted
model has the least box drift. It is code 15, with 91 units of R2.

.. list-table:: VREF at tt from the fitted model, code 15, ``python3 -m cliprim.sizing``
   :header-rows: 1

   * - Figure
     - Value
   * - VREF at 27 C
     - 0.5558 V
   * - VREF at -40 C and 125 C
     - 0.5551 V and 0.5559 V
   * - Highest VREF
     - 0.5559 V at 85 C
   * - Box drift, -40 to 125 C
     - 9.4 ppm/K

R3 was rounded from 47.5 to 48 units, which puts VREF 1% above 0.55 V.

Corners
-------

The MOS corners are the library sections ``tt``, ``ss``, ``ff``, ``sf`` and
``fs`` of ``sky130.lib.spice``. The sections ``hh``, ``hl``, ``ll`` and
``lh`` carry the res corners but keep the tt transistors, so a corner with
both is put together from the files that the sections include. You include
the section's transistor parameters, the res and cap parameters of the
corner, the six model files, the transistor corner files and the rescap
files of the corner, with the five Monte Carlo switches set to their section
values:

.. code-block:: none

   .param MC_MM_SWITCH=0
   .param MC_PR_SWITCH=0
   .param corner_factor=1
   .param process_mc_factor=1
   .param mismatch_factor=1
   .include continuous/parameters_fet_ss.spice
   .include continuous/parameters_res_high.spice
   .include continuous/parameters_cap_high.spice
   .include continuous/models_global.spice
   .include continuous/models_fet.spice
   .include continuous/models_bjt.spice
   .include continuous/models_diodes.spice
   .include continuous/models_resistors.spice
   .include continuous/models_capacitors.spice
   .include corners/ss.spice
   .include corners/ss/specialized_cells.spice
   .include rescap/res_high__cap_high.spice
   .include rescap/res_high__cap_high__lin.spice

The paths are relative to the library's ``combined`` folder. This is the
order in which ``signoff sim`` writes its runs for a corner with res and cap
set. The tt corner uses ``.lib sky130.lib.spice tt``. The PNP model reads
transistor-corner parameters, so the fit is repeated at every corner.

.. list-table:: Corners of the parameter file
   :header-rows: 1

   * - Corner
     - Section
     - Res and cap
     - Temperature
     - Supply
   * - tt
     - tt
     - typical
     - 27 C
     - 1.80 V
   * - ss_cold
     - ss
     - high
     - -40 C
     - 1.62 V
   * - ff_hot
     - ff
     - low
     - 125 C
     - 1.98 V
   * - sf_cold (crossing)
     - sf
     - high
     - -40 C
     - 1.98 V
   * - fs_hot (crossing)
     - fs
     - low
     - 125 C
     - 1.62 V

Expected branch current
-----------------------

The expected branch current comes from the fit. For each corner the fit deck
is run at the final units, and the current of the core is worked out at
every code and at every temperature that a testbench uses (-40 to 125 C in
steps of 5 K, and 27 C), with each VBE moved to its core current as above.
The ideal core has no supply dependence, so one table serves both supplies
of a corner. The corner's temperature and supply in the table name the
corner only, and a bench looks up the temperature that it simulates.

The second way is the core itself with its loop open. Equal ideal currents
are fed into A, B and the Q3 emitter, swept from 0.8 to 2.4 uA in 10 nA
steps, and the current at which A equals B is the current that an ideal
amplifier would hold. At tt, at codes 0, 15 and 31 and at -40, 27 and 125 C,
the fit and the open-loop core agree within 0.065%, and the script fails
when they differ by more than 2%. The open-loop form is used because the
closed loop with an ideal amplifier and the kit's resistor strings did not
converge in ngspice from the ``.nodeset`` starts that were tried. Its
operating points came from ngspice's transient fallback, scattered by about
0.5%, and fell into the false state during temperature sweeps.

.. list-table:: Expected branch current in uA, ``python3 -m cliprim.sizing``
   :header-rows: 1

   * - Corner
     - Code 0 at -40, 27, 125 C
     - Code 15 at -40, 27, 125 C
     - Code 31 at -40, 27, 125 C
   * - tt
     - 1.333, 1.357, 1.395
     - 1.469, 1.470, 1.475
     - 1.676, 1.641, 1.595
   * - ss_cold
     - 1.160, 1.182, 1.214
     - 1.279, 1.280, 1.284
     - 1.459, 1.429, 1.389
   * - ff_hot
     - 1.566, 1.595, 1.639
     - 1.726, 1.727, 1.733
     - 1.969, 1.928, 1.874
   * - sf_cold
     - 1.158, 1.179, 1.212
     - 1.275, 1.277, 1.281
     - 1.455, 1.425, 1.386
   * - fs_hot
     - 1.568, 1.597, 1.641
     - 1.728, 1.729, 1.734
     - 1.972, 1.931, 1.876

The res corners move the current by the 15% of the sheet resistance. At the
same res corner, the transistor corner moves it by under 0.3% through the
PNP (ss_cold against sf_cold, ff_hot against fs_hot). At tt and -40 C the
two ends of the code range differ by 26%, so the window must be taken at the
bench's own code.

Operating-point window
----------------------

``cliprim.window.in_window(corner, temperature, code, current, a_minus_b,
models="combined")`` holds a bench's branch current within 10% of the value
in the parameter file for that corner, temperature and code, taken from the
table of the model set that the bench runs (``expected_ua`` for the combined
models, ``expected_ua_older`` for the older ones). It also holds V(A) - V(B)
within 10 mV, and returns the verdict with the ratio to the sizing value.
``cliprim.window.in_offset_window`` holds the current at no less than 70%,
for the start-up runs with plus and minus 3 sigma of amplifier offset. A DC
bench's post script calls one of them, or runs the command

.. code-block:: none

   python3 -m cliprim.window --corner ss_cold --temp -40 --code 15 --current 1.27e-6 --a-minus-b 0 --models combined

which prints ``op_ratio = N`` and exits 0 inside the window and 1 outside
it. A corner, temperature or code without a table entry, an unknown model
set, or a missing or unreadable parameter file, raises ``WindowError`` and
exits 2.

The study deck ``benches/study/core_false_state.cir``, included after the
models and ``core_ideal.cir``, holds the ideal-amplifier core (a voltage
source holding B at A, and current-controlled sources copying the current
into B to A, VREF and Q3) at a ``.nodeset`` near zero. ngspice settles there
at 29 fA with A and B at 31 nV, and the window refuses it.
``tests/test_window.py`` runs that deck, and checks the window just inside
and just past 10% and 70% at codes 0 and 31.

The current alone does not show that the loop regulates. An amplifier held
at a rail can leave the branch current near its sizing value by chance, with
A and B tens of millivolts apart, so the window also fails a point whose
A - B exceeds 10 mV in either sense. That is about twelve times the
amplifier's offset sigma of 0.81 mV (Error amplifier, section Input offset)
and four times the 3-sigma offset that the start-up runs insert.
``tests/test_window.py`` holds the limit 10 uV inside and past it in both
senses, and fails a point at the intended current with A - B of 35 mV at
tt, ss_cold and ff_hot.

Drift and trim search
---------------------

``cliprim.drift.box_drift`` gives the box drift of a VREF(T) table as
(max - min) / mean / (Tmax - Tmin) x 1e6 ppm/K. The mean is taken over the
table's own temperatures, so the figure needs no 27 C point. The trim bench
gives ``cliprim.drift`` a table with the columns ``vdd``, ``code``, ``temp``
and ``vref`` for every code at 1.62 V and 1.98 V. ``choose_code`` picks the
one code whose worse drift of the two supplies is least, a tie going to the
lower code, and ``python3 -m cliprim.drift TABLE --vdd 1.62`` prints
``code``, ``vref`` at every temperature and ``drift_ppm`` for that code at
the row's supply. A table where a supply lacks a code, a code lacks a
temperature, or a field is not a number stops with ``DriftError`` and
exit 2. The limit is 30 ppm/K.

Model sets
----------

The PDK carries two sets of models for ngspice, the combined library
(``libs.tech/combined``) that sign-off uses and the older library
(``libs.tech/ngspice``). They differ in the TC of the ``res_xhigh_po`` body.
Both write the body as a resistor whose value is an expression of its own
voltage. The combined models put its TC in a ``.model``, which ngspice 45
drops for such a resistor, so only the heads follow temperature and the unit
moves by -15 ppm/K. The older models put tc1 = -1.47e-3/K and
tc2 = 2.7e-6/K^2 on the instance line, which ngspice applies, so the unit
moves by -1345 ppm/K (Primitives, section Resistor TC and corners). The
older models also move the unit by 5.2% between res high and low, where the
combined models move it by 29.9%.

The sizing is made once, with the combined models. The script then runs the
fit deck again at every corner with the older models, at the same whole
units, and writes the expected branch current of that set to the tables
``[expected_ua_older.CORNER]``, in the same layout as
``[expected_ua.CORNER]``. The units, the nominal code and every figure of
the combined set stay as they are. A corner of the older set is composed
from the files that the older library's own sections include, with its
Monte Carlo switches at 0:

.. code-block:: none

   .param mc_mm_switch=0
   .param mc_pr_switch=0
   .include corners/ss.spice
   .include r+c/res_high__cap_high.spice
   .include r+c/res_high__cap_high__lin.spice
   .include corners/ss/specialized_cells.spice

The paths are relative to the older library's ``ngspice`` folder. The tt
corner uses ``res_typical__cap_typical``, which gives the same files as the
library's ``tt`` section. You name the set with the ``models`` argument
(``combined`` or ``older``) of ``library_path`` and ``corner_header``, and
``--older-library`` gives the script another older library. With the
older models the open-loop core at tt agrees with the fit within 0.061% at
codes 0, 15 and 31 and at -40, 27 and 125 C, under the same 2% limit.

``python3 -m cliprim.sizing --units`` runs only the resistor unit with each
set at each res corner (runs ``unit_SET_tt_RES``), prints it against its
hand figure and writes nothing. It exits 1 when R(-40 C)/R(125 C) misses the
hand figure by more than 2%.

.. list-table:: Expected branch current with the older models in uA, ``python3 -m cliprim.sizing``
   :header-rows: 1

   * - Corner
     - Code 0 at -40, 27, 125 C
     - Code 15 at -40, 27, 125 C
     - Code 31 at -40, 27, 125 C
     - Older over combined at code 15
   * - tt
     - 1.221, 1.380, 1.602
     - 1.346, 1.494, 1.694
     - 1.535, 1.669, 1.833
     - 0.916, 1.017, 1.149
   * - ss_cold
     - 1.193, 1.348, 1.565
     - 1.315, 1.460, 1.655
     - 1.500, 1.631, 1.793
     - 1.028, 1.141, 1.290
   * - ff_hot
     - 1.250, 1.413, 1.641
     - 1.377, 1.530, 1.735
     - 1.570, 1.707, 1.877
     - 0.798, 0.886, 1.001
   * - sf_cold
     - 1.191, 1.344, 1.557
     - 1.312, 1.456, 1.647
     - 1.497, 1.625, 1.782
     - 1.029, 1.140, 1.285
   * - fs_hot
     - 1.253, 1.418, 1.649
     - 1.381, 1.535, 1.744
     - 1.575, 1.714, 1.887
     - 0.799, 0.888, 1.005

Over every code and temperature the two sets differ by a factor of 0.797
(ff_hot, -40 C) to 1.291 (ss_cold, 125 C). That is more than the 10% of
the operating-point window, so a bench is judged against the table of the
set that it runs, and the window is never widened to cover both. With the
older models the current rises with temperature at every code, because
every resistor carries the body TC, and the res corners move it by only
about 5%.

The script also applies the body TC that the combined models state
(tc1 = -2.47e-3/K, tc2 = 2.7e-6/K^2 at 25 C, heads as simulated) to every
resistor of the fitted model. The figures below are a calculation, not a
simulation, from ``python3 -m cliprim.sizing``.

.. list-table:: Fitted model with and without the body TC of the combined models
   :header-rows: 1

   * - Figure
     - As simulated
     - Body TC applied
   * - Unit R(-40 C)/R(27 C), R(125 C)/R(27 C)
     - 0.9996, 0.9970 (fit deck, R3 string)
     - 1.174, 0.785
   * - Branch current at code 15, -40, 27, 125 C
     - 1.469, 1.470, 1.475 uA
     - 1.253, 1.477, 1.894 uA
   * - Box drift at code 15
     - 9.4 ppm/K
     - 64 ppm/K
   * - Code of least drift, and its drift
     - 15, 9.4 ppm/K
     - 19, 9.1 ppm/K
   * - R4 of least drift at R1 = 10 units
     - 11 units
     - 6 units

With that TC the code range still holds the optimum, but R4 would have to be
about half. If a later ngspice applies the body TC of the combined models,
you must run ``python3 -m cliprim.sizing`` again before any bench judges its
operating point.

Tests
-----

``python3 -m pytest tests/test_sizing.py tests/test_drift.py
tests/test_window.py`` makes four short ngspice runs: the fit deck, Q1 alone
at 80 C, a garbled model library, and the false state. A model library
that does not exist, combined or older, stops the script with
``SIZING ERROR`` and exit 2 before any run, and the garbled one stops it at
ngspice's error, in both cases before any file is written. Equation (11) is
checked on synthetic fits with the paper's ideal currents, where R4 must be
R2 / (eta - 1), and the box drift against a hand figure of three points,
(0.552 - 0.550) / 0.551 / 165 K = 22.0 ppm/K. The older corner's model lines
are held to the files of the older library's ``tt`` section.

``tests/test_res_models.py`` runs the unit with each model set and holds a
point of each set inside its own window and outside the other's, at ss_cold,
125 C and at ff_hot, -40 C, read from the committed parameter file.

Reference core
--------------

The core ``bgr_core`` is the current-mode bandgap of the reference without
its amplifier and start-up. The pfet mirror ``mirror_p_core`` feeds node A
(emitter of Q1), node B (top of R1, whose other end is the emitters of Q2),
VREF through R3, the emitter of Q3, and the output IOUT. R2a and R2b tie A
and B to VSS through their trim networks, and R4a and R4b tie A and B to the
emitter of Q3. An amplifier outside the core drives the mirror gate G so
that A equals B. Every device of ``bgr_core`` is an instance of a library
cell, and the core holds no ideal element.

.. list-table:: Ports of ``bgr_core``
   :header-rows: 1

   * - Port
     - Direction
     - Net
   * - A
     - inout
     - emitter of Q1, drain of M1, top of R2a and R4a
   * - B
     - inout
     - top of R1, drain of M2, top of R2b and R4b
   * - G
     - inout
     - gate of the mirror M1 to M5
   * - VREF
     - output
     - drain of M3, top of R3
   * - IOUT
     - output
     - drain of M5, one branch current
   * - TRIM0 to TRIM4
     - input
     - trim code, TRIM4 most significant, 0 V or VDD
   * - VDD
     - inout
     - supply of the mirror and its n-well
   * - VSS
     - inout
     - ground, substrate, bases and collectors

The subcircuit takes its ports in this order.

Schematic and netlist
~~~~~~~~~~~~~~~~~~~~~

``python3 -m cliprim.symbols --schematic xschem/bgr_core.sch`` writes the
schematic from the core's connection table and the unit counts of the sizing
parameter file. Each instance stands in one row, and every pin is tied to its
net by a label, so the schematic is read as a table rather than as a
drawing. ``make netlist`` runs xschem on it and writes
``netlist/bgr_core.spice``, which is committed. You run it again after any
change of the sizing parameter file or of a cell's port list.

.. list-table:: Instances
   :header-rows: 1

   * - Instance
     - Cell
     - Role
   * - XQ12
     - ``pnp_array_W3p40L3p40``
     - Q1 on A, Q2 on node E2
   * - XQ3
     - ``pnp_array_W3p40L3p40``
     - Q3 on node E3, its eight Q2 units on VSS
   * - XM
     - ``mirror_p_core``
     - M1 to A, M2 to B, M3 to VREF, M4 to E3, M5 to IOUT
   * - XR2
     - ``res_string_R2_L5p30``
     - R2a from A and R2b from B to VSS, with the trim taps
   * - XR4
     - ``res_string_R4_L5p30``
     - R4a from A and R4b from B to E3
   * - XR13
     - ``res_string_R1R3_L5p30``
     - R1 from B to E2, R3 from VREF to VSS
   * - XSA0 to XSA4, XSB0 to XSB4
     - ``mos_n_trim_switch``
     - one switch across each trim segment of R2a and of R2b

Q3 is the centre unit of a second PNP array whose Q2 emitters are tied to
VSS, so that its eight neighbours act as dummies. The ``pnp_array``
primitive draws only the 1:8 grid, and its drawing code fails on a plan
without Q2 units, so it cannot draw a single unit with dummies. The cost is
one more array of 35.0 by 36.6 um.

Trim network
^^^^^^^^^^^^

Each of R2a and R2b holds five segments of 1, 2, 4, 8 and 16 units at its
VSS end, with a tap at every segment boundary (TA1, TA3, TA7, TA15 and TA31
for R2a, counted from VSS). Switch k lies across segment k with its gate on
TRIMk, its source on the lower tap and its body on VSS. A high bit closes its
switch and shorts its segment, so R2 is the fixed part plus the open
segments, and a higher code gives a smaller R2 and a larger PTAT share.

.. list-table:: R2 against the code
   :header-rows: 1

   * - Code
     - Open trim units
     - R2 (units)
   * - 0
     - 31
     - 106
   * - 15 (nominal)
     - 16
     - 91
   * - 31
     - 0
     - 75

Resistor cells
~~~~~~~~~~~~~~

``cliprim.primitives.core_cells`` builds the core's three resistor strings
through ``res_string.build`` with the core unit (l = 5.30 um), reading the
unit counts from the ``[units]`` table of the sizing parameter file. A
missing or garbled file stops the build with ``SizingFileError``.

The resistor string can centre only one resistor of odd unit count. A
matched pair of odd count (R4a and R4b at 11 units) is therefore drawn with
one spare unit at the first end of each resistor, followed by a tap that the
core ties to that end, which shorts the spare unit. In the R4 string both
spare units are the leftmost units of their resistors (positions 1 and 2),
which moves the centroids of the active units of R4a and R4b apart by about
0.18 um.

.. list-table:: Strings
   :header-rows: 1

   * - Cell
     - Resistors (units drawn)
     - Taps
     - Size
     - Area
   * - ``res_string_R2_L5p30``
     - R2a 106, R2b 106
     - TA1, TA3, TA7, TA15, TA31 and the same on B
     - 430.0 by 18.0 um
     - 7756.8 um2
   * - ``res_string_R4_L5p30``
     - R4a 12, R4b 12 (one spare unit each)
     - TA1, TB1 (spare units)
     - 54.0 by 18.0 um
     - 973.8 um2
   * - ``res_string_R1R3_L5p30``
     - R1 10, R3 48
     - none
     - 122.0 by 17.0 um
     - 2069.4 um2

The areas are the ``area_um2`` figures of
``signoff run signoff/dev_core.toml --only drc,lvs,pex``. The 214 units of
the R2 string took 4.2 s to build in Magic (``python3 -m cliprim.build
res_string_R2_L5p30``), and signoff took 7 s for drc and 2 s each for lvs
and pex over all three strings. Every string passes drc, lvs and pex there
and ``python3 -m cliprim.matching``. Note that the R2 string is a single row
430 um long, which the block's floor plan must take.

Symbols
~~~~~~~

``python3 -m cliprim.symbols`` writes one symbol into ``xschem/`` for every
cell of the core, from the cell's port list ``build/CELL.ports``. The pins
are numbered in the order of the port list, the first half down the left
side and the rest down the right side, and the symbol's format is
``@name @pinlist @symname``. Every instance is therefore netlisted as
``X... <ports in port-list order> CELL``, which calls the subcircuit that the
primitive wrote into ``build/CELL.spice``. The first lines of a symbol say
which command wrote it. A missing port list, a line without exactly three
fields, an unknown direction or layer, a port listed twice, a missing
header line or a list without ports stops the generator with
``SYMBOL ERROR`` and exit 2.

xschem needs a folder ``.xschem`` in HOME and otherwise exits 1 without a
netlist, so ``make netlist`` creates it first. It also exits 10 when an input
pin of a symbol has no driver, so every input of the core is a port.

Trim study with an ideal amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The study testbench ``benches/study/trim_ideal.cir`` closes ``bgr_core`` with
a controlled source that drives G from B - A with a gain of 1e6, clamped to
0 to 2.5 V. It is a study and no sign-off row. M5 drains into a copy of VREF
through an ammeter, so its current is the branch current at the drain
voltage of M3. ``python3 benches/study/run_trim_ideal.py`` runs one ngspice
run for each corner, with one thread, three runs at a time. Each run sets
both supplies and all 32 codes by ``alter`` and sweeps temperature from 25 C
up to 125 C and down to -40 C in steps of 5 K, and once to 27 C. A corner
combines its MOS section with its res and cap corner as the sizing
parameter file gives them. Every operating point is held to the
operating-point window of the sizing parameter file, and a point outside
it fails the run. ``cliprim.drift`` then picks the code whose worse drift of
the two supplies is least. The figures go to
``benches/study/trim_ideal.json``.

The feedback sense was checked on the open loop (run ``sense_open``). At tt,
27 C and the nominal code, G was held by a source and stepped by 5 mV either
side of its closed-loop value of 0.7514 V, and B - A fell by 0.709 V for each
volt of G. The amplifier raises G with B - A, so the loop gain is negative.
Note that a DC run cannot show the sense, because the same operating point
solves the loop with either sign.

.. list-table:: VREF and drift at the chosen code, runs ``trim_CORNER``
   :header-rows: 1

   * - Corner
     - Code
     - VREF at 27 C, 1.62 V
     - Drift at 1.62 V
     - VREF at 27 C, 1.98 V
     - Drift at 1.98 V
     - Branch current at 27 C
   * - tt
     - 15
     - 556.21 mV
     - 5.10 ppm/K
     - 556.14 mV
     - 2.46 ppm/K
     - 1.471 uA
   * - ss_cold
     - 15
     - 556.61 mV
     - 7.28 ppm/K
     - 556.54 mV
     - 4.67 ppm/K
     - 1.281 uA
   * - ff_hot
     - 15
     - 555.77 mV
     - 2.87 ppm/K
     - 555.70 mV
     - 1.29 ppm/K
     - 1.729 uA
   * - sf_cold
     - 15
     - 555.36 mV
     - 1.66 ppm/K
     - 555.29 mV
     - 1.86 ppm/K
     - 1.278 uA
   * - fs_hot
     - 15
     - 556.37 mV
     - 5.74 ppm/K
     - 556.30 mV
     - 3.07 ppm/K
     - 1.731 uA

All 2240 operating points of every corner (32 codes, two supplies, 35
temperatures) lay inside their window. The worst drift is 7.28 ppm/K at
ss_cold and 1.62 V, under the drift budget of 11 to 13 ppm/K of the design
review (DR9) and under the 30 ppm/K limit, and no corner is over the limit.
The whole study took 187 s of wall time. At tt and 27 C the branch current of 1.4712 uA
times R3 (48 units of 7876.2 ohm) gives a hand figure of 556.2 mV, which is the
simulated VREF.

Note that these drifts rest on a resistor that hardly moves with
temperature, because ngspice drops the body TC of the combined models
(DR22), and the sizing was made with the same models. The design review's
budget assumes the model's own TC. The sizing script's estimate with that TC
is 64 ppm/K at the nominal code and 9.1 ppm/K at code 19. It was not
simulated here. The model-set study runs the closed ``bgr`` with the older
models, whose body TC ngspice applies (runs ``trim_older_CORNER``).

Three settings of the testbench are needed to keep every point on the
intended branch, and each was found by a run that failed its window:

- Without the clamp, sweeps at sf_cold and ff_hot at 1.98 V jumped to G near
  500 V. A clamp centred at A = B instead makes the zero-current state a
  solution, so the clamp starts at G = 0 for A = B.
- The trim taps get a ``.nodeset`` at their share of A. Without it, fs_hot
  at 1.62 V and code 8 settled at every temperature in a solution with the
  tap nodes at -0.8 to 4.4 V and twice the branch current in M3 and M5. The
  same solution held with tighter tolerances.
- ``.options reltol=1e-6``. With the default, VREF at tt, -40 C differed by
  0.26 mV at code 3 and 1.62 V, which is a large share of a drift of a few
  ppm/K.

The study runs without ``ngbehavior=hsa``, which the sign-off runs set. With
it, one sweep of 14 temperatures took 86 s instead of about 1 s, and VREF at
tt, -40 C, code 3 and 1.62 V moved by 1 nV.

Tests
~~~~~

``tests/test_symbols.py`` builds a symbol from a port list in
``tests/cases``, checks its pin order, and netlists one instance in xschem,
which must give the ports in port-list order. Each kind of garbled port list
and a missing one must fail. ``tests/test_bgr_core.py`` holds the committed
schematic and netlist equal to fresh ones, the netlist to the listed ports
and to the instance table with no element other than a cell instance, and
runs the closed core once at tt, 27 C and the nominal code, whose branch
current must lie inside its window and whose VREF must match the hand figure
within 0.5%. It also holds the study's window at 1.099 and 0.901 of the
sizing value (inside) and at 1.101, 0.899 and 0.4 (outside).

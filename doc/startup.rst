Start-up and VREF filter of bgr
===============================

``bgr`` holds four blocks: the core ``bgr_core``, the error amplifier
``amp``, the start-up ``startup`` and the VREF filter ``vref_filter``. The
core's own VREF node is VC, and the port VREF is taken after the filter. All
four are xschem schematics that ``make symbols`` writes from the connection
tables of ``cliprim.symbols``, and ``make netlist`` turns them into
``netlist/startup.spice``, ``netlist/vref_filter.spice`` and
``netlist/bgr.spice``. Every device is a library cell. No layout of these
blocks exists yet.

Start-up circuit
----------------

An always-on current flows from VDD through the resistor XRS into the nfet
diode XND. XPD mirrors it into the start-up node START_N, and the sense pfet
XSN, a quarter of M1 with its gate on the mirror gate G, works against it.
While a quarter of the branch current is below the pull-down's current,
START_N is low and the start-up is active:

* the injectors XIA and XIB feed A and B,
* the inverter XI1P, XI1N drives SB high, and XGS pulls G down through XGM,
  a copy of the always-on current, so that the pull-down stays current
  limited,
* the amplifier's pfet XST lifts its first-stage node DA, which turns on the
  amplifier's own pull-down of G.

When the sense current exceeds the pull-down's current, START_N rises and
every path turns off. XRS is of the core's resistor width, so the threshold
follows the same 1/R(T) and res corner as the branch current.

The third path is needed for a start from the mirror gate at VDD. The
amplifier's tail is biased from G, so with G at VDD its first stage has no
current. As the start-up pulls G down, the Miller capacitor drives DA below
VSS, and the unbiased first stage then took tens of microseconds to recover
while the amplifier's pull-up held G against the start-up. Without XST the
start from G at VDD took 66.6 us at ss_cold, -40 C and 54.0 us at sf_cold
(``signoff sim signoff/refbias.toml startup --schematic`` on the design
before XST, VREF to 1%).

The hold keeps the filter switch closed after the start-up releases. While
SB is high, XHR empties the hold node H. After release, XHC, a long pfet
with its gate on G, charges the nfet capacitor XCH on H with a small copy of
the branch current, and EN, the inverse of H, stays high until H reaches the
threshold of XI2P and XI2N.

.. list-table:: Devices of the start-up
   :header-rows: 1

   * - Instance
     - Cell
     - Device
     - Connection
   * - XRS
     - ``res_string_RS_L42p40``
     - 16 units of ``res_xhigh_po_1p41``, 42.40 um
     - VDD to N
   * - XND
     - ``mos_n_W1L4``
     - nfet W 1 um, L 4 um
     - diode on N
   * - XPD
     - ``mos_n_W2p5L8x5``
     - nfet W 2.5 um, five of L 8 um in series
     - START_N to VSS, gate N
   * - XSN
     - ``mos_p_W6L4f2``
     - pfet, two fingers of W 6 um, L 4 um
     - VDD to START_N, gate G
   * - XIA, XIB
     - ``mos_p_W1L8x15``
     - pfet W 1 um, 15 of L 8 um in series
     - VDD to A and to B, gate START_N
   * - XI1P, XI1N
     - ``mos_p_W1L0p5``, ``mos_n_W1L0p5``
     - inverter, W 1 um, L 0.5 um
     - START_N to SB
   * - XGS, XGM
     - ``mos_n_W1L0p5``, ``mos_n_W1L4``
     - switch on SB in series with a copy of XND
     - G to VSS
   * - XHR
     - ``mos_n_W1L0p5``
     - nfet, gate SB
     - H to VSS
   * - XHC
     - ``mos_p_W1L8x15``
     - pfet, gate G
     - VDD to H
   * - XCH
     - ``mos_n_W8L8f16``
     - nfet, 16 fingers of W 8 um, L 8 um
     - gate on H, the rest on VSS
   * - XI2P, XI2N
     - ``mos_p_W1L4``, ``mos_n_W1L4``
     - inverter
     - H to EN
   * - XST (in ``amp``)
     - ``mos_p_W1L4``
     - pfet W 1 um, L 4 um
     - VDD to DA, gate START_N

.. list-table:: Ports of the start-up and the filter
   :header-rows: 1

   * - Block
     - Port
     - Direction
     - Net in bgr
   * - ``startup``
     - G, A, B
     - inout
     - mirror gate and the two core nodes
   * - ``startup``
     - START_N
     - output
     - low while the start-up is active, to the amplifier's START_N
   * - ``startup``
     - EN
     - output
     - high while the filter switch is closed
   * - ``vref_filter``
     - IN, OUT
     - input, output
     - VC and VREF
   * - ``vref_filter``
     - EN
     - input
     - from the start-up

The amplifier's port list is now INP, INN, OUT, START_N, VDD and VSS. A
testbench of the amplifier alone ties START_N to VDD, which turns XST off.
The amplifier studies of Error amplifier were run before XST was added.

VREF filter
-----------

R_F is ``res_string_RF_W0p35``, 44 units of ``res_xhigh_po_0p35`` of
98.60 um in series, 31.99 Mohm at tt, 27 C (Primitives). C_F is the
``mim_array_filter`` with both of its halves on VREF, about 10 pF, so the
corner is 1 / (2 pi R_F C_F), about 500 Hz. The switch XSW
(``mos_n_W1L0p5``) joins VC and VREF while EN is high, so that C_F charges
through R3 and the switch during start-up instead of through R_F, whose
time constant is 320 us. The filter's capacitors need no dummy ring,
because they set no ratio.

Any DC current drawn from VREF, leakage included, flows through R_F and
lowers VREF by that current times R_F, so VREF may drive only a
high-impedance input.

Start-up benches
----------------

signoff runs two command benches on the schematic of ``bgr`` at the five
corners, each at -40 and 125 C with supply ramps of 1 us and 1 ms (the
rows' ``at``). Both are ``python3 -m cliprim.startup_bench``.

.. list-table:: Start-up benches
   :header-rows: 1

   * - Bench
     - What it runs
     - Row
   * - startup
     - the supply ramp from zero, and after the 1 us ramp also a start with
       the supply on and G held at VDD by an initial condition
     - startup, from the specification
   * - startup_offset
     - the supply ramp with plus and then minus 3 sigma of the amplifier's
       offset (3 times 0.81352 mV, from the amplifier's Monte Carlo) in a
       source between A and the amplifier's inverting input, in ``bgr``
       assembled from its four blocks
     - startup_offset, the project's own binding row

Each case first runs the operating point of the same netlist at the same
corner, temperature and code from the start-point estimate, and that point
must pass the operating-point window (10% of the sizing current, or at least
70% of it for the offset cases). Its VREF and branch current are the
targets. The transient then starts from zero with ``uic`` in a deck without
``.nodeset``, because ngspice takes the nodeset's values as the initial
state under ``uic``. It runs Gear integration with a time step of at most
0.2 us (1 us for the 1 ms ramp), for 70 us after the end of the ramp. Two
runs at tt, -40 C jumped in one step to a solution that no circuit holds (E3
at -17 kV with the trapezoidal rule, and VC at -1.19 V across the closed
filter switch with Gear and no bound on the step), and the bound removed
both.

The start-up time is the later of the times at which VREF and IOUT enter 1%
of their targets for the last time, from the end of the ramp. A run whose
final branch current (the mean of the last 5 us) misses the window, or whose
VREF or IOUT ends outside its 1% band, has not started within the run. Its
start-up time is then given as the run's span after the ramp, 70 us, which
fails the row, and the log says why.

Results
~~~~~~~

The figures are from ``signoff sim signoff/refbias.toml startup
startup_offset --schematic`` on the design as committed (runs under
``build/signoff/sim_su4/spec/``). Times are in us from the end of the ramp,
and the offset columns give plus and minus 3 sigma.

.. list-table:: Start-up time of bgr, code 15
   :header-rows: 1

   * - Corner and temperature
     - 1 us ramp
     - G at VDD
     - 1 ms ramp
     - 1 us ramp with offset
     - 1 ms ramp with offset
   * - tt, -40 C
     - 25.41
     - 22.72
     - 3.97
     - 25.59, 25.52
     - 3.15, 5.01
   * - tt, 125 C
     - 23.19
     - 20.32
     - 5.46
     - 22.54, 23.95
     - 4.67, 6.39
   * - ss_cold, -40 C
     - 35.34
     - 29.16
     - 5.94
     - 33.91, 36.24
     - 4.91, 7.26
   * - ss_cold, 125 C
     - 28.17
     - 31.54
     - 7.88
     - 27.40, 29.24
     - 6.87, 9.09
   * - ff_hot, -40 C
     - 18.44
     - 16.66
     - 2.39
     - 18.50, 18.36
     - 1.75, 3.20
   * - ff_hot, 125 C
     - 17.18
     - 11.02
     - 3.51
     - 16.76, 17.61
     - 2.93, 4.24
   * - sf_cold, -40 C
     - 29.84
     - 19.08
     - 6.74
     - 30.37, 28.94
     - 5.72, 8.06
   * - sf_cold, 125 C
     - 7.96
     - 24.48
     - 8.77
     - 8.75, 15.15
     - 7.75, 9.98
   * - fs_hot, -40 C
     - 21.23
     - 21.68
     - 1.85
     - 20.80, 22.17
     - 1.16, 2.68
   * - fs_hot, 125 C
     - 15.86
     - 18.92
     - 2.97
     - 15.62, 16.19
     - 2.33, 3.69

Both rows are met on the schematic. The slowest start is ss_cold, -40 C with
the 1 us ramp, 35.34 us (VREF, IOUT at 21.47 us), and 36.24 us with minus
3 sigma of offset, which leaves 13.76 us of the 50 us. VREF is the later
signal in every slow case, because C_F charges through R3 and the switch
after the loop has settled. Each run's operating point passed its window,
and every run ended inside it. With the first size of XPD (W 2 um, a
threshold 20% lower) the same benches gave 42.48 us and 46.23 us at the
same point (runs under ``build/signoff/sim_su3/spec/``), and the census
found a false state above that threshold (DC census below).

The benches run without trnoise sources until the noise bench sizes them
(``brief:bench:startup_trnoise``). These times leave out the body TC of
``res_xhigh_po``. With it the branch current at -40 C is lower and the
start-up slower, which no bench has measured, so the margin left for noise
is smaller than these figures give.

Checks of the figures
~~~~~~~~~~~~~~~~~~~~~

``tests/test_startup_bench.py`` feeds ``judged_run`` synthetic runs. A
first-order approach with a time constant of 1 us must give tau ln 100,
4.605 us, within 0.01 us, and the slower of VREF and IOUT must set the
figure. A run that settles at 89% of the sizing current, one that is still
8% low at the end, and an offset run at 69% must each be given the run's
span, and targets at 89% and 111% must fail. Missing and garbled runs, a
garbled offset record, a missing environment and a ramp that is not one of
the row's must fail. ``tests/test_startup.py`` holds the settling and final
value of ``cliprim.startup`` to hand figures in the same way.

DC census of the start-up
-------------------------

Besides its intended point, bgr can rest at a low branch current, where the amplifier, whose tail is biased from G, no longer pulls G down. The start-up senses the branch current with a quarter copy of M1. While that current is below the start-up's threshold, START_N is low, the injectors feed A and B, and G is pulled down. The census lists every DC solution of bgr with and without the start-up, so that you can check that each false state lies below the threshold and that only the intended point is left once the start-up is in place.

Sizing of the threshold
~~~~~~~~~~~~~~~~~~~~~~~

XPD sets the threshold. With its first size, W 2 um, the census of the same
cases (runs of the same names, record not kept) found the threshold at 0.43
to 0.64 of the intended current over the corners and temperatures, and one
false state above it: at fs_hot, -40 C with minus 3 sigma of offset the loop
without the start-up rests at 0.795 uA against a threshold of 0.761 uA, and
with the start-up it kept a stable solution at 0.768 uA. XPD was widened to
W 2.5 um, which puts the threshold at 0.55 to 0.83 of the sizing current,
and at 0.52 to 0.88 of each case's own intended current, the offset cases
included. The false states lie at up to 0.46 of the sizing current. The
upper end leaves 12% between the threshold and the intended point with minus
3 sigma at sf_cold, -40 C. The ten mismatch seeds at tt, 27 C move the
threshold by -6.3 to +4.1%, and no corner case carries mismatch, so that
margin is thin. The census below is of the committed size.

How the census is made
~~~~~~~~~~~~~~~~~~~~~~

The loop is opened at G. A swept source drives GS, which takes every gate that G drives (the core mirror, the amplifier tail, and the start-up's XSN and XHC). The net GO takes every drain that drives G (the amplifier's XLA and XPU, its Miller capacitor XCM, and the start-up's XGS). A DC solution of the closed loop is a point where V(GO) equals V(GS). Its slope is the sign of V(GO) - V(GS) against V(GS), and a solution of slope +1 is unstable at DC.

GS is swept upward from 0 V to the corner's supply in 2 mV steps, at trim code 15, and a .nodeset at the intended point sets the first point of the sweep. Each case is run twice. In the second run the start-up is left out, so that run gives the false states. START_N is then tied to VDD and EN to VSS, their levels after release. The start-up instance stays in the deck on nets of its own, because a tt_mm seed draws another mismatch sample when it is removed.

The threshold of a case is the branch current at the GS where START_N crosses VDD/2, in the run with the start-up. A case passes when exactly one solution of that run carries the intended current and every other solution lies below the threshold. The intended current is the sizing value, within 10%. The offset cases place 3 sigma of amplifier offset (2.441 mV) of either sign in series with its inverting input. The offset moves the intended current by 6 to 7%, so an offset case takes as its intended current that of the one solution that the offset window holds (at least 70% of the sizing value), and is judged within 10% of it. In every case the threshold must lie below 90% of the intended current, or the case fails.

You can repeat the census with ``python3 benches/study/run_census.py``, and each run named below with its own command in the study record.

Corners
~~~~~~~

Each row gathers the three offset cases of one corner and temperature. The false state is the highest false-state current of the runs without the start-up, and the threshold and the intended current are the lowest of the runs with it. The solution counts are given for offsets of 0, +3 and -3 sigma, and they include the intended solution. A run without the start-up carries the name of its case with ``_bare`` added.

Without the start-up, 15 of the 45 corner cases show false states, all of them with -3 sigma.

.. list-table::
   :header-rows: 1
   :widths: 8 8 24 24 24 8 8

   * - Corner
     - Temperature (C)
     - False state (uA)
     - Threshold (uA)
     - Lowest intended (uA)
     - Solutions with start-up
     - Solutions without
   * - tt
     - -40
     - 0.675 (``census_tt_m40_minus_bare``)
     - 1.038 (``census_tt_m40``)
     - 1.380 (``census_tt_m40_minus``)
     - 1 / 1 / 1
     - 1 / 1 / 3
   * - tt
     - 27
     - 0.524 (``census_tt_27_minus_bare``)
     - 1.017 (``census_tt_27``)
     - 1.384 (``census_tt_27_minus``)
     - 1 / 1 / 1
     - 1 / 1 / 3
   * - tt
     - 125
     - 0.298 (``census_tt_125_minus_bare``)
     - 0.977 (``census_tt_125``)
     - 1.393 (``census_tt_125_minus``)
     - 1 / 1 / 1
     - 1 / 1 / 3
   * - ss_cold
     - -40
     - 0.588 (``census_ss_cold_m40_minus_bare``)
     - 0.799 (``census_ss_cold_m40``)
     - 1.202 (``census_ss_cold_m40_minus``)
     - 1 / 1 / 1
     - 1 / 1 / 3
   * - ss_cold
     - 27
     - 0.457 (``census_ss_cold_27_minus_bare``)
     - 0.796 (``census_ss_cold_27``)
     - 1.205 (``census_ss_cold_27_minus``)
     - 1 / 1 / 1
     - 1 / 1 / 3
   * - ss_cold
     - 125
     - 0.259 (``census_ss_cold_125_minus_bare``)
     - 0.776 (``census_ss_cold_125``)
     - 1.212 (``census_ss_cold_125_minus``)
     - 1 / 1 / 1
     - 1 / 1 / 3
   * - ff_hot
     - -40
     - 0.793 (``census_ff_hot_m40_minus_bare``)
     - 1.328 (``census_ff_hot_m40``)
     - 1.621 (``census_ff_hot_m40_minus``)
     - 1 / 1 / 1
     - 1 / 1 / 3
   * - ff_hot
     - 27
     - 0.616 (``census_ff_hot_27_minus_bare``)
     - 1.298 (``census_ff_hot_27``)
     - 1.627 (``census_ff_hot_27_minus``)
     - 1 / 1 / 1
     - 1 / 1 / 3
   * - ff_hot
     - 125
     - 0.349 (``census_ff_hot_125_minus_bare``)
     - 1.234 (``census_ff_hot_125``)
     - 1.638 (``census_ff_hot_125_minus``)
     - 1 / 1 / 1
     - 1 / 1 / 3
   * - sf_cold
     - -40
     - 0.585 (``census_sf_cold_m40_minus_bare``)
     - 1.057 (``census_sf_cold_m40``)
     - 1.198 (``census_sf_cold_m40_minus``)
     - 1 / 1 / 1
     - 1 / 1 / 9
   * - sf_cold
     - 27
     - 0.454 (``census_sf_cold_27_minus_bare``)
     - 1.030 (``census_sf_cold_27``)
     - 1.203 (``census_sf_cold_27_minus``)
     - 1 / 1 / 1
     - 1 / 1 / 3
   * - sf_cold
     - 125
     - 0.258 (``census_sf_cold_125_minus_bare``)
     - 0.987 (``census_sf_cold_125``)
     - 1.211 (``census_sf_cold_125_minus``)
     - 1 / 1 / 1
     - 1 / 1 / 3
   * - fs_hot
     - -40
     - 0.795 (``census_fs_hot_m40_minus_bare``)
     - 0.988 (``census_fs_hot_m40``)
     - 1.623 (``census_fs_hot_m40_minus``)
     - 1 / 1 / 1
     - 1 / 1 / 3
   * - fs_hot
     - 27
     - 0.617 (``census_fs_hot_27_minus_bare``)
     - 0.979 (``census_fs_hot_27``)
     - 1.628 (``census_fs_hot_27_minus``)
     - 1 / 1 / 1
     - 1 / 1 / 3
   * - fs_hot
     - 125
     - 0.349 (``census_fs_hot_125_minus_bare``)
     - 0.952 (``census_fs_hot_125``)
     - 1.638 (``census_fs_hot_125_minus``)
     - 1 / 1 / 1
     - 1 / 1 / 3

Mismatch
~~~~~~~~

The mismatch cases run the tt_mm models with seeds 1 to 10 at tt, 27 C, without offset source.

.. list-table::
   :header-rows: 1
   :widths: 6 22 12 12 12 12 8

   * - Seed
     - Run
     - Intended (uA)
     - Threshold (uA)
     - False state (uA)
     - Solutions with / without start-up
     - Verdict
   * - 1
     - ``census_mm01``
     - 1.481
     - 0.990
     - 0.457
     - 1 / 3
     - pass
   * - 2
     - ``census_mm02``
     - 1.534
     - 1.020
     - none
     - 1 / 1
     - pass
   * - 3
     - ``census_mm03``
     - 1.533
     - 1.029
     - none
     - 1 / 1
     - pass
   * - 4
     - ``census_mm04``
     - 1.438
     - 1.025
     - 0.498
     - 1 / 3
     - pass
   * - 5
     - ``census_mm05``
     - 1.465
     - 1.018
     - none
     - 1 / 1
     - pass
   * - 6
     - ``census_mm06``
     - 1.499
     - 0.994
     - 0.043
     - 1 / 3
     - pass
   * - 7
     - ``census_mm07``
     - 1.415
     - 0.953
     - 0.494
     - 1 / 3
     - pass
   * - 8
     - ``census_mm08``
     - 1.451
     - 1.058
     - 0.467
     - 1 / 3
     - pass
   * - 9
     - ``census_mm09``
     - 1.484
     - 1.001
     - none
     - 1 / 1
     - pass
   * - 10
     - ``census_mm10``
     - 1.423
     - 1.017
     - 0.487
     - 1 / 3
     - pass

Census against the closed loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A plain operating point of the closed loop (run ``census_op_tt_27``) was started from a .nodeset at the G, A, B and VREF of the intended solution of ``census_tt_27``.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Figure
     - Census
     - .op
     - Difference
   * - Branch current (uA)
     - 1.47128
     - 1.47158
     - +0.298 nA
   * - VREF (V)
     - 0.556204
     - 0.556316
     - +111.77 uV
   * - G (V)
     - 0.751412
     - 0.751393
     - -0.0187 mV

Misses of the census
~~~~~~~~~~~~~~~~~~~~

No case fails the census.

Planted fault
-------------

``tests/faults/startup_pulldown_min.patch`` cuts the threshold pull-down XPD
to the PDK's minimum width of 0.42 um, and two ``[[fault]]`` entries plant it
on ``spec:startup/schematic`` and on ``spec:startup_offset/schematic``. The
start-up then lets go at about a sixth of its threshold current, in the
range of the false states. Both were simulated before they were listed, with
``signoff run`` of a scratch configuration that holds only the two start-up
rows and the two faults (``--only faults``, runs under
``build/signoff/dev_startup/faults/``).

.. list-table:: The pull-down at minimum width
   :header-rows: 1

   * - Row
     - Start-up times over 50 us
     - Runs that did not start
   * - startup
     - 11 of 30 (59.39 us at tt, -40 C on the 1 us ramp, 50.70 us from G at
       VDD at sf_cold, 125 C, and the run's span for the rest)
     - 9: the 1 us ramp at ss_cold and fs_hot, -40 C, and the start from G at
       VDD at every corner at -40 C and at ss_cold and fs_hot, 125 C
   * - startup_offset
     - 10 of 40 (57.32 us at tt, -40 C, minus 3 sigma, 1 us ramp, and the
       run's span for the rest)
     - 9, all at -40 C: minus 3 sigma at every corner but sf_cold, and plus
       3 sigma at ss_cold and fs_hot on the 1 us ramp

With the fault the bench gives a run that did not start the run's span,
70 us, so each row fails instead of losing its figure. The faults check of
that run passed both items, ``startup_pulldown_min`` as "caught by
spec:startup/schematic: 70 us (at most 50) at ss_cold ramp=1e-06 temp=-40;
30 values from 1.848 to 70, 11 outside" and
``startup_pulldown_min_offset`` as "caught by
spec:startup_offset/schematic: 70 us (at most 50) at tt ramp=1e-06
temp=-40; 38 values from 1.161 to 70, 8 outside". The bench printed 40
values there, and two of its runs (ss_cold and fs_hot, -40 C, 1 us ramp)
printed 70 us twice each. The check took 4640 s on three cores, its clean
runs included. Each entry reruns its row's twenty cases, so both are listed
with ``release = true`` and only ``signoff run --release`` plants them
(``brief:ci:startup_faults``). The faulty circuit does not depend on the
pull-down's own width, so these runs on the first size of XPD (W 2 um)
stand for the committed one.

Hold and leakage study
----------------------

The hold keeps the filter switch closed after the start-up releases, so that
VREF follows VC through R3 and the switch and not through R_F C_F.

The hold must meet two bounds:

- (a) The switch must open no earlier than the loop's settling plus
  5 (R3 + R_switch) C_F, which is about 40 us after the release at the
  slowest corner. The margin is the time from the end of the ramp to the
  fall of EN, less the settle time of VREF with the switch closed.
- (b) With the 1 ms ramp, EN must still be high at the end of the ramp plus
  the settle time of VREF. The margin is the time from the end of the ramp
  to the fall of EN, less the settle time of VREF over the whole run.

Every run below meets both bounds. The least margin is 148.8 us, in
``hold_fs_hot_m40_1ms``, and the shortest hold is 454.4 us, in the same
run.

Running the study
~~~~~~~~~~~~~~~~~

``python3 benches/study/run_hold.py`` (532 s with three ngspice workers of
one thread each, record ``benches/study/hold.json``) runs every deck in its
own folder ``build/study/hold/NAME``. The record holds the name and
ngspice command of each run. ``--cases CORNER:CELSIUS:RAMP_S`` runs a few
transients, ``--no-leakage`` leaves out the operating points and
``--no-record`` leaves the record alone. The command exits with 1 when a
run misses a bound or a check, and with 2 when a run fails or cannot be
read. You run it again after any change of the start-up, the filter or
their cells.

Each transient starts ``bgr`` from zero at one of the five study corners,
at -40 C and at 125 C, with the corner's own supply ramped from 0 V in
1 us or 1 ms. The trim code is 15, with bits 0 to 3 following the supply.
The transient uses ``uic`` without a ``.nodeset`` and Gear integration at
reltol = 1e-4, as the sign-off start-up bench does. It stops 3 ms after the
end of the ramp. The print step is the larger of a 200th of the ramp and
2 us, which gives 2 us for the 1 us ramp and 5 us for the 1 ms ramp, and
ngspice also takes it as its largest time step. That is a looser bound than
the bench's 0.2 and 1 us. Every run of
the study ended inside the window.

.. list-table:: Figures of one transient
   :header-rows: 1

   * - Figure
     - Definition
   * - Release
     - Last time START_N rises through VDD/2
   * - EN fall
     - Last time EN falls through VDD/2
   * - Hold
     - EN fall less the release
   * - Final value
     - Mean over the last 50 us of the run
   * - VREF and IOUT settle
     - Time from the end of the ramp until the signal enters 1% of its final
       value for the last time
   * - VREF settle with the switch closed
     - The same, over the run up to the EN fall
   * - VREF step
     - VREF 50 us after the EN fall, less VREF where EN last falls through
       0.9 VDD
   * - VREF at the end
     - Final value of VREF, less VREF where EN last falls through 0.9 VDD
   * - START_N share
     - Lowest START_N as a share of the supply, once the supply has passed
       VDD/2

VDD is the corner's final supply. VREF before the opening is taken at
0.9 VDD on EN, because the nfet's source sits at VC, about 0.55 V, so the
switch is already off when EN reaches VDD/2. The end of every run must also
lie in the operating-point window (Sizing, section Operating-point window),
and all twenty did, at 1.0002 to 1.0024 times the sizing current.

Hold over the corners
~~~~~~~~~~~~~~~~~~~~~

Times are in us from the start of the ramp, and the steps are in uV.
Margin (b) applies to the 1 ms ramp only.

.. list-table:: Hold of the filter switch, runs ``hold_CORNER_TEMP_RAMP``
   :header-rows: 1

   * - Run
     - START_N share
     - Release
     - EN fall
     - Hold
     - VREF settle
     - IOUT settle
     - VREF step
     - VREF at the end
     - Margin (a)
     - Margin (b)
   * - ``hold_tt_m40_1us``
     - 0.160
     - 12.0
     - 662.6
     - 650.6
     - 25.1
     - 14.4
     - -104.3
     - -2.2
     - 636.5
     - -
   * - ``hold_tt_m40_1ms``
     - 0.002
     - 647.5
     - 1283.8
     - 636.3
     - 4.2
     - 0.9
     - -98.3
     - -15.0
     - 279.7
     - 279.7
   * - ``hold_tt_125_1us``
     - 0.634
     - 0.5
     - 931.8
     - 931.3
     - 23.0
     - 14.5
     - -102.1
     - -17.5
     - 907.9
     - -
   * - ``hold_tt_125_1ms``
     - 0.974
     - 507.7
     - 1385.3
     - 877.7
     - 5.6
     - 1.5
     - -95.9
     - -35.8
     - 379.7
     - 379.7
   * - ``hold_ss_cold_m40_1us``
     - 0.052
     - 16.5
     - 597.6
     - 581.1
     - 34.9
     - 21.6
     - -62.8
     - -4.2
     - 561.7
     - -
   * - ``hold_ss_cold_m40_1ms``
     - 0.001
     - 712.3
     - 1240.9
     - 528.6
     - 6.1
     - 1.2
     - -60.1
     - -14.7
     - 234.8
     - 234.8
   * - ``hold_ss_cold_125_1us``
     - 0.834
     - 0.5
     - 912.3
     - 911.8
     - 27.8
     - 16.6
     - -77.7
     - -20.1
     - 883.5
     - -
   * - ``hold_ss_cold_125_1ms``
     - 0.620
     - 522.5
     - 1419.0
     - 896.5
     - 8.4
     - 2.3
     - -72.3
     - -35.5
     - 410.6
     - 410.6
   * - ``hold_ff_hot_m40_1us``
     - 0.292
     - 8.8
     - 690.0
     - 681.2
     - 18.2
     - 9.7
     - -141.5
     - -16.6
     - 670.8
     - -
   * - ``hold_ff_hot_m40_1ms``
     - 0.007
     - 589.9
     - 1255.2
     - 665.3
     - 2.5
     - 0.5
     - -129.5
     - -18.0
     - 252.7
     - 252.7
   * - ``hold_ff_hot_125_1us``
     - 0.641
     - 0.5
     - 918.6
     - 918.1
     - 17.1
     - 10.7
     - -123.8
     - -17.4
     - 900.6
     - -
   * - ``hold_ff_hot_125_1ms``
     - 0.973
     - 507.3
     - 1332.0
     - 824.7
     - 3.7
     - 1.1
     - -110.2
     - -31.6
     - 328.3
     - 328.3
   * - ``hold_sf_cold_m40_1us``
     - 0.356
     - 14.0
     - 910.6
     - 896.6
     - 29.7
     - 12.9
     - -137.8
     - -10.3
     - 879.9
     - -
   * - ``hold_sf_cold_m40_1ms``
     - 0.003
     - 599.3
     - 1386.5
     - 787.1
     - 7.0
     - 1.4
     - -123.4
     - -10.2
     - 379.4
     - 379.4
   * - ``hold_sf_cold_125_1us``
     - 0.970
     - 0.5
     - 1178.9
     - 1178.4
     - 4.2
     - 7.9
     - -119.7
     - -20.1
     - 1173.7
     - -
   * - ``hold_sf_cold_125_1ms``
     - 0.970
     - 507.7
     - 1602.8
     - 1095.1
     - 9.1
     - 2.7
     - -110.2
     - -18.8
     - 593.7
     - 593.7
   * - ``hold_fs_hot_m40_1us``
     - 0.054
     - 8.5
     - 466.8
     - 458.3
     - 21.2
     - 13.2
     - -65.5
     - 9.1
     - 444.6
     - -
   * - ``hold_fs_hot_m40_1ms``
     - 0.001
     - 696.3
     - 1150.7
     - 454.4
     - 1.9
     - 0.4
     - -66.0
     - 6.2
     - 148.8
     - 148.8
   * - ``hold_fs_hot_125_1us``
     - 0.962
     - 0.5
     - 721.6
     - 721.1
     - 15.8
     - 8.9
     - -82.2
     - -23.3
     - 704.8
     - -
   * - ``hold_fs_hot_125_1ms``
     - 0.830
     - 525.5
     - 1225.5
     - 700.0
     - 3.1
     - 0.9
     - -79.4
     - -13.3
     - 222.4
     - 222.4

With the 1 us ramp VREF settles with the switch closed within 34.9 us of the
end of the ramp (``hold_ss_cold_m40_1us``), under the estimate of about
40 us in bound (a), while EN falls 465.8 to 1177.9 us after the ramp. With
the 1 ms ramp VREF follows the supply up and settles within 9.1 us of the
end of the ramp (``hold_sf_cold_125_1ms``), and EN falls 150.7 to 602.8 us
after it. In every run VREF settles before EN falls, and the step as the
switch opens, 60 to 141 uV, stays well inside the 1% band, so the settle
time with the switch closed equals the one over the whole run. Margins (a)
and (b) are therefore equal on the 1 ms ramp.

When the switch opens, VREF drops by 60 to 141 uV within 50 us and then
recovers through R_F C_F. At the end of the run it lies between 35.8 uV
below (``hold_tt_125_1ms``) and 9.1 uV above (``hold_fs_hot_m40_1us``) its
value before the opening.

At 125 C the start-up does not assert on a ramp. START_N stays above 0.62 of
the supply in all ten runs at 125 C, and the loop starts without it, so the
release is START_N rising with the supply. That is 0.5 us into the 1 us
ramp and 507.3 to 525.5 us into the 1 ms ramp, and the hold then runs from
the supply and not from a release. The bounds are measured from the end of
the ramp, so this moves no margin. At -40 C START_N falls to 0.001 to 0.356
of the supply and releases 8.5 to 16.5 us into the 1 us ramp run. The
startup bench's start from G at VDD is the case in which the start-up acts
at 125 C.

Leakage into VREF at 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the switch open, any current drawn from VREF flows through R_F and
shows as V(VREF) - V(VC). The study runs the operating point of ``bgr`` at
code 15 at each corner at 125 C, and at tt, 27 C for reference, from the
start point of the DC testbenches. That ``.nodeset`` already puts EN at 0 V
and H and START_N at VDD. Every point held EN within 0.1 uV of 0 V, H and
START_N above 0.9 VDD, and its branch current at 1.0002 to 1.0012 times the
sizing current. R_F comes from the R_F string alone at the same corner and
temperature, with 10 nA forced into RA1 and RA2 held at the VREF of the
``bgr`` run (runs ``rf_CORNER_TEMP``). The leakage is (V(VC) - V(VREF)) /
R_F.

ngspice puts its gmin of 1e-12 S across every junction, and at 0.556 V that
alone draws 0.556 pA. At the default gmin every point shows 0.566 pA, at
every corner and at 27 C alike, which is gmin's current plus the 10.6 fA
below, so this figure is not the kit's leakage. Each point is run again at a
gmin of 1e-15 S (runs ``leak_CORNER_TEMP_gmin15``). The drop then falls to
0.29 to 0.39 uV, or 10.6 fA. That is the reverse current of the switch's
source junction on VREF, which the same runs write from the BSIM4 instance
as 10.6 fA. At the low gmin ngspice's dynamic gmin stepping fails in four of
the six points (tt at both temperatures, sf_cold and fs_hot) and true gmin
stepping then finds the point, whose branch current agrees with the default
run within 0.001%.

.. list-table:: Leakage into VREF with the switch open, runs ``leak_CORNER_TEMP``, ``leak_CORNER_TEMP_gmin15`` and ``rf_CORNER_TEMP``
   :header-rows: 1

   * - Corner
     - V(VREF) - V(VC), gmin 1e-12 S
     - Leakage, gmin 1e-12 S
     - V(VREF) - V(VC), gmin 1e-15 S
     - Leakage, gmin 1e-15 S
     - R_F
     - Branch current
   * - tt, 125 C
     - -18.11 uV
     - 0.566 pA
     - -0.338 uV
     - 10.6 fA
     - 31.977 Mohm
     - 1.4757 uA
   * - ss_cold, 125 C
     - -20.83 uV
     - 0.566 pA
     - -0.388 uV
     - 10.6 fA
     - 36.773 Mohm
     - 1.2840 uA
   * - ff_hot, 125 C
     - -15.39 uV
     - 0.566 pA
     - -0.287 uV
     - 10.6 fA
     - 27.181 Mohm
     - 1.7348 uA
   * - sf_cold, 125 C
     - -20.80 uV
     - 0.566 pA
     - -0.389 uV
     - 10.6 fA
     - 36.773 Mohm
     - 1.2823 uA
   * - fs_hot, 125 C
     - -15.39 uV
     - 0.566 pA
     - -0.287 uV
     - 10.6 fA
     - 27.181 Mohm
     - 1.7354 uA
   * - tt, 27 C
     - -18.11 uV
     - 0.566 pA
     - -0.338 uV
     - 10.6 fA
     - 31.978 Mohm
     - 1.4716 uA

Two limits bear on these figures. The schematic cell of the switch carries
no junction area, so these runs leave out the leakage of its drawn
junctions, which rises steeply with temperature and lowers VREF through R_F
at 125 C. R_F is also the same at 27 C and 125 C, because ngspice does not
apply the body TC of the combined models' ``res_xhigh_po`` (Primitives,
section Resistor TC and corners). With the stated body TC of -2.47e-3/K and
tc2 of 2.7e-6/K^2, R_F at 125 C would be about 22% lower than at 27 C, and
the same leakage would give a smaller drop.

Misses of the study
~~~~~~~~~~~~~~~~~~~

No run missed a bound or a check, and the record lists no miss. The study
ran the five study corners at their own supplies with the combined models.
It did not run mismatch, the older model set, other supplies or 27 C
transients. It did not run the switch with its drawn junction areas.

Sign-off benches of bgr
=======================

``signoff run signoff/refbias.toml`` measures ``bgr`` with three benches on
its schematic (``netlist/bgr.spice``, placed as the cell ``bgr`` with no
layout yet) at five corners: the specification's tt, ss_cold and ff_hot and
the project's two crossings sf_cold (sf, -40 C, 1.98 V, res and cap high)
and fs_hot (fs, 125 C, 1.62 V, res and cap low). Until the layout of
``bgr`` exists, signoff holds the schematic to each row (the item
``ROW/schematic``) and the row itself stays open in ``signoff/pending``.

.. list-table:: Benches of bgr
   :header-rows: 1

   * - Bench
     - Form
     - What it runs
     - Figures
     - Rows
   * - trim
     - deck ``benches/trim.sp`` with the post script
       ``python3 -m cliprim.bgr_bench trim``
     - every code 0 to 31 at 1.62 V and at 1.98 V, from -40 to 125 C in
       steps of 5 K, in one ngspice run for each corner and row supply
     - ``vref`` at every temperature at the chosen code and the run's
       supply, ``drift_ppm``, ``code``, ``code_change``
     - VREF, drift, trim_code_recorded
   * - line
     - command ``python3 -m cliprim.bgr_bench line``
     - VREF at the corner's recorded code from 1.62 to 1.98 V in steps of
       10 mV, at -40, 27 and 125 C
     - ``line_mv_per_v``
     - line
   * - idd
     - command ``python3 -m cliprim.bgr_bench idd``
     - the supply current of ``bgr`` from -40 to 125 C in steps of 5 K at
       the recorded code, at each row supply
     - ``idd_ua`` at every temperature
     - idd

The startup and startup_offset benches of ``bgr`` are described with its
start-up circuit (Start-up and VREF filter of bgr).

Trim bench
----------

The trim deck places ``bgr`` with a code source whose value five behavioural
sources decode into the trim bits, each set bit at VDD. At each supply and
temperature one ``dc`` sweep of the code source runs all 32 codes, and every
point is appended to ``trim.txt``. The supply is changed with
``alterparam`` and ``reset``, so that the mirror gate's starting value
follows it.

The post script reads every block of the run and fails when a block is
missing, repeated, garbled or holds other than 32 codes. It holds every one
of the 2176 points to the operating-point window of the sizing for its
corner, temperature and code (Sizing, section Operating-point window), and a
single point outside it fails the bench with no figure. It then hands the
table to ``cliprim.drift``, which picks the code whose worse drift of the two
supplies is least, and prints VREF at that code at every temperature of the
run's supply, the drift at that supply, the code, and the code less the one
recorded for the corner in ``benches/trim_codes.toml``. That file is written
by ``python3 -m cliprim.bgr_bench codes`` from the trim study of ``bgr``
(Error amplifier, section VREF and drift), and the project's row
``trim_code_recorded`` holds the difference at 0, so the line and idd benches
cannot run at another code than the one the trim bench picks.

The kit's models run in ngspice's HSPICE compatibility mode, which signoff
sets. In that mode each new temperature solves from the ``.nodeset`` again,
and each point took about 20 Newton iterations where the mode off takes 3.
From a start at 25 C every point below it also needed gmin stepping, so the
deck starts from the estimate of the testbenches at -40 C (``cliprim.startpoint``),
with the mirror gate a fixed VSG below the supply. From the tt estimate,
every point of sf_cold needed gmin stepping as well, so the two crossing
corners give the deck the estimate's shifts of their MOS section as corner
parameters (``start_mirror``, ``start_pair``, ``start_load``).

Line and idd benches
--------------------

A deck does not know its corner, and the code must be the corner's, so the
line and idd benches are commands. Each writes its deck into the run's
folder with the header and netlist that signoff gives, the corner's code
from ``benches/trim_codes.toml`` and the estimate of the corner's MOS section
as its start, runs ngspice with one thread, holds every point to the sizing
window and prints its figures. The line figure is the greatest less the least
VREF over the sweep, divided by 0.36 V, which is never below the end-to-end
slope. The supply current includes the branch that M5 drives into the
testbench's copy of VREF, which ``biasgen`` will take.

Results
-------

The figures below are from ``.ci/run`` on a fresh clone of commit f22d2ad,
whose ``bgr`` holds the start-up and the VREF filter (runs under
``build/signoff/refbias/spec/`` of that clone). Every one of the 2176 points
of each trim run lay inside its window. The chosen code is 15 at every
corner, as recorded. These runs leave out the body TC of ``res_xhigh_po``,
which ngspice drops with the combined models. With the TC the chosen code
moves to 16 to 18 (Error amplifier, section Model sets), and the supply
current at 125 C is higher, which no bench has measured.

.. list-table:: bgr on its schematic, code 15
   :header-rows: 1

   * - Corner
     - Drift at 1.62 and 1.98 V
     - VREF over temperature, both supplies
     - Line at -40, 27 and 125 C
     - Supply current, both supplies
   * - tt
     - 1.875 and 1.364 ppm/K
     - 556.10 to 556.43 mV
     - 0.241, 0.381 and 0.616 mV/V
     - 12.83 to 13.58 uA
   * - ss_cold
     - 4.304 and 2.984 ppm/K
     - 556.36 to 556.86 mV
     - 0.274, 0.383 and 0.610 mV/V
     - 11.16 to 11.82 uA
   * - ff_hot
     - 2.172 and 3.245 ppm/K
     - 555.68 to 556.07 mV
     - 0.225, 0.383 and 0.625 mV/V
     - 15.09 to 15.95 uA
   * - sf_cold
     - 2.811 and 3.590 ppm/K
     - 555.22 to 555.66 mV
     - 0.320, 0.385 and 0.609 mV/V
     - 11.16 to 11.85 uA
   * - fs_hot
     - 2.333 and 1.508 ppm/K
     - 556.23 to 556.59 mV
     - 0.218, 0.387 and 0.637 mV/V
     - 15.06 to 15.91 uA

Every row is met on the schematic: VREF within 0.50 to 0.60 V, drift at most
4.30 ppm/K against 30 ppm/K, line at most 0.637 mV/V against 2 mV/V and the
supply current of ``bgr`` at most 15.95 uA. The idd row covers ``bgr`` with
``biasgen``, which is not built, so the row stays open. Against the run at
commit 520c170, before the start-up and the filter, the supply current is
1.0 to 1.8 uA higher, because the start-up's always-on current and its
threshold pull-down flow at all times. VREF is about 0.02 mV lower at the
ends of its range, as ngspice's gmin at the filtered port draws its current
through R_F (Start-up and VREF filter of bgr, section Leakage into VREF at
125 C), and the drift moved by at most 0.08 ppm/K.

At tt, sf_cold and fs_hot the drifts equal those of the trim study within
0.001 ppm/K. At ss_cold and ff_hot they differ by up to 0.65 ppm/K (3.66
against 4.30 ppm/K at ss_cold, 1.62 V), because the studies ran ngspice
without the kit's compatibility mode. The same deck at ss_cold, code 15,
1.62 V gives VREF 21 uV higher at 25 C and 9 uV lower at 125 C with the mode
on, while tt agrees within 0.1 uV. The sign-off figures are the ones with
the mode on, and the studies stay to be run again with it
(``brief:study:compat_mode``).

Checks of the figures
---------------------

``tests/test_bgr_bench.py`` compares each figure that the project computes
with a hand calculation or a second simulation at one corner:

- the drift and code of the recorded tt run (``tests/cases/trim_tt_run.txt``,
  from the run at 1.62 V) against a plain loop over all 32 codes and the box
  formula written out, 15 and 1.9549 ppm/K both ways;
- the line at tt, 27 C (``tests/cases/line_tt_27_run.txt``) against run
  ``line_tt_27`` of the supply study, 0.3800 against 0.38 mV/V;
- the supply current at tt near 27 C (``tests/cases/idd_tt_1p62_run.txt``)
  against five branch currents and the amplifier's tail and pull-up
  currents of run ``amp_noise_tt_27``, 11.795 against 11.867 uA.

The same file reads synthetic runs with a missing, repeated, short, garbled
and unsorted block, points just outside the window by current and by A - B,
a choice of code where the two supplies prefer other codes (in both orders),
a missing environment, a missing run, and missing or garbled code files.
Each must fail. It also holds the trim deck's ``.nodeset`` to the start-point
estimate and the crossing corners' parameters to its shifts.

Planted faults
--------------

Two faults are planted on the rows of the trim bench, each a patch in
``tests/faults/`` and a ``[[fault]]`` of ``signoff/refbias.toml`` on the
item ``ROW/schematic``, because the row itself stays open until the layout
exists.

.. list-table:: Planted faults of the trim bench
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Outcome
   * - ``r4a_half``
     - a second R4 string with its R4a across the first, R4a alone at half
       value
     - ``spec:drift/schematic``
     - not caught, a listed miss. The trim search moves to code 8, and the
       drift after it is at most 17.70 ppm/K (ss_cold, 1.62 V) against
       30 ppm/K. VREF sits 568 to 570 mV and the branch current 4.8 to 7.6%
       above its sizing value, inside the window.
   * - ``input_pair_missized``
     - every unit of side A of the pair (gate INP) netlisted at W 8 um, the
       other side at 10 um
     - ``spec:VREF/schematic``
     - not caught, a listed miss. The offset of the mis-sized pair leaves
       ``bgr`` in a false state at every point of every run (branch current
       0.083 of its sizing value at tt, 0.043 at ss_cold, 3e-5 at ff_hot,
       7e-6 at sf_cold and 5e-4 at fs_hot, each at -40 C and code 0), so
       the post script refuses the run and prints no VREF. signoff counts a
       bench that gives no figure as an error of the row, not a fail, so the
       fault is no catch (``signoff run`` with this fault alone, 1657 s on
       eight cores, its clean copy included).

The figures of ``r4a_half`` at five corners come from
``python3 benches/study/run_r4_halved.py`` (941 s with three workers, record
``benches/study/r4_halved.json``), which runs the trim deck and the post
script's reading and code choice on a copy of the netlist with the kit's
compatibility mode, runs ``trim_r4a_CORNER``. The fault's own signoff run
at tt gave the same code and 16.51 ppm/K. The same script halves R4a and
R4b together (runs ``trim_both_CORNER``), the case of DR1 of the design
review, and the search then moves to code 23 with at most 9.95 ppm/K
(ss_cold, 1.62 V).

Neither fault runs in CI. Both are listed with ``release = true``, so only
``signoff run signoff/refbias.toml --release`` plants them. Each simulates the
trim bench at five corners and both row supplies, ten runs of about 240 s
each in the kit's compatibility mode, and the two together would take CI past
its 60 minutes on two cores. ``signoff/pending`` lists that as
``brief:ci:trim_faults`` and the miss as ``brief:fault:r4a_half``.

Wall time
---------

``.ci/run`` on a fresh clone of commit 13e613b, with an empty HOME, took
18 min 8 s on this eight-core machine: ``make`` 23 s, ``make test`` 302 s and
the whole ``signoff run`` 761 s, of which the spec check took 746 s. The ten
trim runs took 4094 s of run time together, about 410 s each with eight runs
sharing the machine, and their spec check ended 746 s after it began. The 15
line runs took 117 s and the ten idd runs 69 s together. The trim bench is
therefore about 95% of the benches' run time, and the spec check, which it
sets, 746 of the 761 s of the whole run.

On two cores (``taskset -c 0,1`` on a fresh clone of commit 4cdf056, empty
HOME, with other work on the remaining cores) ``.ci/run`` took 28 min 7 s:
``make`` 22 s, ``make test`` 216 s and the whole ``signoff run`` 1446 s, of
which the spec check took 1424 s. That leaves about 32 minutes of the 60 for
the benches still to come.

With the start-up, the filter and their two benches (``taskset -c 0,1`` on a
fresh clone of commit f22d2ad, empty HOME, no other simulation running)
``.ci/run`` took 53 min 17 s: ``make`` 28 s, ``make test`` 274 s and the
whole ``signoff run`` 2894 s, of which the spec check took 2872 s and drc,
lvs and pex 320, 925 and 925 s beside it. The ten trim runs took 3055 s of
run time together, the twenty startup runs 1061 s and the twenty
startup_offset runs 1405 s, the line and idd runs 167 s. That leaves about
7 minutes of the 60. The noise bench still to come must fit there, or a
bench must become cheaper first.

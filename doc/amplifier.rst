Error amplifier
===============

The error amplifier ``amp`` holds node A of the reference core equal to node
B. It ports Fig. 2 of the 1 V paper (Curvature-Compensated BiCMOS Bandgap
with 1-V Supply Voltage, Section III) to CMOS. A common-centroid pfet_01v8_lvt
pair takes A and B, diode-connected nfets in weak inversion load its drains,
and a push-pull second stage drives the core's mirror gate G. Every device
comes from a library cell. The schematic ``xschem/amp.sch`` is written by
``python3 -m cliprim.symbols --schematic xschem/amp.sch``, and its netlist
``netlist/amp.spice`` by ``make netlist``.

The tail is a pfet on G, so the amplifier's bias follows the core current as
in the paper. The load on drain DA is copied at twice its current into the
pull-down of the output. The load on drain DB is copied into a pfet diode on
node X, whose copy is the pull-up. That pfet diode has the unit of the core
mirror and carries the core mirror's current density, so the quiescent
output sits one core VSG below VDD, which is the voltage that G needs. The
output therefore follows VDD, and the drain voltages of each copied pair
match, so the systematic input error is small (-13.5 uV at tt, 27 C, run
``bgr_tt27`` of the offset study). A 4.99 pF Miller capacitor from the MIM
array joins the output to DA.

.. list-table:: Ports of ``amp``
   :header-rows: 1

   * - Port
     - Direction
     - In ``bgr``
   * - INP
     - input
     - B, the top of R1
   * - INN
     - input
     - A, the emitter of Q1
   * - OUT
     - output
     - G, the gate of the core mirror M1 to M5
   * - VDD
     - supply
     - VDD
   * - VSS
     - supply
     - VSS

.. list-table:: Devices of ``amp``, currents at tt, 27 C from run ``amp_noise_tt_27``
   :header-rows: 1

   * - Instance
     - Cell
     - Devices
     - Current
   * - XT
     - ``mirror_p_tail``
     - tail, two units of W 24, L 4 (pfet_01v8), gate on OUT
     - 1.47 uA, the core's branch current
   * - XP
     - ``input_pair_lvt_large``
     - pair, 16 units of W 10, L 4 a side (pfet_01v8_lvt) in four groups a
       row, well on the source
     - 0.73 uA a side
   * - XLA, XLB
     - ``mirror_n_amp``
     - diode of eight units of W 20, L 4 (nfet_01v8) and its copy of 16
       units
     - 0.73 uA in the diode, 1.52 uA in the copy
   * - XPU
     - ``mirror_p_amp``
     - pull-up diode and its copy, two units of W 24, L 4 each
     - 1.52 uA each
   * - XCM
     - ``mim_array_miller``
     - 16 units of cap_mim_m3_1, 4.99 pF, OUT to DA
     -

The amplifier draws about three times the branch current. That is 4.51 uA
at tt, 27 C, 3.77 uA at ss_cold, -40 C and 5.46 uA at ff_hot, 125 C (runs
``amp_noise_CORNER_TEMP``), against the 2 to 3 uA that the architecture's
supply budget allowed. The copies run at twice the load current because the
pull-up diode must carry two core units' current to match the core's VSG,
and two units of W 24, L 4 match better than one.

The closed reference
--------------------

``bgr`` (``xschem/bgr.sch``, ``netlist/bgr.spice``) is ``bgr_core`` with
``amp``, the start-up and the VREF filter (Start-up and VREF filter of bgr). The loop is negative when G rises with B - A, because a higher G
lowers the mirror current and with it B - A (the slope d(B - A)/dG is
-0.709 V/V at tt, see Sizing). B therefore drives INP, and A drives INN,
whose load feeds the pull-up side of the output stage, as the architecture
requires.

.. list-table:: Ports of ``bgr``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VREF
     - output
     - reference voltage, through R_F; drive only a high-impedance input,
       such as a MOS gate
   * - IOUT
     - output
     - M5's copy of the branch current, for the bias block
   * - TRIM0 to TRIM4
     - input
     - trim code, TRIM4 most significant, 0 V or VDD
   * - VDD, VSS
     - supply
     -

Without its start-up the loop can settle in a false state. A first run of
the first sizing at ss, -40 C, 1.62 V from the tt starting point settled at
a branch current of 0.44 uA with VREF at 0.19 V, where both diodes are off
and A equals B through R2a and R2b alone. Started at that state, the core
with the amplifier but without the start-up settles at 0.39 uA with VREF at
0.17 V, and ``tests/test_amp.py`` holds that the window refuses it. From the
same start, ``bgr`` with its start-up solves to the intended point. Every DC testbench
of ``bgr`` therefore starts from a ``.nodeset`` at the intended point of its
corner and temperature (``benches/study/bgr_deck.py``) and fails when the
branch current leaves the 10% window of the sizing script for its model set,
or when A - B exceeds 10 mV (Sizing, section Operating-point window). Every
figure below passed that window.

The amplifier also has the input START_N, which the start-up holds low
while it is active, and which turns on the pfet XST that lifts DA. Every
study below except the trim study of ``bgr`` ran before XST, the start-up
and the filter were added, and the testbenches of the amplifier alone tie
START_N to VDD, which turns XST off. The trim study ran again on ``bgr``
with all three.

The testbenches of the amplifier alone hold INP at the input common mode and
drive INN from a servo that holds OUT at the target G through a low-pass of
1e9 s. The DC point is then closed, and any AC frequency sees the amplifier
open. The input offset is V(INN) - V(INP) at the DC point.

Each study below is one script that runs its ngspice decks with one thread
each and writes a record into ``benches/study``. The record holds the name
and ngspice command of each run, and each figure below names its run. The
studies are not sign-off rows, and you run them again after any change of
the amplifier, its cells or the sizing parameter file.

Saturation margins
------------------

``python3 benches/study/run_op_margins.py`` (20 s, record
``op_margins.json``) runs the operating point of ``bgr`` at code 15 at
ss_cold and fs_hot (1.62 V) and at ff_hot and sf_cold (1.98 V), each at -40,
27 and 125 C. The twelve runs ``op_CORNER_TEMP`` held their branch currents
at 1.0002 to 1.0024 times the sizing value. The kit's MOS devices are
subcircuits, so the script finds the BSIM4 instance inside each of them (for
example ``m.xbgr.xamp.xt.xm1_1.msky130_fd_pr__pfet_01v8``) and saves
``vgs``, ``vds``, ``vth``, ``vdsat`` and ``id`` of each unit. Units that
share all terminals form one device, which gives 24 devices, and the 50
dummies are left out. Note that ngspice gives a pfet's figures as positive
magnitudes.

A device that must be saturated must keep ``|VDS| - |VDSAT|`` of at least
50 mV. The ten trim switches are listed and not judged. Those of bits 0 to 3
were on at all twelve points with 12 to 26 uV across them, and those of
bit 4 were off.

.. list-table:: Least margin of each device, runs ``op_CORNER_TEMP``
   :header-rows: 1

   * - Devices
     - Least ``|VDS| - |VDSAT|``
     - Run
   * - tail
     - 174.6 mV
     - ``op_ss_cold_m40``
   * - pair, both sides
     - 109.2 mV
     - ``op_fs_hot_125``
   * - load diodes LA, LB
     - 243.9 mV
     - ``op_sf_cold_125``
   * - nfet copies (pull-down, copy of LB)
     - 418.9 mV
     - ``op_ss_cold_m40``
   * - pull-up diode and pull-up
     - 760.2 mV
     - ``op_fs_hot_125``
   * - core mirror M1 to M5
     - 749.6 mV (M4)
     - ``op_fs_hot_m40``

All devices meet the limit, and all of them work in weak or moderate
inversion (VGS - VTH from -108 to +14 mV).

.. list-table:: Headroom against the Error amplifier section of the architecture (DR11)
   :header-rows: 1

   * - Figure
     - Architecture
     - Simulated
     - Run
   * - Pair source V(S)
     - near 0.69 V
     - 0.599 V
     - ``op_ff_hot_125``
   * - Pair VSD, V(S) - V(DA)
     - 0.38 V
     - 0.273 V
     - ``op_ff_hot_125``
   * - Tail VSD, VDD - V(S)
     - about 0.17 V
     - 0.232 V
     - ``op_ss_cold_m40``
   * - Lowest and highest G
     - 0.44 to 0.5 V, about 1.2 V
     - 0.451 V, 1.102 V
     - ``op_ss_cold_m40``, ``op_ff_hot_125``

The pair keeps less than the 0.38 V that the architecture expected, and its
least margin lies at the crossing fs_hot, 125 C (VSD 0.175 V), where the
slow nfet loads need the most VGS and the fast lvt pair the least VSG. G
needs only 1.10 V at ff, 125 C, and both output devices keep over 0.4 V of
margin at the ends of its range.

The study fails when a ``vds`` differs from its node voltages by over 1 mV.
The tail's ``vds`` at ``op_ss_cold_m40`` is 0.232115 V against VDD - V(S) =
0.232126 V, and the pull-down's and the pair's match V(G) and V(S) - V(DA)
within 0.5 and 2.8 uV. It also holds two ``vdsat`` figures within 35% of
2 VT (40.18 mV at -40 C), where the load diode gives 31.96 mV and the pair
35.05 mV (``op_ss_cold_m40``). Note that BSIM4's ``vdsat`` tends to 2 VT
over the body factor in weak inversion, while the drain current saturates
only near 4 VT. Held to ``|VDS| - max(|VDSAT|, 4 VT)``, the pair would keep
37.8 mV at fs_hot, 125 C and miss 50 mV, while the other devices keep at
least 151.8 mV. The project's limit is the one on BSIM4's ``vdsat``.

Input offset
------------

``python3 benches/study/run_amp_offset.py`` (128 s, record
``amp_offset.json``) first runs ``bgr`` at tt, 27 C, 1.8 V and code 15 (run
``bgr_tt27``). Its A (0.66992 V) becomes the common mode on INP and its G
(0.75139 V) the target of the servo. The amplifier deck is then run with the
section ``tt_mm`` and ``.options seed=N`` for N from 1 to 40 (runs
``amp_mm01`` to ``amp_mm40``), two at a time. A sample counts only when OUT
lies within 10 mV of the target and the tail current within 5% of its
nominal 1.466 uA, and any other sample stops the study with exit 2. The
offsets go to ``build/study/offset/amp_offset.table``.

.. list-table:: Input offset, runs ``amp_mm01`` to ``amp_mm40``
   :header-rows: 1

   * - Figure
     - Value
   * - Sigma (95% interval from chi-square, 39 degrees of freedom)
     - 0.814 mV (0.666 to 1.045 mV)
   * - Mean, and mean minus and plus 3 sigma
     - -0.197 mV, -2.638 and +2.243 mV
   * - Largest magnitude
     - -2.515 mV (``amp_mm34``)
   * - Hand estimate of the sigma
     - 0.930 mV
   * - Budget of the sigma (DR2)
     - 1.3 mV

Three runs check the extraction. Without mismatch (``amp_nominal``) the
offset is -13.48 uV, the same as A - B in ``bgr_tt27``. A source of 1.000 mV
in series with INP (``amp_shift``) moves it by 0.99994 mV, and seed 1 run
again (``amp_mm01_repeat``) gives the same 0.13725 mV.

The hand estimate adds four shares in quadrature from the mismatch studies
of Primitives (section Device sizes from the mismatch model), each current
error being referred to the input through the pair's gm/Id of 18.41/V. The
pair gives 0.649 mV, from 0.9175 mV for eight units a side
(``pair_W10L4x8_mm01`` to ``mm40``) scaled to 16. Each load to its copy
gives 0.233 mV, from 0.7007% for 8 against 8 units of W 10
(``load_W10L4x8_mm01`` to ``mm40``) scaled to 0.429% for 8 against 16 units
of W 20. The pull-up diode to its copy gives 0.580 mV, from 1.067% for two
core units against two (``mirror_W24L4_mm01`` to ``mm40``).

The Monte Carlo comes out at 0.87 of that estimate, and at 0.88 of the
0.920 mV that the amplifier's own gm/Id (run ``amp_nominal``) gives. Each run
also writes the threshold of every unit, which splits the offset of each
sample into the four shares, and their sum follows the simulated offset within
0.059 mV rms. Over these 40 draws the shares are 0.657, 0.229, 0.229 and
0.413 mV, so the pull-up diode drew 29% below its hand figure. A fit of the
offsets to the shares weights the pair by 0.92, the loads by 1.00 and the
pull-up diode by 1.03 and leaves 0.015 mV rms, so no share is missing from the
estimate.

An offset reaches VREF through the error gain, which the supply study
measured as 12.50 to 13.69 (see Error gain). The table takes the largest,
13.685 (run ``line_fs_hot_m40_core_step``), with the core mirror's 5.9 mV
of VREF sigma (DR23). The untrimmed Monte Carlo row holds all 40 samples
within 0.50 to 0.60 V when the VREF sigma is at most 12 mV.

.. list-table:: VREF sigma at an error gain of 13.685
   :header-rows: 1

   * - Amplifier sigma
     - Amplifier share
     - With the core mirror
   * - 0.814 mV, Monte Carlo
     - 11.13 mV
     - 12.60 mV
   * - 0.930 mV, hand estimate
     - 12.73 mV
     - 14.03 mV
   * - 1.3 mV, budget of DR2
     - 17.79 mV
     - 18.74 mV

The amplifier meets the 1.3 mV of DR2, but the VREF sigma misses 12 mV by
0.6 mV. Beside the mirror's 5.9 mV, 12 mV leaves the amplifier 0.764 mV of
offset sigma at this gain. At the 13.10 of tt, 27 C the total is 12.2 mV,
still over. The mc testbench of ``bgr`` is not built.

Input error over the supply
---------------------------

The amplifier is specified by its input error rather than its gain (DR6,
DR10). Over 1.62 to 1.98 V the error between A and B may move by at most 40 uV
at each corner and temperature. The study
``python3 benches/study/run_ab_error.py`` (203 s, record ``ab_error.json``)
runs ``bgr`` at code 15 at all five corners and at -40, 27 and 125 C, fifteen
runs ``line_CORNER_TEMP``. Each is one ``dc vdd 1.62 1.98 0.01`` sweep with
the set TRIM bits on VDD. It starts from the shared ``.nodeset`` with the
amplifier nodes S, DA, DB and X taken from the amplifier alone at the
estimated point (runs ``line_CORNER_TEMP_start``). All 555 steps lay inside
their window. The span of a run is the greatest minus the least A - B.

.. list-table:: Span of A - B and end-point slope of VREF over 1.62 to 1.98 V, runs ``line_CORNER_TEMP``
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 20.01 uV, 0.240 mV/V
     - 16.39 uV, 0.380 mV/V
     - 13.23 uV, 0.614 mV/V
   * - ss_cold
     - 20.60 uV, 0.265 mV/V
     - 16.30 uV, 0.376 mV/V
     - 13.09 uV, 0.606 mV/V
   * - ff_hot
     - 19.83 uV, 0.232 mV/V
     - 16.60 uV, 0.388 mV/V
     - 13.46 uV, 0.626 mV/V
   * - sf_cold
     - 21.93 uV, 0.317 mV/V
     - 16.49 uV, 0.384 mV/V
     - 13.12 uV, 0.607 mV/V
   * - fs_hot
     - 19.43 uV, 0.217 mV/V
     - 16.50 uV, 0.386 mV/V
     - 13.69 uV, 0.636 mV/V

A - B falls steadily as VDD rises, at tt, 27 C from -4.83 to -21.23 uV and
in the worst run, ``line_sf_cold_m40``, from +9.24 to -12.69 uV. G follows
the supply with dG/dVDD of 1.00035 to 1.00042. The VREF slope is a first look
at the 2 mV/V line row and not its testbench.

The amplifier alone in the servo testbench at the B and G of each end (runs
``line_CORNER_TEMP_amp_low`` and ``_high``) matches each closed-loop change
within 0.004 uV. With its output held at exactly the low-end G plus the
supply step (``_amp_tracking``) it gives all but 0.013 uV of the span. That
rest is the core's part, because G rises slightly more than VDD. At tt,
27 C, G gains 0.14 mV on the supply over the sweep, and the amplifier's
85.23 dB at 1.98 V (``line_tt_27_amp_gain``) turns that into 7.7 nV at the
input, against 7.5 nV simulated.

The span comes from the two nfet copies. When VDD rises, both see their
drains rise, but the extra current of the LB copy raises the VSG of the pfet
diode, so X falls slightly against VDD. The output copy then sees more drain
voltage than the X copy, and the input must make up the difference in
current. The tail adds to this through its channel-length modulation. A
cascode on the output nfet, which the architecture names as the remedy,
would therefore have to be placed on the X copy as well. The device figures
behind this account were worked out on the first sizing only and are not
part of the records.

Error gain
~~~~~~~~~~

The error gain was found larger than the architecture's formula (DR26 of the
design review). Runs ``line_CORNER_TEMP_core`` close the core with the ideal
amplifier of the trim study, and ``line_CORNER_TEMP_core_step`` hold B 20 uV
above A, which gives the error gain from B - A to VREF. The core's own line
plus that gain times the slope of B - A matches the VREF line of ``bgr``
within 0.0012 mV/V in all fifteen runs.

.. list-table:: Error gain from B - A to VREF
   :header-rows: 1

   * - Source
     - Gain
   * - R3 (1/R1 + 1/R2 + 1/R4), cliprim architecture, section Error gains
     - 9.69
   * - The same with the emitter resistances VT / I of Q1, Q2 and Q3
     - 13.10
   * - Runs ``line_tt_27_core_step``, ``line_CORNER_m40_core_step`` and
       ``line_CORNER_125_core_step``
     - 13.10, 13.67 to 13.69, 12.50

The formula treats Q1 and Q2 as voltage sources, but at tt, 27 C each
carries about 0.7 uA, and its VT / I of about 37 kohm is of the order of R1
and R4. The simulated gain is 1.35 times the formula and 1.46 times the gain
of 9 on which the architecture's offset, noise and line budgets rest. The
core's own line is about -0.52 mV/V at -40 C, -0.22 mV/V at 27 C and
+0.15 mV/V at 125 C, so it partly cancels the amplifier's share when cold.

All fifteen runs meet the 40 uV of DR6, the worst at 55% of it. The 40 uV came
from 1 mV/V of line at a gain of 9. At the simulated gain 1 mV/V allows
26.3 uV at -40 C, 27.5 uV at 27 C and 28.8 uV at 125 C, against worst spans
of 21.93, 16.60 and 13.69 uV, and the worst run gives 13.67 x 21.93 uV /
0.36 V = 0.83 mV/V.

Loop gain
---------

``python3 benches/study/run_loop.py`` (115 s with three ngspice workers,
record ``loop.json``) assembles ``bgr`` from ``bgr_core`` and ``amp`` with a
Tian probe in the wire from the amplifier output to G (Striving for
Small-Signal Stability). Each deck makes two AC runs from 0.01 Hz to 1 GHz,
one with 1 V in the series source ``Vprobe`` and one with 1 A in the shunt
source ``Iprobe``, and the operating point before and after them must lie
in the window. ``cliprim.loop`` forms T = (Tv Ti - 1)/(Tv + Ti + 2), with
Tv = -V(out)/V(g) and Ti = (1 - i)/i, where i is the current in ``Vprobe``.

Stability rule
~~~~~~~~~~~~~~

Because the tail hangs on G, T(0) can have either sign under mismatch, so
``cliprim.loop`` judges T for both. The phase of T is unwrapped along the
sweep, and its multiple of 360 deg is fixed at the lowest frequency, where T
reads 0 deg when T(0) is positive and -180 deg when T(0) is negative. The
phase margin is 180 deg plus the phase where abs(T) crosses 1. A loop passes
when abs(T) crosses 1 exactly once, the phase there lies between -180 and
0 deg, the margin is at least 45 deg and abs(T(0)) is at least 40 dB. Every
other outcome fails with exit 1, and a run that is missing or cannot be read
exits 2. The command prints ``t0_sign`` next to the other figures.

A loop with negative T(0) is stable only when its open loop has one pole in
the right half plane. Its phase then rises from -180 deg and crosses near
-90 deg, as a stable loop with positive T(0) does. A latch has no such pole.
Its phase falls from -180 deg and crosses near -270 deg, so it fails.

The multiple of 360 deg is fixed at the bottom of the sweep and not at the
top, because the phase at the top counts the right-half-plane zeros of T,
which the sweep cannot show. In every run below, T lags 531 to 533 deg at
1 GHz, where abs(T) levels out near -41 dB (``phase_top_deg`` in the
record). With the branch in (-360, 0] at 1 GHz, ``loop_probe_tt_27`` would
read 360 deg high and cross at +265.04 deg.

The gain margin is read where the phase first falls through -180 deg above
the crossing. It tells you how far the loop gain can rise, for either sign.
A loop with negative T(0) also fails if its gain falls until abs(T(0))
reaches 1, and the 40 dB floor covers that side.

Corners
~~~~~~~

Each corner runs at its own supply and at code 15. The step runs
(``loop_step_CORNER_TEMP``) put 10 nA for 2 us into the amplifier output of
the closed loop and follow G for 28 us after the pulse, with the operating
point before and at the end held to the window.

.. list-table:: Loop gain and step of ``bgr`` at the corners, runs ``loop_probe_CORNER_TEMP`` and ``loop_step_CORNER_TEMP``
   :header-rows: 1

   * - Case
     - T(0)
     - abs(T(0))
     - Crossing
     - Phase margin
     - Gain margin
     - G excursion
     - G at the end
   * - tt, 27 C
     - positive
     - 80.55 dB
     - 114.18 kHz
     - 85.04 deg
     - 14.00 dB at 762 kHz
     - 0.435 mV
     - within 1 nV
   * - ss_cold, -40 C
     - positive
     - 76.85 dB
     - 117.37 kHz
     - 84.73 deg
     - 13.52 dB at 763 kHz
     - 0.390 mV
     - within 1 nV
   * - ff_hot, 125 C
     - positive
     - 82.59 dB
     - 108.66 kHz
     - 85.35 deg
     - 14.30 dB at 734 kHz
     - 0.491 mV
     - within 1 nV
   * - sf_cold, -40 C
     - positive
     - 81.61 dB
     - 120.55 kHz
     - 85.27 deg
     - 13.54 dB at 793 kHz
     - 0.372 mV
     - 48 nV
   * - fs_hot, 125 C
     - positive
     - 79.69 dB
     - 105.33 kHz
     - 85.12 deg
     - 14.41 dB at 718 kHz
     - 0.514 mV
     - within 1 nV
   * - tt, -40 C
     - positive
     - 79.91 dB
     - 150.67 kHz
     - 83.35 deg
     - 13.14 dB at 877 kHz
     - no step run
     -
   * - tt, 125 C
     - positive
     - 80.71 dB
     - 84.08 kHz
     - 86.69 deg
     - 14.62 dB at 638 kHz
     - no step run
     -

Every case passes, and the least margin is 83.35 deg at tt, -40 C
(``loop_probe_tt_m40``). No step swings 1 nV or more past its point after
the pulse, and every step ends within 100 uV of its point, so it settles.

The gain margin
of 13.1 to 14.6 dB at 638 to 877 kHz is set near the right-half-plane zero
of the Miller capacitor at gm / (2 pi Cc) = 37.3 uS / (2 pi 4.99 pF) =
1.19 MHz, with the gm of the LA copy from run ``amp_noise_tt_27``. That
zero alone gives a phase margin of 90 deg - atan(114.2 / 1190) = 84.5 deg at
tt, 27 C, against 85.04 deg.

Mismatch
~~~~~~~~

The ten ``tt_mm`` seeds run at tt, 27 C (runs ``loop_probe_mm01`` to
``loop_probe_mm10`` and ``loop_step_mm01`` to ``loop_step_mm10``).

.. list-table:: Loop gain and step of ``bgr`` with mismatch, runs ``loop_probe_mmNN`` and ``loop_step_mmNN``
   :header-rows: 1

   * - Seed
     - T(0)
     - abs(T(0))
     - Crossing
     - Phase margin
     - Step
   * - 1
     - positive
     - 64.16 dB
     - 113.06 kHz
     - 85.04 deg
     - settled
   * - 2
     - positive
     - 87.40 dB
     - 129.27 kHz
     - 84.48 deg
     - settled
   * - 3
     - positive
     - 96.52 dB
     - 121.51 kHz
     - 84.94 deg
     - settled
   * - 4
     - positive
     - 67.13 dB
     - 106.10 kHz
     - 84.95 deg
     - settled
   * - 5
     - positive
     - 86.62 dB
     - 114.67 kHz
     - 85.19 deg
     - settled
   * - 6
     - negative
     - 82.65 dB
     - 120.93 kHz
     - 84.72 deg
     - settled
   * - 7
     - negative
     - 67.99 dB
     - 104.47 kHz
     - 85.33 deg
     - settled
   * - 8
     - negative
     - 69.82 dB
     - 110.67 kHz
     - 85.30 deg
     - settled
   * - 9
     - positive
     - 94.46 dB
     - 120.74 kHz
     - 84.87 deg
     - settled
   * - 10
     - negative
     - 65.17 dB
     - 108.08 kHz
     - 85.18 deg
     - settled

All ten seeds pass, the four with negative T(0) among them, and the least
margin is 84.48 deg at seed 2. The ten steps move G by 0.397 to 0.467 mV,
swing less than 1 nV past the point after the pulse, and end within 1 nV
of it.

Closed loop against the margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 85 deg the step into OUT shows no overshoot, and the step of S in the
model below shows none for any margin down to 70 deg either, so a step
judged by its overshoot cannot check the margin. The study therefore drives the closed loop of the first seed with negative T(0) (run
``loop_compare_mm06``) with a 1 mV source in series with the amplifier's INN
input, once in AC and once as a step with a 10 ns edge. V(ain) - V(b) over
the source is the sensitivity S = 1/(1 + T).

At the crossing abs(T) is 1, so the margin alone predicts S there as
1/(1 - exp(j PM)). The step of S is predicted by a loop T = wc exp(-s tau)/s
whose crossing wc and delay tau give the probe's crossing and margin. The
first half time constant after the edge is left out, because loops of the
same margin differ there with the makeup of their lag (a pole, a zero or a
delay), by up to 0.09 of the step. Both predictions are repeated with half
the margin and with a margin of the other sign, and both of those must miss.

.. list-table:: Closed loop at seed 6 against the margin of ``loop_probe_mm06`` (120.93 kHz), run ``loop_compare_mm06``
   :header-rows: 1

   * - Margin assumed
     - S predicted at the crossing
     - Gap to S simulated
     - Gap to the step, share of 1 mV
   * - 84.72 deg (probe)
     - 0.7421 at 47.64 deg
     - 0.034
     - 0.063
   * - 42.36 deg (half)
     - 1.3839 at 68.82 deg
     - 0.776
     - 0.615
   * - -84.72 deg (other sign)
     - 0.7421 at -47.64 deg
     - 1.062
     - 2.551

The simulated S at 120.93 kHz is 0.7175 at 45.76 deg. Both gaps of the
probe's margin lie within the tolerance of 0.1, and both wrong margins miss
it by six times or more, so the comparison passes. S moves by about 0.01 per
degree of margin near 85 deg, so the tolerance in S stands for about 10 deg.
A margin that is wrong by less than that is not caught. The injection at INN
is not an ideal break. Above a few MHz the pair's gate takes most of the
step, and S falls to 0.30 at 10 MHz and 0.028 at 1 GHz. Some of the gaps of
the probe's margin may come from the same loading near the crossing, which
was not separated.

Two more runs open the loop at tt, 27 C with a 1e9 H inductor from the
amplifier output to G and drive G through 1 F. The plain break
(``loop_break_tt_27``) gives the same 80.55 dB but 135.04 kHz and 88.62 deg,
because the source then drives G's gate capacitance in place of the
amplifier. With a second ``bgr_core`` whose G hangs on the amplifier output
(``loop_replica_tt_27``) the break gives 114.18 kHz and 85.04 deg, as the
probe does. The DC loop gain also follows from the amplifier's own
83.51 dB (``amp_gain_tt_27``) plus 20 log 0.7089 for the core's slope (run
``sense_open`` of the trim study), which gives 80.52 dB against the
80.51 dB of ``loop_probe_tt_27`` at 1 Hz.

Open-loop gain and mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same script runs the amplifier alone at the common mode and output that
it holds in ``bgr``, with 1 V of AC on INP, and once more with 1 A into OUT
for the output resistance (runs ``amp_gain_CORNER_TEMP``, the cases of the
loop table). At 1 Hz the gain is 83.51 dB at tt, 27 C with 531 Mohm, and it
ranges from 78.19 dB at ss_cold, -40 C (309 Mohm) to 87.10 dB at ff_hot,
125 C (773 Mohm). The architecture expected about 50 dB, and 46 dB at ss,
-40 C.

The gain lies over 30 dB higher because of the tail. Its gate is OUT,
so a rise of OUT lowers the tail current, both output branches follow, and
what is left of their difference cancels most of the output conductance.
Run ``amp_gain_tt_27_tail_held`` holds the tail gate at the DC value of OUT
in a copy of the netlist and gives 43.71 dB. The hand figure Gm / gds =
27.64 uS / 184.5 nS (run ``amp_noise_tt_27``) is 43.51 dB.

That cancellation rests on matching (DR28). With mismatch (``tt_mm``, seeds 1
to 10, runs ``amp_gain_mm01`` to ``amp_gain_mm10``) the gain at 1 Hz spans
66.7 to 81.0 dB, and at seeds 1 and 9 the output resistance is negative (-124
and -395 Mohm), so the DC gain of the amplifier is inverting there. In ``bgr``
with mismatch (runs ``loop_probe_mm01`` to ``loop_probe_mm10``) the DC loop
gain is negative at seeds 6, 7, 8 and 10 (see Mismatch above). The two
lists differ because the loop deck holds the core as well, so a seed draws
other values for the amplifier (A - B in ``loop_probe_mm02`` is -1.57 mV, the
offset in ``amp_gain_mm02`` +0.08 mV).

Input noise
-----------

``python3 benches/study/run_amp_noise.py`` (25 s, record
``amp_noise.json``) solves ``bgr`` at the case (run ``bgr_op_CORNER_TEMP``)
and runs ``noise v(out) vcm dec 20 10 1e6`` on the amplifier alone at that
point (run ``amp_noise_CORNER_TEMP``), saving the channel and flicker noise
of each device. ``cliprim.noise`` interpolates the input-referred spectrum
on log-log axes and integrates it over 100 Hz to 100 kHz, each segment as
the power law through its two points.

.. list-table:: Input-referred noise of ``amp``, runs ``amp_noise_CORNER_TEMP``
   :header-rows: 1

   * - Case
     - 1 kHz
     - 10 kHz
     - Channel noise at 10 kHz, hand estimate
     - 100 Hz to 100 kHz
   * - tt, 27 C
     - 137.4 nV/rtHz
     - 97.4 nV/rtHz
     - 89.6 nV/rtHz, 86.4 nV/rtHz
     - 30.1 uV
   * - ss_cold, -40 C
     - 133.3 nV/rtHz
     - 91.1 nV/rtHz
     - 82.6 nV/rtHz, 81.9 nV/rtHz
     - 28.0 uV
   * - ff_hot, 125 C
     - 145.0 nV/rtHz
     - 106.3 nV/rtHz
     - 98.9 nV/rtHz, 93.3 nV/rtHz
     - 33.0 uV

All three cases miss the 35 nV/rtHz of DR4 (see DR27), at tt by 2.8 times at
10 kHz and 3.9 times at 1 kHz. The record gives 291.5 uV at VREF for tt, 27 C
with the formula's gain of 9.69, before the VREF filter. At the simulated gain
of 13.10 it is 394 uV, against the binding noise row of 150 uV.

All devices are below threshold, so the hand estimate takes each drain
noise as 2qI. It reaches OUT with the gain of its path (2 for the pair and
the load diodes, 1 for the copies and the pull-up mirror, 0 for the tail,
whose noise is common to both sides), and the sum is referred to the input
through Gm = 27.64 uS, twice the gm of one pair side. The estimate is 0.97,
0.99 and 0.94 of the simulated channel noise at the three cases. Device by
device the kit's models give the pfets about half of 2qI and the nfets about
1.6 times, which cancels in the sum. At tt, 27 C the nfet loads and their
copies carry 76% of the channel noise at 10 kHz and 77% of the flicker noise
at 1 kHz, the pull-up mirror 9% and 19%, and the pair 15% and 4%.

The amplifier was not changed for noise. Run ``amp_noise_tt_27_x2`` places
each instance twice in parallel in a copy of the netlist, which doubles
all currents and areas, and both densities fall by exactly half in power
(68.9 and 97.2 nV/rtHz at 10 and 1 kHz). Scaled from ``amp_noise_tt_27``
in the same way, channel noise alone at 35 nV/rtHz needs 6.55 times all
currents, 29.5 uA in the amplifier, and leaves the flicker noise at
104 nV/rtHz at 1 kHz. Splitting the budget's power in halves needs 13.1
times all currents (58.9 uA, tail 19.6 uA) and 17.7 times the area of each
device. The other blocks of the architecture's supply budget take about 13 uA
at tt, so even the first change takes the supply over 40 uA against the
30 uA row. The 35 nV/rtHz of DR4 cannot be met by scaling this amplifier,
and the noise budget must be redone with the simulated share and error gain,
or the amplifier must change.

VREF and drift
--------------

``python3 benches/study/run_trim_bgr.py`` (526 s with both model sets,
records ``trim_bgr.json`` and ``trim_bgr_older.json``) repeats the trim study
with an ideal amplifier (Sizing, section Trim study with an ideal amplifier)
on ``bgr``. This section gives the combined models, which signoff uses, and
section Model sets below the older ones. Each corner is one run
(``trim_CORNER``) that sets all 32 codes by ``alter`` at 1.62 and 1.98 V and
sweeps temperature from 25 C up to 125 C and down to -40 C in steps of 5 K,
and once to 27 C, so that each point starts from its neighbour. G sits
0.36 V higher at 1.98 V, so the run loads the circuit once for each supply,
each copy with the ``.nodeset`` of that supply at 25 C. All 2240 points
of each corner lay inside their window, and ``cliprim.drift`` picks the
code whose worse drift of the two supplies is least. The record also holds
one SHA-1 over the netlist and the cell views that the decks include, and a
test fails when it no longer matches ``build/``.

The chosen code is 15 at every corner, as with the ideal amplifier. The
worst drift is 3.66 ppm/K at ss_cold and 1.62 V, against the drift budget of
11 to 13 ppm/K (DR9) and the 30 ppm/K limit. Note that ngspice 45 drops the
body TC of ``res_xhigh_po_1p41`` with the combined models (DR22), so these
drifts, like those of the ideal amplifier, see a resistor that hardly moves
with temperature. With the older models ngspice applies the body TC, and the
model-set study (section Model sets) gives at most 8.95 ppm/K.

.. list-table:: Drift at code 15, runs ``trim_CORNER``, ideal-amplifier figures in parentheses
   :header-rows: 1

   * - Corner
     - 1.62 V
     - 1.98 V
   * - tt
     - 1.88 (5.10) ppm/K
     - 1.36 (2.46) ppm/K
   * - ss_cold
     - 3.66 (7.28) ppm/K
     - 2.32 (4.67) ppm/K
   * - ff_hot
     - 1.77 (2.87) ppm/K
     - 2.77 (1.29) ppm/K
   * - sf_cold
     - 2.81 (1.66) ppm/K
     - 3.59 (1.86) ppm/K
   * - fs_hot
     - 2.33 (5.74) ppm/K
     - 1.51 (3.07) ppm/K

VREF at 27 C lies 0.021 to 0.053 mV above the ideal amplifier's at 1.62 V
and 0.231 to 0.266 mV above it at 1.98 V, at 555.39 to 556.77 mV over the
corners and supplies. These are figures of the VREF port, after the filter,
which ngspice's gmin of 1e-12 S on the junctions at the port puts about
18 uV below the core's own node VC.

The drift moves by up to 3.6 ppm/K against the ideal amplifier, in either
direction, because the amplifier's input error falls with temperature. At
code 15, A - B falls by 24.7 to 28.6 uV from -40 to 125 C at 1.62 V and by
18.6 to 19.9 uV at 1.98 V. At an error gain of about 13 that moves VREF by
about 0.32 to 0.37 mV and 0.24 to 0.26 mV over the range, 2.6 to 4.0 ppm/K,
which adds to or subtracts from the core's own slope.

The script also sweeps the ideal core at code 15 for each corner (runs
``ideal_CORNER``). At each point VREF of ``bgr`` less VREF of the ideal
core is held against the hand error gain at that temperature (13.76 at
-40 C, 13.10 at 27 C and 12.34 at 125 C, from the node equations with the
PNP conductances) times the change of B - A. VREF of ``bgr`` is read at VC
here, ahead of the filter. The worst residual is 1.7 to 2.5 uV at 1.62 V
and 3.7 to 4.7 uV at 1.98 V, against shifts of up to 405 uV.

At tt, 27 C and 1.8 V, ``bgr`` (run ``compare_bgr``) gives 556.334 mV at
VC (556.316 mV at the VREF port), 167.7 uV above the ideal core (run
``error_gain``), while A - B moved from -0.75 to -13.62 uV. The
``error_gain`` run steps B by 50 and 100 uV and gives a gain of 13.088,
which predicts 168.4 uV, while the formula's 9.69 predicts 124.7 uV. The branch current of 1.4716 uA times R3 (48 units of
7876.2 ohm) gives 556.34 mV, 7 uV from the simulated VREF.

Model sets
~~~~~~~~~~

The PDK gives ngspice two sets of models, and they differ in the TC of the
``res_xhigh_po`` body. Both write the body as a resistor whose value is an
expression of its own voltage. The combined models (``libs.tech/combined``),
which sign-off uses, put the body TC in a ``.model``. ngspice 45 does not
apply a ``.model`` TC to such a resistor, so only the heads follow
temperature, and one 5.3 um unit of ``res_xhigh_po_1p41`` gives 7874, 7877
and 7854 ohm at -40, 27 and 125 C (-15 ppm/K, run ``res_tt``), while the
model states -2361 ppm/K. The older models (``libs.tech/ngspice``) put
tc1 = -1.47e-3/K and tc2 = 2.7e-6/K^2 on the instance line, which ngspice
applies from the circuit's tnom of 27 C. The same unit then gives 8582, 7750
and 6862 ohm (-1345 ppm/K, run ``unit_older_tt_typical`` of
``python3 -m cliprim.sizing --units``). The control deck
``benches/study/behavioural_tc.sp`` (run ``res_behavioural``) shows both
cases with a third resistor, an expression of its own voltage with its TC on
the instance line, which follows tc1.

``python3 benches/study/run_trim_bgr.py`` runs the trim study of ``bgr``
with both sets through the same decks, the combined set as runs
``trim_CORNER`` and the older set as runs ``trim_older_CORNER``, one ngspice
run a corner and set, three at a time. Every point is held to the
operating-point window of its own set (the ``expected_ua`` or
``expected_ua_older`` tables of the sizing parameter file), and all 2240
points of every corner and set lay inside it. The comparison with the
ideal-amplifier core runs with the combined set only. The study took 526 s
of wall time and is recorded in ``benches/study/trim_bgr.json`` (combined)
and ``benches/study/trim_bgr_older.json`` (older, with both sets side by
side). The supply current is the current drawn from VDD by ``bgr`` in its
testbench, which includes the IOUT branch that M5 drives into the copy of
VREF.

.. list-table:: Trim study of ``bgr`` with both model sets, at the chosen code
   :header-rows: 1

   * - Corner
     - Set (run)
     - Code
     - Worse-supply drift
     - VREF at 27 C, 1.62 V and 1.98 V
     - VREF min and max, both supplies
     - Branch current at 27 C, 1.62 V
     - Supply current at 27 C, 1.62 V and 1.98 V
   * - tt
     - combined (``trim_tt``)
     - 15
     - 1.88 ppm/K
     - 556.25, 556.38 mV
     - 556.10, 556.43 mV
     - 1.471 uA
     - 12.94, 13.48 uA
   * - tt
     - older (``trim_older_tt``)
     - 17
     - 7.24 ppm/K
     - 563.15, 563.27 mV
     - 562.91, 563.64 mV
     - 1.514 uA
     - 13.32, 13.87 uA
   * - ss_cold
     - combined (``trim_ss_cold``)
     - 15
     - 3.66 ppm/K
     - 556.63, 556.77 mV
     - 556.37, 556.80 mV
     - 1.281 uA
     - 11.26, 11.74 uA
   * - ss_cold
     - older (``trim_older_ss_cold``)
     - 18
     - 8.17 ppm/K
     - 568.22, 568.34 mV
     - 567.87, 568.72 mV
     - 1.489 uA
     - 13.05, 13.61 uA
   * - ff_hot
     - combined (``trim_ff_hot``)
     - 15
     - 2.77 ppm/K
     - 555.83, 555.97 mV
     - 555.73, 556.07 mV
     - 1.729 uA
     - 15.20, 15.84 uA
   * - ff_hot
     - older (``trim_older_ff_hot``)
     - 16
     - 4.39 ppm/K
     - 557.98, 558.09 mV
     - 557.93, 558.43 mV
     - 1.540 uA
     - 13.59, 14.15 uA
   * - sf_cold
     - combined (``trim_sf_cold``)
     - 15
     - 3.59 ppm/K
     - 555.39, 555.53 mV
     - 555.22, 555.66 mV
     - 1.278 uA
     - 11.27, 11.75 uA
   * - sf_cold
     - older (``trim_older_sf_cold``)
     - 17
     - 8.95 ppm/K
     - 562.82, 562.95 mV
     - 562.47, 563.40 mV
     - 1.474 uA
     - 12.99, 13.54 uA
   * - fs_hot
     - combined (``trim_fs_hot``)
     - 15
     - 2.33 ppm/K
     - 556.41, 556.55 mV
     - 556.23, 556.59 mV
     - 1.731 uA
     - 15.16, 15.80 uA
   * - fs_hot
     - older (``trim_older_fs_hot``)
     - 17
     - 5.00 ppm/K
     - 563.48, 563.60 mV
     - 563.37, 563.89 mV
     - 1.556 uA
     - 13.66, 14.23 uA

The worst drift is 3.66 ppm/K with the combined models and 8.95 ppm/K with
the older ones (sf_cold, 1.62 V), both under the drift budget of 11 to
13 ppm/K and the 30 ppm/K limit.

VREF hardly depends on the model set, because it is R3 times a sum of
currents that each cross a resistor of the same unit, so a TC common to
every resistor cancels, and only the small change of each VBE with its
current remains. The branch current and the supply current carry 1/R(T) of
the unit itself and follow the set. At code 15 and 27 C, 1.62 V the two sets
differ in VREF by at most 1.2 mV (ff_hot, 555.84 against 554.64 mV), while
the branch current differs by up to 14% (ss_cold, 1.281 against 1.462 uA)
and the supply current with it (10.26 against 11.69 uA), all read from the
code 15 points of the study's runs before the start-up and the filter were
added. Those code 15 figures were not read again from the later runs.

The chosen code moves by one to three codes with the older models, because
a current that falls as 1/R(T) changes the slope and the curvature of each
VBE. One code moves VREF at 27 C by about 3.4 mV, so VREF at the chosen code
lies 2 to 12 mV higher with the older set. Note that the untrimmed part
drifts far more with the older models. At code 15 the worse-supply drift is
30.9, 47.7, 21.6, 29.0 and 33.1 ppm/K at tt, ss_cold, ff_hot, sf_cold and
fs_hot (``cliprim.drift`` on the code 15 points of runs
``trim_older_CORNER`` before the start-up was added, not read again since),
against 1.88 to 3.66 ppm/K with the combined models. The trim bench chooses its code per corner, so the drift row holds
with both sets.

Measurement modules and tests
-----------------------------

Each study hands its table to a measurement module of ``cliprim``, which you
can also run on a table of your own. Exit 1 is a miss of the limit. Exit 2
is a missing, garbled or incomplete input, for which the module prints an
error line and gives no verdict.

.. list-table:: Measurement modules
   :header-rows: 1

   * - Command
     - Exit 0 when
     - Exit 2 also for
   * - ``python3 -m cliprim.margins TABLE``
     - every saturated device keeps 50 mV or more
     - a device without figures at a point, an unknown role or type
   * - ``python3 -m cliprim.offset TABLE``
     - the sigma is at most 1.3 mV
     - fewer than 40 samples, a repeated seed
   * - ``python3 -m cliprim.input_error TABLE``
     - the worst span is at most 40 uV
     - a sweep that does not rise, misses 1.62 or 1.98 V by over 0.1 mV,
       or steps by over 10 mV
   * - ``python3 -m cliprim.loop VOLTAGE CURRENT``
     - abs(T) crosses 1 once, the phase there lies between -180 and 0 deg,
       the phase margin is at least 45 deg and abs(T(0)) is at least 40 dB
     - runs on different frequencies
   * - ``python3 -m cliprim.noise SPECTRUM --at 1000 10000``
     - every density asked for is at most 35 nV/rtHz
     - an unsorted spectrum, a frequency outside it

``cliprim.loop`` prints the sign of T(0) with its figures and exits 1 when
any part of that rule fails (see Stability rule). With ``--break`` it reads
one run of a loop opened at AC.

The tests ``tests/test_margins.py``, ``test_offset.py``,
``test_input_error.py``, ``test_loop.py``, ``test_noise.py`` and
``test_trim_bgr.py`` hold each limit with a case just inside and one just
past it, pick each worst or largest with the inputs in both orders, and fail
missing and garbled inputs with exit 2. Each holds its figures to a hand
calculation. The loop tests build both probe runs from an analytic loop and
must return it within 1e-9, the noise tests match a 1/sqrt(f) spectrum and
the closed forms of flicker and white noise, and the offset tests hold the
confidence interval to tabulated chi-square quantiles. A few tests run
ngspice at tt, 27 C, for the shift of the offset deck, a sweep of ``bgr``
against the amplifier alone, the probe against the amplifier gain and the
noise against its hand estimate.
``test_noise.py`` keeps the case that the amplifier meets 35 nV/rtHz as a
listed miss (a strict xfail) with the figures of ``amp_noise_tt_27``.

Sizing of the pair and loads
----------------------------

The pair and its loads were sized three times, and all studies above were
run again on the final sizing.

The first sizing used the pair ``input_pair_lvt_amp`` (eight units of W 10,
L 4 a side), loads of W 10, L 4 and the pull-up of two core units. Its
offset sigma of 0.991 mV (hand estimate 1.181 mV) met the 1.3 mV of DR2.
The supply study then found the error gain to be 12.5 to 13.7 instead of the
formula's 9.7, because of the emitter resistances of Q1 to Q3, and at that
gain 0.991 mV puts the VREF sigma at 14.8 mV with the core mirror's share.

The second sizing doubled the pair to ``input_pair_lvt_large``, widened the
load units to W 20 and gave the pull-up four units of W 24, L 8, the W/L of
two core units. Its offset sigma fell to 0.753 mV. The systematic input
error, however, became -45 uV at tt, 27 C and moved from +17 to -113 uV
between -40 and 125 C at 1.62 V in a run of the supply study. The pfet
diode of L 8 has another VSG than the core's, so X no longer sits at G and
the nfet copies see different drain voltages. An error that moves by 130 uV
with temperature moves VREF by about 1.7 mV and would cost drift, so the
pull-up went back to the core's unit. The results of the second sizing were
not kept in the repository.

The final sizing keeps the doubled pair and the loads of W 20 with the
pull-up of two core units, as in the devices table.

.. list-table:: The three sizings
   :header-rows: 1

   * - Figure
     - First
     - Second
     - Final
   * - Offset sigma (hand estimate)
     - 0.991 mV (1.181 mV)
     - 0.753 mV
     - 0.814 mV (0.930 mV)
   * - A - B at tt, 27 C
     - -11.6 uV
     - -45 uV
     - -13.5 uV
   * - Worst span of A - B over the supply
     - 22.57 uV
     - not kept
     - 21.93 uV
   * - Least phase margin
     - 86.7 deg
     - not kept
     - 83.35 deg
   * - Noise at 10 and 1 kHz, tt, 27 C
     - 109.1 and 172.8 nV/rtHz
     - not kept
     - 97.4 and 137.4 nV/rtHz

The records of the first sizing are in the repository history, the offset,
loop and noise records at commit ``a0355ba`` and the supply record at commit
``657ee06`` (for example ``git show a0355ba:benches/study/amp_offset.json``).

Budgets
-------

.. list-table:: Budgets of the amplifier
   :header-rows: 1
   :widths: 30 20 25 25

   * - Budget
     - Figure
     - Run
     - Verdict
   * - Offset sigma of the pair and loads, 1.3 mV (DR2)
     - 0.814 mV
     - ``amp_mm01`` to ``amp_mm40``
     - met
   * - VREF sigma 12 mV, amplifier at the simulated gain of 13.685 with the
       core mirror's 5.9 mV (DR23)
     - 12.6 mV
     - ``amp_mm01`` to ``amp_mm40``, ``line_fs_hot_m40_core_step``
     - missed by 0.6 mV. The first sizing gave 14.8 mV, the second 11.9 mV
       from its unrecorded 0.753 mV, given up for drift.
   * - A - B over the supply, 40 uV (DR6)
     - 21.93 uV
     - ``line_sf_cold_m40``
     - met
   * - A - B over the supply for 1 mV/V at the simulated gain, 26.3 uV at
       -40 C to 28.8 uV at 125 C
     - 21.93 uV at -40 C
     - ``line_sf_cold_m40``, ``line_CORNER_TEMP_core_step``
     - met
   * - Phase margin 45 deg at -40 and 125 C (stretch row)
     - 83.35 deg
     - ``loop_probe_tt_m40``, ``loop_probe_mm01`` to ``mm10``
     - met at every corner and at all ten mismatch seeds, the four with
       negative T(0) among them (least 84.48 deg at seed 2). All fifteen
       step runs settled.
   * - Input noise 35 nV/rtHz (DR4)
     - 97.4 nV/rtHz at 10 kHz, 137.4 nV/rtHz at 1 kHz
     - ``amp_noise_tt_27``
     - missed by 2.8 and 3.9 times. The first sizing gave 109.1 and
       172.8 nV/rtHz. The channel noise alone needs 6.55 times all
       currents, 29.5 uA in the amplifier, which breaks the 30 uA supply
       row.
   * - Saturation margin 50 mV
     - 109.2 mV, the pair
     - ``op_fs_hot_125``
     - met
   * - Amplifier supply current, 2 to 3 uA (architecture, Budgets)
     - 4.51 uA at tt, 27 C, 5.46 uA at ff_hot, 125 C
     - ``amp_noise_tt_27``, ``amp_noise_ff_hot_125``
     - missed. All three sizings draw three branch currents.
   * - Drift 30 ppm/K, budget 11 to 13 ppm/K (DR9)
     - 3.66 ppm/K
     - ``trim_ss_cold``
     - met with both model sets, 3.66 ppm/K (``trim_ss_cold``) and
       8.95 ppm/K (``trim_older_sf_cold``)

The VREF sigma and the noise both follow from the error gain of 13 instead
of 9. Their budgets must be redone at the simulated gain, together with the
core mirror's share (DR23) and the resistor noise (DR4), before the
amplifier is sized again.

Design review findings
======================

The reference ``bgr`` and its bias block ``biasgen`` were examined in a design
review of the cliprim architecture before any part of them was designed
(Design review of the reference and its bias block). The table below lists
its findings DR1 to DR11 under the names given there. DR1 to DR7 are the
serious findings and DR8 to DR11 the minor ones. Each row gives the failing
case, the fix that the design now carries, the test or run that must show the
fix, and the state of the finding now.

The repository now holds the library's primitives with their matching
check, planted faults and signoff drc, lvs and pex, the sizing script, and
the schematics of ``bgr_core``, the error amplifier ``amp``, the start-up,
the VREF filter and ``bgr``. The simulations behind the table are the
mismatch and resistor studies of the primitives guide (Primitives), the
sizing runs (Sizing), the studies of the amplifier in ``bgr`` (Error
amplifier), the sign-off benches of ``bgr`` (Sign-off benches of bgr) and
the start-up benches, census and hold study (Start-up and VREF filter of
bgr). No bias block and no layout of the reference exists yet. A finding that is still open names the pending row that holds it, so
you can follow it to the part that will close it.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 30 28 24 18

   * - Finding
     - Fix in the design
     - Test or run that shows the fix
     - State now
   * - **DR1, curvature fault may not fail drift.** With R4a and R4b both at
       half value the over-correction roughly mirrors the correction, and once
       the trim search moves the code the drift is near 22 ppm/K, inside the
       30 ppm/K limit.
     - The planted fault halves R4a alone, as the specification words it,
       which also unbalances the currents into A and B. If it still meets
       drift it is listed as a miss with its figure, and neither the design
       nor the trim search is changed to catch it.
     - ``[[fault]]`` on ``spec:drift``, simulated before it is listed, and a
       recorded run of the both-halved case.
     - Open, a listed miss. With R4a alone at half value the trim search
       moves to code 8 and the drift after it is at most 17.70 ppm/K
       (ss_cold, 1.62 V) against 30 ppm/K, so ``spec:drift`` still holds
       (runs ``trim_r4a_CORNER`` of ``python3 benches/study/run_r4_halved.py``,
       and the fault's own signoff run at tt gave the same 16.51 ppm/K).
       With both halved the search moves to code 23 and the drift is at
       most 9.95 ppm/K (runs ``trim_both_CORNER``). The fault stays listed,
       and neither the design nor the search is changed.
       ``brief:fault:r4a_half``.
   * - **DR2, untrimmed Monte Carlo against the binding VREF_mc row.** An
       error between A and B reaches VREF with a gain of about 9. A small lvt
       pair with 3 mV of offset sigma gives about 25 mV of VREF sigma, and
       some of the 40 samples leave 0.50 to 0.60 V.
     - VREF is centred at 0.55 V. The offset sigma of the pair and loads is
       budgeted at 1.3 mV and sized by a Monte Carlo of the amplifier alone.
       The inputs stay on A and B rather than on taps of R2.
     - A 40-sample Monte Carlo of the amplifier before the core is closed,
       then the mc testbench, and the mis-sized input-pair fault on
       ``spec:VREF``.
     - Open for the VREF row. The amplifier's own Monte Carlo gives an
       offset sigma of 0.814 mV in 40 samples at tt, 27 C (runs
       ``amp_mm01`` to ``amp_mm40``, hand figure 0.930 mV), which meets
       1.3 mV. The error gain simulates at 12.5 to 13.7, not 9 (DR26), so
       with the core mirror's 5.9 mV (DR23) VREF's sigma comes to about
       12.6 mV against 12 mV (14.0 mV from the hand figure). The mc
       testbench is not built. The mis-sized pair fault (side A at W 8 um)
       leaves the loop in a false state, which the trim bench refuses
       without a VREF figure, so signoff does not count it as caught
       (Sign-off benches of bgr, section Planted faults).
       ``brief:bench:mc``, ``brief:fault:input_pair_missized``,
       ``brief:study:error_gain``.
   * - **DR3, start-up pull-down at minimum width may still start.** A
       minimum-length nfet of minimum width sinks about 100 uA, far more than
       the injector gate needs, so the fault would still start.
     - The start-up circuit follows Fig. 3 of Curvature-Compensated BiCMOS
       Bandgap with 1-V Supply Voltage. Its long-channel pull-down is sized
       against what holds the injector gate high in the zero state at each
       corner, so its width decides whether the injector turns on in time.
     - ``[[fault]]`` on ``spec:startup``, simulated before it is listed, and
       a listed miss if the cut device still starts.
     - Closed on the schematic. The pull-down follows the architecture's
       Start-up section instead, a mirror of an always-on current against a
       quarter-size sense copy of M1 (Start-up and VREF filter of bgr). Cut
       to minimum width it was simulated on both start-up rows before it was
       listed and fails both (runs of that document). It is planted only by
       ``signoff run --release`` (``brief:ci:startup_faults``).
   * - **DR4, noise budget.** The resistors were first given about 25 uV. At
       27 C over 100 Hz to 100 kHz, R1 alone gives about 50 uV, R4a and R4b
       about 35 uV each, and the amplifier noise sees the gain of 9. White
       noise alone comes to about 140 uV against the 150 uV limit.
     - A noise table per source, an amplifier of 35 nV/rtHz or less at its
       input, long-channel mirrors and pair, and a VREF filter capacitor
       outside the loop whose time constant is counted in start-up.
     - The noise testbench with its resistor, mirror and amplifier shares at
       -40, 27 and 125 C, and the budget redone from the simulated shares.
     - Open and missed. The amplifier alone gives 97.4 nV/rtHz at 10 kHz
       and 137.4 nV/rtHz at 1 kHz at its input, tt, 27 C (run
       ``amp_noise_tt_27``), about three times the 35 nV/rtHz of the
       budget, and the error gain is 13.7, not 9 (DR26, DR27). The noise
       testbench is not built. ``brief:bench:noise``,
       ``brief:study:noise_budget``, ``brief:study:amp_noise``.
   * - **DR5, operating-point check at extreme corners.** A fixed window of
       20% around the sizing value would fail a correct circuit at ff, 125 C
       or ss, -40 C, because the branch current follows the 1/R(T) of the
       resistor and the corners.
     - The sizing script writes the expected branch current for each corner
       and temperature, and each DC testbench holds its current within 10% of
       that value.
     - A case forced into a false state with ``.nodeset`` must fail, and one
       just inside 10% must pass.
     - Partly closed. ``cliprim.sizing`` writes the expected branch current
       for every corner, temperature and code, and ``cliprim.window`` holds
       a current within 10% of it. ``tests/test_window.py`` passes just
       inside and fails just past 10% at codes 0 and 31, and refuses a
       ``.nodeset`` false state of the ideal-amplifier core (29 fA). No DC
       testbench of ``bgr`` calls it yet. ``brief:block:bgr``.
   * - **DR6, line regulation.** At ff, 125 C a 60 dB amplifier whose output
       follows VDD by half lets the error between A and B move by 0.18 mV
       over the sweep. That is 1.7 mV at VREF, or 4.7 mV/V against 2 mV/V.
     - The amplifier is specified by its input error (at most 40 uV over the
       sweep at each corner and temperature). Its output stage tracks VDD as
       in the paper, and the mirrors use long channels.
     - The line testbench with the real amplifier at ss, -40 C and ff, 125 C,
       before layout.
     - Closed for the amplifier's input error on the schematic. Over 1.62
       to 1.98 V, A - B moves by at most 21.9 uV at every corner and at -40,
       27 and 125 C (worst run ``line_sf_cold_m40``), with no cascode, and
       VREF's line stays under 0.64 mV/V in the same runs. At the simulated
       error gain (DR26) the line share of 1 mV/V allows 26 uV, which the
       worst run also meets. The sign-off line testbench is not built.
       ``brief:bench:line``.
   * - **DR7, resistor model name in LVS.** A 1.41 um res_xhigh_po extracts
       as ``sky130_fd_pr__res_xhigh_po_1p41`` with only ``l``, and netgen
       takes it for another device than the generic model. Each core
       resistor would mismatch, and the schematic would use another model
       than the extraction.
     - The resistor string, the xschem symbols and the sizing script all use
       the width-specific name.
     - LVS of the resistor string in ``signoff run``.
     - Closed for the resistor string. Both ``res_string`` cells pass LVS in
       ``signoff run signoff/refbias.toml`` with the width-specific model and
       only ``l``. The symbols and the sizing script must follow when they
       are built (``brief:sizing``).
   * - **DR8, resistor TC and corner spread.** The kit's ``_1p41`` model
       gives about -1330 ppm/K and about 2.9% between res corners, not
       -2470 ppm/K and 15%. A bias current taken from the CTAT branch alone
       falls to about 0.78 uA at 125 C, below the 0.8 uA stretch row.
     - The figures are corrected, the bias block mirrors the whole core
       current (0.88 to 1.17 uA), and the worst-case supply factor is 1.16.
     - The bias testbench at each corner and temperature.
     - Open. The resistor study (Primitives, Resistor TC and corners) puts
       the -1330 ppm/K with the kit's older models (-1345 ppm/K simulated,
       5.2% between res corners). The combined models, which signoff uses,
       state -2361 ppm/K, simulate at -15 ppm/K in ngspice 45 and span 29.9%
       between res corners. See DR22 and DR24. ``brief:bench:bias``,
       ``brief:study:model_set``, ``brief:study:res_corner_spread``.
   * - **DR9, drift budget inputs.** One 1% step of R2 moves the slope of VREF
       by about 15 ppm/K, which leaves up to 7.6 ppm/K after quantisation.
       The switch count changes with the code, adding up to 600 ohm between
       neighbouring codes. R4 fitted at ideal currents over-corrects by 10 to
       13%.
     - The drift budget uses 15 ppm/K per code. The switches keep the jump
       below 5% of a step at 125 C. Equation (6) is fitted at the currents
       that the circuit gives Q1 and Q3.
     - The trim testbench over all 32 codes at three corners, and a test of
       the fit against a hand calculation.
     - Partly closed. The fit is held to a hand figure of dVBE/dT
       (-1.863 mV/K against -1.861 mV/K) in ``tests/test_sizing.py``, and it
       is made at the currents that the core gives Q1 and Q3. The switch is
       sized for a jump of 3.95% of a step at 125 C (``mos_n_trim_switch``).
       The trim bench of ``bgr`` runs all 32 codes at five corners in
       signoff and picks code 15 everywhere, with 4.304 ppm/K at worst
       (Sign-off benches of bgr), without the resistor body TC
       (``brief:tool:res_tc``). The layout of the trim network is not
       built. ``brief:block:trim``.
   * - **DR10, open-loop gain.** With diode loads and a push-pull output the
       gain is about 50 dB at tt and 46 dB at ss, -40 C, whatever the device
       ratios, and 60 dB cannot be met.
     - The requirement is the input-error budget of DR6, with a cascoded
       output nfet where it is missed.
     - The loop testbench and the line testbench.
     - Closed on the schematic, with a new hazard. The amplifier's DC gain
       is 78 to 87 dB (runs ``amp_gain_CORNER_TEMP``), not 50 dB, because
       its tail sits on its own output, and the input-error budget of DR6 is
       met without a cascode. The loop has a phase margin of 83 degrees or
       more in seven cases (runs ``loop_probe_CORNER_TEMP``). Under mismatch
       the DC gain can change sign (DR28), and ``cliprim.loop`` now judges
       either sign of T(0) (DR32). ``brief:bench:loop``.
   * - **DR11, input common mode from R2 taps.** At ff, 125 C, 1.98 V the
       pair's source sits near 0.69 V. Loads in strong inversion leave the
       pair no headroom, and taps at 0.8 of R2 leave 0.05 V while the error
       rises from 0.53 to 1.31 mV.
     - The inputs stay on A and B, and the nfet loads work in weak inversion
       (W/L of 10 or more, 0.38 V of headroom at ff, 125 C).
     - The operating point at ss, -40 C, 1.62 V and at ff, 125 C, 1.98 V,
       with the saturation margin of each device printed.
     - Closed on the schematic. At ss_cold, ff_hot and both crossings, each
       at -40, 27 and 125 C, every device that must be saturated keeps at
       least 50 mV of ``|VDS| - |VDSAT|`` (runs ``op_CORNER_TEMP``). The pair is
       the least, 109 mV at fs_hot, 125 C, and its VSD at ff, 125 C is
       0.273 V against the 0.38 V planned. The tail keeps 0.232 V at ss,
       -40 C, 1.62 V. Against 4 VT in place of the model's VDSAT the pair
       would keep only 38 mV at fs_hot, 125 C.

Second review of the cliprim architecture
-----------------------------------------

A second reading of the cliprim architecture and the specification found the
five cases below. Nothing was simulated for them, and none of the parts they
concern is built. Each row gives the rule that the part must keep.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 40 40 20

   * - Finding
     - Rule the part must keep
     - State now
   * - **DR12, trim code picked per supply.** Take a bow of about 23 ppm/K
       and a supply term of 0.7 mV at each temperature end between 1.62 and
       1.98 V. A trim testbench that picks a new code at each supply reports
       23 ppm/K twice, while a real part holding one code shows about
       31 ppm/K at one of the supplies.
     - One code per corner, chosen by the least worst-case drift over both
       supplies. VREF and drift are reported at both supplies with that code.
     - Closed on the schematic. The trim bench sweeps both supplies in each
       run and hands ``cliprim.drift`` the table, which picks one code by the
       worse drift of the two supplies. ``tests/test_drift.py`` and
       ``tests/test_bgr_bench.py`` give it two supplies whose best codes
       differ, in both orders.
   * - **DR13, start-up with amplifier offset.** At ss, -40 C a 3-sigma
       amplifier offset of 4 mV puts a false state near 0.55 uA, which is 40%
       of the intended current. The quarter-size sense device overcomes a
       50 nA pull-down at 0.2 uA, so the injector turns off inside the range
       of false states.
     - Size the pull-down so that the injector stays on beyond the highest
       false-state current with a 3-sigma offset of either sign, and turns
       off at the intended current, at each corner. Start-up is run with
       both offset signs.
     - Closed on the schematic. The startup_offset bench starts ``bgr``
       with 3 sigma of the amplifier's offset of either sign at five
       corners, both ramps, -40 and 125 C, at most 36.24 us against 50 us
       without the resistor body TC (``brief:tool:res_tc``).
       The DC census puts every false state, up to 0.46 of the sizing
       current with minus 3 sigma, under the threshold in all 55 cases
       (Start-up and VREF filter of bgr). The layout is not built
       (``refbias:spec:startup_offset``), and the threshold's own mismatch
       is run at tt only (``brief:study:threshold_mismatch``).
   * - **DR14, amplifier bias at start-up.** The amplifier bias is mirrored
       from the core current. With the mirror gate at VDD only leakage moves
       it (1 pA into 5 pF is 0.2 V/s), so the injector alone cannot start the
       loop. A ramped testbench can still pass by capacitive coupling alone.
     - The start-up circuit also pulls the mirror gate low or feeds the
       amplifier tail until core current flows. A start-up run begins with
       the mirror gate held at VDD.
     - Closed on the schematic. The start-up pulls G down through a copy of
       its always-on current and lifts the amplifier's first stage. The
       startup bench starts once from G held at VDD after each 1 us ramp run,
       at most 31.54 us (Start-up and VREF filter of bgr).
   * - **DR15, start-up time without a target.** The start-up time has no
       stated target, so a core hung within 1% of its last value is reported
       as a fast start.
     - The 1% is timed against the intended VREF and bias currents for that
       corner, temperature and code. The run fails when the final branch
       current misses the 10% operating-point check.
     - Closed. ``cliprim.startup_bench`` times VREF and IOUT against the
       operating point of the same netlist, corner, temperature and code,
       after that point passed the window, and gives a run whose end misses
       the window or the 1% band the run's span as its start-up time, so the
       row fails.
   * - **DR16, no nfet primitive.** No primitive draws an nfet, although the
       amplifier loads (which share the 1.3 mV offset budget), the output
       stage, the start-up pull-down, the ten trim switches and the diode and
       mirror of ``biasgen`` all need one.
     - Add a matched nfet primitive with its matching record and check, and
       a plain MOS or switch primitive, before block layout.
     - Closed for the primitives. The mirror draws nfet units
       (``mirror_n_load``, ``mirror_n_bias``) with its record and check, and
       ``mos`` draws the trim switch, a stacked pull-down and the injector
       pfet, each with its own ring. All pass drc, lvs and pex in
       ``signoff run signoff/refbias.toml``. The blocks that use them are not
       built.

Review of the start-up and trim changes
---------------------------------------

The start-up and trim changes were read once more against the
specification, hunting behaviour at limits and mode changes, with short
ngspice runs of the PDK's devices: a long pull-down nfet, a pfet gate
pull-down, and the core fed with ideal equal currents (intended currents
1.30, 1.48 and 1.65 uA at -40, 42.5 and 125 C, false states with a 3.9 mV
adverse offset up to 0.56, 0.45 and 0.30 uA). Those runs belong to that
reading and are not part of this repository. None of the parts below is
built yet.

.. list-table:: Findings of the start-up and trim review
   :header-rows: 1
   :widths: 40 40 20

   * - Finding
     - Rule the part must keep
     - State now
   * - **DR17, a pfet cannot pull the mirror gate down.** At ss, -40 C and
       1.62 V a pfet with its gate at 0 V sinks 0.5 nA at 0.70 V and stalls
       near 0.78 V, where a mirror sized for 1.3 uA at 1.1 V of VSG carries
       under 2 nA, so the zero state of DR14 still hangs.
     - An nfet pulls the mirror gate down, driven through an inverter from
       the start-up node. The startup case starts from the mirror gate at
       VDD, at a settled supply as well as on the ramps.
     - Closed on the schematic. XGS, an nfet driven from SB, pulls G down,
       and the startup bench's run from G at VDD starts at every corner
       (Start-up and VREF filter of bgr). ``brief:block:startup`` holds the
       layout.
   * - **DR18, a pull-down with its gate at VDD cannot hold the threshold.**
       At -40 C the threshold must lie between 0.56 and 1.30 uA, a ratio of
       2.3. One long nfet spans 0.45 to 1.13 uA between ss at 1.62 V and ff
       at 1.98 V (2.5), and 0.25 to 1.14 uA over the crossings (4.5).
     - The pull-down mirrors a small always-on current set by a
       res_xhigh_po unit, so that the threshold follows the core's 1/R(T),
       and the spread that remains must fit the window. Note DR24: the res
       corners span 29.9%, not the 2.9% that this window was worked with.
     - Closed on the schematic. XRS is of the core's resistor width and the
       threshold is tabled against the window at the kit's corners by the
       DC census (Start-up and VREF filter of bgr). ``brief:block:startup``
       holds the layout.
   * - **DR19, the specification's corners miss the threshold's extremes.**
       ss, -40 C, 1.62 V and ff, 125 C, 1.98 V put the pull-down at 0.45 and
       0.64 uA, while sf, -40 C, 1.98 V and fs, 125 C, 1.62 V put it at 1.13
       and 0.25 uA.
     - The project's configuration adds the two crossings as corners, with
       the passives against the transistors, and every row must hold there.
     - Closed on the schematic. sf_cold and fs_hot are corners of
       ``signoff/refbias.toml``, and the trim, line, idd, startup and
       startup_offset rows hold there on the schematic. The crossing study
       of the build order is not made (``brief:study:crossing``).
   * - **DR20, the operating-point window ignores the code and the offset.**
       At tt, -40 C the code that takes R2 to -15% gives 1.442 uA against
       1.295 uA, 11.4% off, and 3 sigma of offset alone moves the current by
       6 to 7%.
     - The sizing script writes the expected current for every code, and
       the offset runs hold the current at no less than 70% of it.
     - Closed for the window. The parameter file holds the current of every
       code, and ``cliprim.window.in_offset_window`` holds the offset runs
       at no less than 70% of it, tested at codes 0 and 31. The startup and
       startup_offset benches use both.
   * - **DR21, the minimum-width pull-down fault on a row without offset.**
       A favourable systematic offset keeps A minus B positive below the
       intended current, so the loop starts on its own and a pull-down that
       releases early still passes spec:startup.
     - The fault is listed twice, on spec:startup and on
       spec:startup_offset, each simulated before it is listed.
     - Closed on the schematic. Both entries were simulated before they
       were listed, and each fails its row (Start-up and VREF filter of
       bgr). ``brief:ci:startup_faults``.

Findings of the studies
-----------------------

The mismatch and resistor studies of the primitives guide, the sizing script
and the studies of the amplifier in ``bgr`` gave seven cases that the cliprim
architecture did not foresee. They are numbered after the findings of the
design review.

.. list-table:: Findings of the studies
   :header-rows: 1
   :widths: 40 40 20

   * - Finding
     - What the design must do
     - State now
   * - **DR22, resistor TC depends on the model set.** The combined
       models, which signoff uses, write the body of ``res_xhigh_po`` as a
       resistor whose value depends on its own voltage and put its TC in a
       ``.model``. ngspice 45 does not apply a ``.model`` TC to such a
       resistor, so a 5.3 um unit simulates at -15 ppm/K (7874, 7877 and
       7854 ohm at -40, 27 and 125 C) while the model states -2361 ppm/K
       (runs ``res_tt`` and ``res_behavioural``). The kit's older ngspice
       models put -1.47e-3/K on the instance line, which ngspice applies,
       and give 8582, 7750 and 6862 ohm, -1345 ppm/K (run
       ``unit_older_tt_typical``). A third resistor in the control deck, an
       expression of its own voltage with its TC on the instance line,
       follows tc1. An earlier text of this table said that ngspice drops
       the body TC of ``res_xhigh_po`` outright, which holds for the combined
       models only.
     - VREF rests on resistor ratios, but the branch current, the supply
       current, the bias outputs, the start-up threshold and the chosen code
       follow R(T), so every row must hold with both sets. The sizing writes
       expected currents for each set, and the window is keyed by the set
       and never widened (DR30).
     - Open for the benches to come. ``tests/test_res_models.py`` holds
       R(-40 C)/R(125 C) of one unit to the hand figure from each set's
       coefficients (1.2506 and 1.0025) within 2%. The trim study of ``bgr``
       holds with both sets, 3.66 ppm/K and 8.95 ppm/K at worst, VREF at code
       15 within 1.2 mV between them (runs ``trim_CORNER`` and
       ``trim_older_CORNER``). signoff judges the combined set alone.
       ``brief:tool:res_tc``, ``brief:study:model_set``.
   * - **DR23, core mirror mismatch reaches VREF.** M3 turns its current
       into VREF. With the chosen unit (W 24, L 4, two units a device) the
       current mismatch is 1.07% (runs ``mirror_W24L4_mm01`` to ``mm40``),
       about 5.9 mV of VREF sigma. With the amplifier's 11.7 mV that is
       13.1 mV against the 12 mV that the untrimmed Monte Carlo row allows.
       The same unit needs 1.18 V of VSG at ss, -40 C and 1.62 V, where the
       amplifier output was planned for 1.1 V.
     - Give the mirror a mismatch budget beside the amplifier's, and size M1
       to M5 and the amplifier's output swing together.
     - Open, a hand estimate that was not simulated in the core.
       ``brief:study:mirror_mismatch``.
   * - **DR24, res corners span 30%.** The res corners set the sheet
       resistance to 1700 and 2300 ohm/sq, so a unit moves by 29.9% between
       them (runs ``res_hh`` and ``res_ll``), not 2.9%.
     - Redo the bias output spread (stretch row ``ibias``) and the start-up
       threshold window with the simulated spread.
     - Open. ``brief:study:res_corner_spread``.
   * - **DR25, R4 well below R2 / 4.1.** The R4 currents leave the Q3
       emitter, so Q3's current depends on R4 and equation (11) has no
       fixed point in this core. ``python3 -m cliprim.sizing`` steps R4 over
       whole units and keeps the least drift on the fitted model, which
       gives R4 = 11 units against R2 = 91 (R2 / 8.3). The error gain
       R3 (1/R1 + 1/R2 + 1/R4) becomes 9.7, not 9, so 1.3 mV of amplifier
       offset gives about 12.6 mV of VREF sigma against the 12 mV that the
       untrimmed Monte Carlo row allows.
     - Take the amplifier's offset budget, and the noise shares, at a gain
       of 9.7, or resize R4 within its flat range (9 to 13 units give 4.0
       to 4.3 ppm/K on the fitted model).
     - Open. ``brief:study:error_gain``. The simulated error gain is
       larger still (DR26).
   * - **DR26, error gain of 13, not 9.7.** R3 (1/R1 + 1/R2 + 1/R4) treats
       Q1, Q2 and Q3 as voltage sources. Their emitter resistances VT / I
       (about 37, 37 and 22 kohm at tt, 27 C) are of the order of R1 and R4,
       so A follows B, and a step of B - A reaches VREF with a gain of 13.10
       at tt, 27 C, 13.68 at -40 C and 12.50 at 125 C (runs
       ``line_CORNER_T_core_step``). A nodal hand figure with those
       resistances gives 13.09. The closed-loop VREF at tt, 27 C sits
       166.8 uV above the ideal-amplifier value, which the simulated gain
       predicts to 0.1 uV (run ``compare_bgr``).
     - Take every budget that rests on the error gain at 13.7: the offset
       sigma of the amplifier (at most 0.76 mV beside the core mirror's
       5.9 mV), its noise, and the line share (26 uV of A - B over the
       supply for 1 mV/V).
     - Open. The amplifier's pair and loads were enlarged once for it
       (Error amplifier, section Sizing of the pair and loads), and VREF's
       sigma is still about 12.6 mV against 12 mV.
       ``brief:study:error_gain``.
   * - **DR27, amplifier noise three times its budget.** Every device of
       the amplifier works in weak inversion at 0.75 to 1.5 uA, where each
       drain's current noise is near 2qI whatever its size, so the pair,
       the loads, their copies and the pull-up each add about the pair's
       own share. The input noise is 97.4 nV/rtHz at 10 kHz and
       137.4 nV/rtHz at 1 kHz at tt, 27 C (run ``amp_noise_tt_27``, hand
       figure of the channel noise within 4%). A copy with every instance
       doubled halves the noise power (run ``amp_noise_tt_27_x2``).
     - Redo the noise budget with the simulated shares at the simulated
       error gain. By scaling, 35 nV/rtHz of channel noise alone needs
       about 6.6 times the amplifier's current (about 29 uA), which breaks
       the 30 uA supply row, so the band must be limited or the amplifier
       must change.
     - Open and missed. ``brief:study:amp_noise``, ``refbias:spec:noise``.
   * - **DR28, loop gain under mismatch.** The tail's gate is the output, so
       a change of the output moves both output branches by nearly the same
       current, which cancels most of the output conductance and gives the
       78 to 87 dB of DR10. A mismatch of the two paths of 0.01% is enough
       to change the sign of what is left. Of ten mismatch seeds at tt,
       27 C the amplifier alone is inverting at DC at two (runs
       ``amp_gain_mm01`` to ``mm10``), and in ``bgr`` four loops have a
       negative loop gain at 0.01 Hz, where Bode margins do not apply (runs
       ``loop_probe_mm01`` to ``mm10``). The outer loop through the core
       still dominates at DC, and a 10 nA step into the output settled at
       every seed (runs ``loop_step_mm01`` to ``mm10``). In the first sizing
       one seed also showed a second DC solution at 4.5 uA with VREF at
       1.71 V, after a transient. It was not studied further.
     - The loop bench of a mismatch sample needs a stability test that does
       not assume a stable open loop (a Nyquist count or a step), and the
       start-up study must look for solutions above the intended current as
       well as below it.
     - Closed on the schematic for the loop, open for the second solution.
       ``cliprim.loop`` reads the margin for either sign of T(0) (DR32). All
       ten seeds pass with 84.48 to 85.33 deg, the four with negative T(0)
       among them, and the closed-loop step settles at all ten and at the
       five corners (study ``python3 benches/study/run_loop.py``, runs
       ``loop_probe_mmNN``, ``loop_step_mmNN`` and
       ``loop_step_CORNER_TEMP``). The search for other DC solutions waits
       for the DC census. ``brief:study:dc_census``, ``brief:bench:loop``.

Fourth review and the noise runs
--------------------------------

The fixes for DR22 to DR28 were examined in a fourth review of the cliprim
architecture, in `.noise` runs of ``bgr`` on the schematic, and in a review
of the noise plan (Design review of the reference and its bias block,
sections Fourth review, Noise of bgr simulated and Review of the noise
plan). Their findings are entered here as DR29 to DR38 under the names given
there. A row that this repository has not yet covered names the pending row
or the bench that will cover it.

.. list-table:: Findings of the fourth review and the noise runs
   :header-rows: 1
   :widths: 30 28 24 18

   * - Finding
     - Fix in the design
     - Test or run that shows the fix
     - State now
   * - **DR29, the fast-start hold ignores the RC of VREF (serious).** At
       ss, res high, -40 C with a 1 us ramp, C_F charges through R3 (435 k)
       and the switch in 5.35 us. A hold of about 10 us opens the switch at
       15 us with VREF 6% low, and the rest takes 160 us through R_F against
       the 50 us row.
     - The hold outlasts the loop's settling plus 5 (R3 + R_switch) C_F,
       about 40 us, and a hold of a few hundred microseconds also covers the
       1 ms ramp. The start-up budget carries about 25 us for C_F.
     - The startup bench at ss_cold and at the res-high crossing on both
       ramps.
     - Closed on the schematic. The hold study gives holds of 460 to 1178 us
       and the least margin of 150.7 us against both bounds, and the startup
       bench meets 50 us at ss_cold and sf_cold on both ramps (Start-up and
       VREF filter of bgr). The layouts are not built
       (``brief:block:noise_filter``, ``brief:block:startup``).
   * - **DR30, the model-set study cannot pass the operating-point window
       (serious).** With the older models the branch current differs from
       the combined-set sizing value by +14.5% at tt, 125 C, by +28% at the
       res-high corners at 125 C and by -20% at the res-low corners at
       -40 C, so every sweep would be declared a false state.
     - ``python3 -m cliprim.sizing`` writes the expected currents of each
       model set, and ``cliprim.window`` is keyed by the set. The 10% is
       never widened.
     - ``tests/test_res_models.py``: a point of each set lies inside its own
       window and outside the other's, at ss_cold, 125 C and ff_hot, -40 C.
       The model-set study of the trim study (runs ``trim_older_CORNER``):
       all 2240 points of each corner lie inside the window of their set.
     - Closed for the trim study. With the older models the branch current
       lies 0.80 to 1.29 times the combined value at code 15, and the chosen
       code moves to 16 to 18. The idd, bias and startup benches follow as
       they come. ``brief:study:model_set``, ``brief:tool:res_tc``.
   * - **DR31, the offset budget leaves out M1 against M2, and M4.** A
       current mismatch between M1 and M2 reaches VREF with a gain of about
       0.83 VREF (3.9 mV for 0.85%), and M4 adds about 1 mV. Ten closed-loop
       seeds give 14.3 mV of VREF sigma, above the 12.1 mV predicted.
     - M1, M2 and M3 are each budgeted at 0.75% against their mean at twice
       today's area, the amplifier at 0.7 mV, about 10.8 mV of VREF sigma.
     - The 40-sample mc bench.
     - Open: planned. ``brief:bench:mc``, ``brief:study:resize``,
       ``refbias:spec:VREF_mc``.
   * - **DR32, the stability rule passes a latch.** A loop whose T(0) is
       below -1 without a right-half-plane open-loop pole is a latch, yet it
       meets abs(T(0)) of at least 40 dB and gives a margin once the sign is
       folded out. A stable loop crosses abs(T) = 1 near -90 degrees, a latch
       near +90.
     - ``cliprim.loop`` unwraps the phase of T from high frequency, reads the
       margin as 180 degrees plus the phase at the crossing, and fails a
       phase outside -180 to 0 degrees. A closed-loop step runs at every seed
       and at the five corners.
     - ``tests/test_loop.py``: a stable loop of each sign with the same
       crossing gives the same margin, a latch with negative T(0) and a
       left-half-plane pole fails, as do T(0) of -0.5, two crossings and
       each limit just past. Run ``loop_compare_mm06`` holds the margin of
       a negative seed to the closed loop's sensitivity.
     - Closed in ``cliprim.loop`` and the loop study. The multiple of
       360 deg is fixed at the lowest frequency (0 deg for a positive T(0),
       -180 deg for a negative one) and not at the top of the sweep, because
       every ``bgr`` run still lags 531 to 533 deg at 1 GHz, where a branch
       fixed at the top would read ``loop_probe_tt_27`` 360 deg high. The
       sign-off loop bench is not built. ``brief:bench:loop``.
   * - **DR33, the kit's resistor is noiseless in ngspice.** One 5.3 um
       unit fed 1 uA shows 1.5 nV/rtHz at 1 kHz with the combined models
       (its heads only) and none with the older models, against
       11.4 nV/rtHz of 4kTR. The body is an expression of its own voltage,
       which ngspice treats as a noiseless controlled source.
     - A resistor-noise study replaces each unit by a plain resistor of its
       simulated value, the binding row holds with those shares added, and a
       ``tool:`` pending row states what signoff's figure leaves out.
     - One unit's density against 4kTR with each model set, and the
       resistor-noise study.
     - Open: planned. ``brief:bench:noise``, ``brief:study:res_noise``.
   * - **DR34, flicker noise sets the margin of the noise row.** With a
       2 kHz filter the total is 130 uV at tt and 137 uV at ss_cold, where
       the flicker of the amplifier (75 uV), the PNPs (80 uV) and the core
       mirror (45 uV) dominate.
     - The amplifier loads at four times and M1 to M3 at twice their area,
       and the filter at about 500 Hz (DR35).
     - The noise bench at five corners before and after the resizing.
     - Open: planned. ``brief:bench:noise``, ``brief:study:resize``.
   * - **DR35, the noise row fails at the crossing sf_cold (serious).** At
       sf_cold the 2 kHz filter gives 176 uV, and about 165 uV after both
       resizes, against 150 uV, because the sf section lowers the PNP's
       current gain to about 8.
     - The noise table at all five corners and the filter corner at about
       500 Hz (R_F about 32 Mohm, C_F 10 pF), 125 uV at sf_cold as built.
     - The noise bench at five corners.
     - Open: planned. ``brief:bench:noise``, ``brief:block:noise_filter``,
       ``refbias:spec:noise``.
   * - **DR36, the 60 uV stretch row was called out of reach.** The kit's
       W0p68L0p68 PNP has about a ninth of the flicker of W3p40L3p40 at
       0.35 uA, and a core on that array gave about 58 uV at the cold
       corners with both resizes and the 500 Hz filter.
     - The claim is withdrawn. That device's Is mismatch (1.66% a unit
       against 0.22%) adds about 6 mV of VREF sigma, so the binding row keeps
       W3p40L3p40 and the smaller device is recorded as an attempt at the
       stretch row.
     - The attempt with its noise and Monte Carlo figures, in the runs of
       the resizing.
     - Open: planned. ``brief:study:noise_stretch_attempt``,
       ``brief:spec:noise_stretch``.
   * - **DR37, four times the load area does not halve the amplifier's
       flicker.** The loads carry 76% of its flicker power, so four times
       their area leaves 0.66 of its amplitude (74.6 to 49.2 uV at ss_cold),
       and the pull-up mirror keeps its share.
     - The pull-up mirror is resized with the loads, and the cliprim
       architecture states 0.66.
     - The noise bench before and after the resize, with the loop's margin
       held, in the runs of the resizing.
     - Open: planned. ``brief:study:resize``.
   * - **DR38, no stand-in value for R_F.** R_F carries no DC current, so
       its simulated DC value is 0/0, while it is the second white source
       (17 to 23 uV).
     - Each stand-in takes the resistance of one unit run alone at the same
       corner and temperature.
     - The resistor-noise study lists R_F by name with its share against
       kT/C_F.
     - Open: planned. ``brief:study:res_noise``.

Not settled
-----------

Three points of the design review are still open and carry no fix yet.

CI time
   About 120 ngspice runs, each with 4.4 s of model loading, are estimated to
   take 40 to 55 minutes on 2 cores against a limit of 60. The wall time of
   the whole ``signoff run`` is reported with each issue so that the margin
   can be watched. With the start-up benches ``.ci/run`` took 53 min 17 s
   on two cores (Sign-off benches of bgr, section Wall time), so about
   7 minutes are left for the noise bench and the rest.

Leakage at 125 C
   The off-state leakage of the start-up pull-down and the trim switches
   enters A and B, where 10 nA moves VREF by about 0.9 mV. It has not been
   sized.

Area
   The block is estimated at 25,000 to 30,000 um2 against the 40,000 um2
   stretch row. No layout of the blocks exists to confirm it.

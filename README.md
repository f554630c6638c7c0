# cliprim

cliprim is a Python 3.11 library of SKY130 layout primitives for precision analog blocks. You call a primitive with its parameters, and it writes the Magic Tcl that draws the cell, a SPICE subcircuit, a port list and a matching record. Magic runs the Tcl in batch and saves the cell as `.mag` and GDS. The library is meant to be proved by `refbias`, a sub-1 V current-mode bandgap reference with its bias distribution, built only from these primitives.

## Set-up

You need Magic 8.3, netgen, KLayout (with its Python module), ngspice 45 and the sky130A PDK under `$PDK_ROOT`. Sign-off needs the `signoff` command, which the project does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine two commands do the whole set-up:

```
make        # draws every primitive into build/, writes the xschem symbols, schematics and netlists
make test   # installs pytest if it is missing, then runs the tests
```

You also need xschem for `make netlist`, which writes `netlist/bgr_core.spice`, `netlist/amp.spice`, `netlist/startup.spice`, `netlist/vref_filter.spice` and `netlist/bgr.spice` from the schematics of the same names in `xschem/`. `make symbols` writes the xschem symbol of every cell that the reference uses from its port list, the symbols of `bgr_core`, `amp`, `startup` and `vref_filter`, and the five schematics from their connection tables (`python3 -m cliprim.symbols`). `python3 -m cliprim.sizing` sizes the reference core from ngspice runs of the PDK's PNP and writes `sizing/bgr.toml` and `sizing/bgr.param`, with the expected branch currents for both of the PDK's model sets (the combined models that signoff uses, and the older ngspice models, which apply the resistor's TC); `doc/sizing.rst` describes it, together with the drift measurement (`python3 -m cliprim.drift`), the operating-point window (`python3 -m cliprim.window`) and the core schematic. `doc/amplifier.rst` describes the error amplifier `amp` and the closed reference `bgr`, with the studies of its offset, saturation margins, input error over the supply, loop gain for either sign of its DC return ratio, noise and trimmed drift with both model sets, and their measurement commands (`python3 -m cliprim.offset`, `cliprim.margins`, `cliprim.input_error`, `cliprim.loop` and `cliprim.noise`). `doc/benches.rst` describes the sign-off benches of `bgr` (trim search, line and supply current, `python3 -m cliprim.bgr_bench`) and their figures at five corners. `doc/startup.rst` describes the start-up circuit and the VREF filter of `bgr`, the startup and startup_offset benches (`python3 -m cliprim.startup_bench`), the DC census of its operating points (`cliprim.census`) and the hold and leakage study. `make match` runs the matching check on every built cell, and `make signoff` runs `signoff run signoff/refbias.toml`. CI runs `.ci/run`, which installs what is missing, runs `make` and `make test`, prints `signoff/pending`, and runs the whole sign-off.

## Primitives

| Cell | Module | Content |
|---|---|---|
| `pnp_array_W3p40L3p40` | `cliprim.primitives.pnp_array` | 5 by 5 grid of `sky130_fd_pr__pnp_05v5_W3p40L3p40` at 6.44 um pitch. Q1 is the centre unit, Q2 the eight units around it (1:8), and the outer ring holds 16 dummies. A p-tap guard ring encloses the grid. |
| `pnp_array_W0p68L0p68` | `cliprim.primitives.pnp_array` | The same array of `sky130_fd_pr__pnp_05v5_W0p68L0p68` at 3.72 um pitch. |
| `guard_ring_ptap` | `cliprim.primitives.guard_ring` | A closed p-tap ring (tap, li1, metal1) on VSS around one diode-connected W0p68L0p68 PNP. LVS needs a device to hold the ring to, so the library cell encloses one. |
| `res_string_A2B4_L5p30` | `cliprim.primitives.res_string` | Resistors A (2 units) and B (4 units) of `sky130_fd_pr__res_xhigh_po_1p41`, 5.30 um units (about 7.9 kohm, the core's unit), interdigitated as D B A B B A B D with an end dummy on VSS at each end, taps TA1 and TB2, inside a p-tap ring. |
| `res_string_A4B2C1_L3p00` | `cliprim.primitives.res_string` | Resistors A, B and C of 4, 2 and 1 units of 3.00 um, D A B A C A B A D, taps TA2 and TB1. |
| `mirror_p_core` | `cliprim.primitives.mirror` | The core mirror M1 to M5 of `sky130_fd_pr__pfet_01v8`, 1:1:1:1:1, two units of W 24, L 4 each, gates on G, one drain port a device, end dummies, n-tap ring on VDD. |
| `mirror_p_bias` | `cliprim.primitives.mirror` | A diode-connected M0 and four 1:1 outputs, units of W 2, L 4. |
| `mirror_n_load` | `cliprim.primitives.mirror` | The amplifier's folded load pair: two matched diode-connected `sky130_fd_pr__nfet_01v8` devices, each gate on its own drain, eight units of W 10, L 4 each, end dummies on VSS, p-tap ring. |
| `mirror_n_bias` | `cliprim.primitives.mirror` | The bias block's nfet diode M0 with its 1:1 mirror M1, units of W 2, L 4. |
| `mirror_p_tail` | `cliprim.primitives.mirror` | The amplifier's tail, two units of the core mirror's unit (W 24, L 4) with the gate on G. |
| `mirror_p_amp` | `cliprim.primitives.mirror` | The amplifier's pull-up: a diode-connected M0 and its 1:1 copy M1, two core units each. |
| `mirror_n_amp` | `cliprim.primitives.mirror` | An amplifier load: a diode-connected nfet M0 of eight units of W 20, L 4 and its copy M1 of 16 units (1:2). The amplifier uses it twice. |
| `input_pair_lvt_amp` | `cliprim.primitives.input_pair` | The amplifier's `sky130_fd_pr__pfet_01v8_lvt` pair, ABBAABBA over BAABBAAB (eight units of W 10, L 4 a device) inside a ring of dummies, with an n-tap ring on W and an n-tap strip between the active rows. |
| `input_pair_lvt_small` | `cliprim.primitives.input_pair` | ABBA over BAAB, units of W 2, L 1. |
| `input_pair_lvt_large` | `cliprim.primitives.input_pair` | The pair that the amplifier uses: the same units as `input_pair_lvt_amp`, four groups a row, 16 units a device. |
| `guard_ring_dnw_L5p30`, `guard_ring_dnw_L3p00` | `cliprim.primitives.guard_ring` | A deep n-well ring (deep n-well, n-well ring and n-tap ring on VNW) around an isolated p-well with its own p-tap ring on VPW, which holds one `sky130_fd_pr__res_xhigh_po_1p41` unit of 5.30 or 3.00 um. |
| `mim_array_miller` | `cliprim.primitives.mim_array` | The amplifier's Miller capacitor: 16 units of `sky130_fd_pr__cap_mim_m3_1` (12.3 um, 4.99 pF) in a 6 by 6 grid with 20 dummies on VSS. |
| `mim_array_filter` | `cliprim.primitives.mim_array` | The VREF filter as two 5 pF halves A and B in common centroid (8 units of 17.5 um each) inside a ring of dummies. |
| `shield_line_L40`, `shield_line_L50_B2` | `cliprim.primitives.shield` | A signal line on metal2 between two VSS lines on metal2, over a VSS plate on metal1, 40 um straight or 50 um with two bends. A 1 um `sky130_fd_pr__res_generic_m2` segment gives LVS a device. |
| `mos_n_trim_switch` | `cliprim.primitives.mos` | The trim switch: `sky130_fd_pr__nfet_01v8`, 12 fingers of W 8, L 0.5, in its own p-tap ring. |
| `mos_n_pulldown_L8x4` | `cliprim.primitives.mos` | A stack of four nfets of W 1, L 8 with one gate, in a p-tap ring. |
| `mos_p_injector` | `cliprim.primitives.mos` | A `sky130_fd_pr__pfet_01v8` of W 1, L 1 in its own n-tap ring. |
| `res_string_R2_L5p30` | `cliprim.primitives.core_cells` | R2a and R2b of the core, 106 units each, interdigitated, with taps at the trim segment boundaries; unit counts from `sizing/bgr.toml`. |
| `res_string_R4_L5p30` | `cliprim.primitives.core_cells` | R4a and R4b, 12 units each (11 active and one shorted spare). |
| `res_string_R1R3_L5p30` | `cliprim.primitives.core_cells` | R1 (10 units) and R3 (48 units). |
| `res_string_RF_W0p35` | `cliprim.primitives.core_cells` | R_F of the VREF noise filter: one resistor of 44 `sky130_fd_pr__res_xhigh_po_0p35` units of 98.60 um at 1.00 um pitch, about 32 Mohm, end dummies on VSS, p-tap ring. |
| `res_string_RS_L42p40` | `cliprim.primitives.core_cells` | The start-up's always-on resistor: 16 units (`RS_UNITS`) of the core's width at 42.40 um (`RS_LENGTH`), end dummies on VSS, p-tap ring. |
| `mos_n_W1L0p5`, `mos_p_W1L0p5`, `mos_n_W1L4`, `mos_p_W1L4`, `mos_n_W2p5L8x5`, `mos_p_W1L8x15`, `mos_p_W6L4f2`, `mos_n_W8L8f16` | `cliprim.primitives.mos` | The devices of the start-up, the filter switch and the amplifier's start pfet, each named by its finger W and L, with `x` and the count for a stack in series and `f` and the count for parallel fingers, inside a tap ring on B. |

Every PNP is drawn by the PDK's own device generator (`magic::gencell`), which places the PDK's fixed-geometry cell. The library draws the wiring, the ties and the ring around it. Base and collector of every unit are tied to VSS, as the reference uses them, and each dummy has its emitter tied to its base as well.

The ports of the PNP arrays are below. The ports of every other cell are in its `CELL.ports` file and in `doc/primitives.rst`.

| Port | Layer | Net |
|---|---|---|
| E1 | metal2, south edge | emitter of Q1 |
| E2 | metal2, north edge | emitters of Q2 |
| VSS | metal1, guard ring | bases, collectors, dummies and ring |

Note that the PDK's PNP subcircuit uses `mult` only for mismatch scaling and does not multiply the device. The netlist therefore repeats one instance for every unit.

To build a single cell, or into another folder:

```
python3 -m cliprim.build pnp_array_W0p68L0p68 --out build
```

Each cell gives these files under `build/`:

| File | Content |
|---|---|
| `CELL.tcl` | the Magic script, written by the library |
| `CELL.mag`, `CELL.gds` | the layout, from running that script in `build/run/CELL/` |
| `CELL.spice` | the subcircuit, in the port order of the port list |
| `CELL.ports` | one port a line, with its direction and metal layer |
| `CELL.match.json` | the matching record |

Magic saves only the library's own cell. It never runs `writeall`, because that would also rewrite the PDK's device cells.

## Matching check

```
python3 -m cliprim.matching build/pnp_array_W3p40L3p40
```

The check flattens and extracts the cell in Magic and reads the flat GDS with KLayout. The record's `primitive` names the module of `cliprim.matching` that judges it. For the PNP array the check finds which units belong to which device by their emitter net and holds the layout to the record as below. The resistor string is judged on the order of its units, the shared centroid, the dummy count, the tap positions and the unit size. The mirror is judged on order, terminals, ratio, centroid, unit size and dummy count, and the input pair on its grid, terminals, centroid, the common-centroid pattern, its well tap, unit size and dummy count. The MIM array is judged on its grid, centroid, unit size and dummy count, the shielded line on its measured length, the coverage of both side lines and the plate, and the nets of its shields, and a MOS cell on its device count, finger size, stack order and terminals. Every ring must be closed on each layer and carry licon and mcon along every side. `doc/primitives.rst` gives every property.

| Property | Fails when |
|---|---|
| grid | a unit of the record is missing, off its grid place, or wired as another device |
| ratio | the count of Q2 units to Q1 units differs from the record's ratio |
| centroid | a device's centroid lies farther than the record's tolerance (0.01 um) from the record's, or the common-centroid devices lie farther apart than that |
| dummy count | the number of units with every terminal on VSS differs from the record's |
| terminals | a base or collector is not on VSS |
| ring | a ring layer is missing from the ring's band, is open, or the metal1 ring carries no label of its net |
| ring contacts | one side of a tap ring has a stretch longer than the record's `contact_gap_um` (0.70 um) without licon, or without mcon |

It prints `MATCH PASS CELL` and exits 0, or prints each failing property and exits 1. A missing or unreadable record or layout, or a Magic failure, gives `MATCH ERROR` and exit 2.

The planted faults in `tests/faults/` draw the PNP array as 1:4, move Q1 off the centre, leave out its dummies and delete its guard ring, leave out the resistor string's end dummies, place its resistors as blocks, move one of its taps, narrow one unit of R_F, leave out the mirror's dummies, draw the nfet load pair without its dummies or with one device as a block, place the input pair AABB, leave out the MIM array's dummies, delete the deep n-well ring, a shield line and a MOS cell's guard ring, and leave out the contacts of one side of every tap ring. Each is a `[[fault]]` of `signoff/refbias.toml` that signoff applies to a copy of the project, and the matching check must fail on it. Further faults act on rows of the specification: the PNP array at 1:4 on the delta-VBE row, R4a alone at half value on drift, a mis-sized input pair on VREF, and the start-up pull-down cut to minimum width on the startup and startup_offset rows. The last four are planted only by `signoff run --release`, because each runs a whole bench again, and `doc/benches.rst` and `doc/startup.rst` give their results.

## Repository

| Folder | Content |
|---|---|
| `cliprim/` | the library: Magic Tcl writer, primitives, the matching check package, `mismatch.py` (the measurement code of the studies), `sizing.py`, `drift.py`, `window.py`, `symbols.py`, the measurements of the amplifier studies (`offset.py`, `margins.py`, `input_error.py`, `loop.py`, `noise.py`), the benches' own code (`bgr_bench.py`, `startup_bench.py`, `startup.py`) and the census's root finding (`census.py`) |
| `signoff/` | `refbias.toml`, the locked `refbias.limits.toml`, and `pending` |
| `tests/` | pytest, with `tests/faults` (deliberate test bugs) and `tests/cases` |
| `benches/` | ngspice testbenches that signoff runs (`pnp_dvbe.sp`, the delta-VBE of the PNP array, `trim.sp`, the trim search of `bgr`, and `trim_codes.toml`, the code of each corner that the line and idd benches run at), and in `benches/study/` the mismatch, resistor and trim-switch studies of the primitives guide the ideal-amplifier trim study of the core, the studies of the amplifier and `bgr` (`bgr_deck.py` holds their shared deck parts), and the DC census and the hold study of the start-up (`run_census.py`, `run_hold.py`), with their recorded results |
| `sizing/` | the parameter file of the reference core, written by `python3 -m cliprim.sizing` |
| `xschem/` | generated symbols of the reference's cells and blocks, the `bgr_core`, `amp`, `startup`, `vref_filter` and `bgr` schematics and the project's xschem rc file |
| `netlist/` | `bgr_core.spice`, `amp.spice`, `startup.spice`, `vref_filter.spice` and `bgr.spice`, written from xschem by `make netlist` |
| `doc/` | `primitives.rst`, the user's guide to the primitives, `sizing.rst`, the sizing, drift, window and core schematic, `amplifier.rst`, the error amplifier and its studies, `benches.rst`, the sign-off benches of `bgr`, `startup.rst`, its start-up, filter and DC census, and `design_review.rst`, the project's table of design-review findings |

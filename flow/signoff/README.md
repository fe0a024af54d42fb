# Sign-off machinery (flow/signoff)

Every script takes a top cell name and a GDS holding it with all its subcells, writes a short
text report, and decides pass/fail **from the report's contents** (the tools' exit codes lie; a
missing report is a failure). Reports: DRC ends `total: N`; LVS and function end
`result: PASS|FAIL`. Each script works in the RUN_DIR it is given (one per job). With
`PDK` other than sky130A every entry point stops with a one-line error naming the kit.

| script | usage | pass when |
|---|---|---|
| `drc_magic.sh` | `GDS TOP REPORT RUN_DIR` | Magic `drc(full)`: `select top cell`, `drc catchup`, `drc listall why`; report lists `<count> <rule message> first at (...)`, then `total: 0` |
| `drc_klayout.sh` | `GDS TOP mr\|lydrc REPORT RUN_DIR` | `mr`: sky130A_mr.drc with `feol=1 beol=1 offgrid=1 thr=1`; `lydrc`: run-time copy of sky130A.lydrc in RUN_DIR with only the `FEOL` line set true (checked: exactly one line differs; the deck runs threads(4)). The .lyrdb is summarised by `lyrdb_summary.py` (`<category>: <count>`, `categories: N`, `total: 0`; klayout.rdb count must equal the raw `<item>` count; database top cell must be TOP) |
| `lvs.sh` | `GDS TOP SCHEMATIC REPORT RUN_DIR` | `extract.sh ... lvs`, schematic copied to `schematic.spice`, `netgen -batch lvs ... setup.tcl netgen.txt -json` where `setup.tcl` is a run-time copy of the kit's `sky130A_setup.tcl` written by `netgen_setup.py`: only the MOSFET classes' `tolerance` lines differ, `{w 1e-6} {l 1e-6}` (relative) instead of `{w 0.01} {l 0.01}` (ESD: `{w 0.07}`), so W or L one grid step off is a property error (checked: the copy differs from the kit's file in exactly those lines, else exit 2 before extraction); `lvs_check.py`: final `Circuits match uniquely.`, no property error of any form, top pins paired by name on both sides and equal to both netlists' `.subckt TOP` ports, and its own exact device comparison (below) |
| `netgen_setup.py` | `KIT_SETUP OUT` | writes the tightened run-time setup (run by lvs.sh); exit 2 unless the MOSFET blocks holding nfet_01v8 and pfet_01v8 each had both circuits' tolerance lines changed and nothing else differs |
| `function.py` | `NAME CORNER [--gds --place --cdl --verilog --report --run]` | see below |
| `pincap.py` | `CELL CORNER [--gds --rc --cdl --report --run --schematic-only]` | see "Pin capacitance" below: every input pin's C_extracted / C_schematic within spec/pincap.spec |
| `extract.sh` | `GDS TOP lvs\|rc\|dc OUT RUN_DIR` | Magic extraction; `dc` keeps touching ports apart with 0-ohm resistors (`ext2spice short resistor`) for the tap DC test; `rc` is extracted from a flat copy of TOP (Magic `flatten`, renamed back to TOP: one `.subckt`, refused otherwise) and passes `rc_sane.py` (no capacitor below -0.01 fF) before OUT is written; OUT holds the netlist in canonical form (`canonical.py`, trap 13), Magic's own stays in RUN_DIR as `netlist_<mode>.spice` |
| `place.py` | `spice PLACE CDL OUT` / `verilog PLACE CDL OUT` | arrangement wrappers (below) |
| `pin_cover.py` | `GDS TOP` | every `<layer>.pin` of the rule table lies on `<layer>` (run by extract.sh) |
| `verdict.py` | `REPORT...` | every report exists and passes (used by `make signoff`) |

CORNER: `tt_025C_1v80` (combined/sky130.lib.spice section tt, 25 C, 1.80 V) or `ss_100C_1v60`
(ss, 100 C, 1.60 V); `tt`/`ss` are accepted as short names.

## Arrangement description: `build/gds/<top>.place`

Written by the generator beside `<top>.gds` (this is the generator's format; place.py reads it):

    # comment
    top  <name> <width_nm> <height_nm>
    inst <name> <cell> <x_nm> <y_nm> <orient>   lower-left corner of the placed boundary,
                                                DEF orientation N S FN FS E W FE FW
    conn <inst> <pin> <net>                     every pin of every instance, exactly once
    port <net>                                  a top-level pin, in order

The top cell must carry, for each `port`, a text label (li1 67/5 or met1 68/5) over a pin shape
(67/16, 68/16) that lies on the drawn layer: Magic names nets and ports from these labels, and
netgen matches top-level pins by name. Checks (error naming file and line): one `top`, unique
instance names, known orientation, `conn` on a placed instance, no pin connected twice, every
schematic pin of every instance connected (`views/cdl/upduo.cdl`), every `port` on some pin.

`place.py spice` writes the CDL text followed by `.SUBCKT <top> <ports>` with one X line per
instance in the cell's schematic port order (LVS schematic). `place.py verilog` writes a module
`<top>` whose inputs/outputs are the ports on logic-cell I/O pins (`*.PININFO`), instancing each
logic cell by pin name (the function test's Verilog side). Golden texts:
`tests/cases/signoff/two_rows.*.golden`.

## Exact device sizes and counts

The kit's netgen setup accepts a 1 % difference in MOSFET W and L, so a layout transistor one
grid step (0.005 um) narrower than the schematic would pass. `netgen_setup.py` tightens every
MOSFET class (nfet/pfet variants, SONOS, extended-drain, ESD, and the MOS varactors listed with
them) to 1e-6 relative: not 0, because a layout whose finger widths netgen sums to the
schematic's W differs from it by float rounding (about 1e-14), which an exact comparison fails;
one grid step is at least 5e-5 relative for any W below 100 um. Resistors, capacitors and
diodes keep the kit's tolerances (the library has none; the check below covers them anyway).
The ESD classes' 7 % (the kit: Magic reads a flanged gate's width differently) is tightened too:
the library has no ESD device, and the exact check below would fail such a difference anyway.

netgen also merges parallel devices (two parallel 0.3 um devices match one 0.6 um device) and
compares the merged W. `lvs_check.py` therefore compares the netlists itself, independent of
netgen: for every subckt both define (counted through its hierarchy; `m=N` counts N devices),
the number of devices per model must be equal, and the multiset of (model, W, L) must be equal,
W and L read with their SPICE suffixes in the kit's unit (um: its models set scale=1u) and
compared as whole nm. The report lists each cell's multiset on both sides
(`sizes <cell> layout|schematic: <model> W=<nm> L=<nm> x<n>, ...`); a difference fails naming
the cell, the model and W or L (`device count differs in ...`, `device sizes differ in ...`).
Cases: `wrong_width_in_schematic_fails_lvs` (+0.005 um W), `length_one_grid_step_longer_in_schematic_fails_lvs`,
`width_one_grid_step_narrower_in_layout_fails_lvs` (damage.py `narrow`, DRC-clean),
`parallel_split_in_schematic_fails_lvs` (netgen alone matches it), `device_sizes_are_read_exactly`,
`netgen_setup_copy_changes_only_mosfet_tolerances`.

## LVS of rows and arrays

Apart from the MOSFET tolerances above, nothing in the netgen setup is changed. Magic drops device-free cells (the taps) from the layout
netlist; netgen flattens the unmatched empty `upd_tap_1` of the schematic ("Flattening unmatched
subcell"), which removes nothing to compare. The taps' work is still checked: the inverter's
VPB/VNB ports reach VPWR/VGND only through the tap's n-well and substrate ties, and the wrapper
connects `VPB=VPWR`, `VNB=VGND`; the substrate takes the name of VGND (no VSUBS) for the same
reason. A top with no device on either side (a row of taps) is not compared by netgen ("has no
elements ... Not checked"): it passes only when both netlists are confirmed device-free by
lvs_check.py and netgen's pin table for the top is equivalent; its ties are proved by the DC
test below.

## Function test (function.py)

- Logic tops: vectors generated once to `RUN_DIR/vectors.txt` (each logic instance walks all
  input states in Gray order and back; instance k starts k states later, so neighbours differ);
  expected outputs from Icarus Verilog running the regenerated `build/views/verilog/upduo.v` (plus the place.py module
  for an arrangement) on that file with `$readmemb`; the SPICE deck is built from the same file
  over the Magic R+C netlist (`extract.sh ... rc`), 2 ns steps, 50 ps edges, 5 fF on each
  output; each output sampled 0.1 ns before the end of each step must be within 10 % of the
  swing of its expected rail (`scripts/upduo/gate.py settled`).
- Device-free tops (taps): DC test. Probe labels VPB on each merged n-well and VNB on the
  substrate are added to a flattened run-time copy; `extract.sh ... dc`; VPWR at the corner
  voltage, VGND 0, each probe pulled to the opposite rail through 1 MOhm; pass when every probe
  is within 1 mV of its rail and I(VPWR) equals the pull currents within 1 nA.
  Gate tests: `tests/signoff/test_function_gates.py`.

## Pin capacitance (pincap.py)

Issue 6: a pin's wiring may add at most a quarter of its devices' capacitance.  For every input
pin (`*.PININFO :I`) of a lone logic cell, one ngspice deck (one session, one thread; model
section, temperature and supply parsed from the corner name) holds two copies of the bench per
pin: one on the Magic R+C netlist of the lone cell (`extract.sh ... rc`, renamed `ext__CELL`),
one on the hand-written schematic subckt, devices only (renamed `sch__CELL`).  The pin is ramped
0 -> VPWR -> 0, 200 ps from 0 to 100 % each way (120 ps 20-80 %, about the Liberty's
pin-capacitance point); every other input is held at 0 (for a dual-rail cell: the spacer);
every output carries 1 fF; VPB = VPWR, VNB = VGND.  C = |charge into the pin during the ramp| /
swing, on the rise and on the fall; the pin's figure is the larger (as flow/char does for
Liberty).  Pass when `ratio_min <= C_extracted / C_schematic <= ratio_max` (spec/pincap.spec:
1.25, issue 6; 0.99, since the extracted netlist holds the schematic's devices plus wiring, less
means a gate was lost), decided by `scripts/upduo/gate.py ratio_within`.  The report gives per
pin C_schematic, C_extracted (rise and fall), the ratio and the verdict, then `result: PASS|FAIL`.
`--schematic-only` benches the schematic alone (a cell without layout yet) and ends
`result: NONE`.  The ramp is slow enough that the output has switched within it: the figure then
does not depend on the output node's own capacitance (the schematic's devices with and without
the extracted drain areas give the same figure to 1e-4).

Measured at tt (this bench) on the layout engine's cells: upd_inv_1 A 1.3985 (schematic 1.948 fF,
extracted 2.724 fF); upd_wddl_and2_1 A_T 1.5978, A_F 1.4050, B_T 1.4784, B_F 1.4275; the kit's
sky130_fd_sc_hd__inv_1 on the same bench 1.2668.  Before the engine, upd_inv_1 A measured 1.62 (the
full-height pin strip); on the Liberty's own point (0.204 ns ramp, 8.4 fF load) the bench gave
1.847 / 2.985 fF, the issue's 1.85 / 2.99.  The engine's gate band costs each finger about
0.6-0.7 fF of poly, pad and coupling whatever its width: at L = 0.15 an inverter of 0.90 um fingers
(the widest the engine draws beside a rail: at 0.93 the drain strap comes within li.3 of the li1
rail) stays above 1.25 (two fingers n and p: 1.271; four: 1.259).

No logic cell meets ratio_max today: every such pin is a row of `spec/unmet.tsv` (figure
`pincap_ratio <cell> <pin> tt_025C_1v80`, limit `<= 1.25`, the ratio with 4 decimals, where
`build/signoff/<cell>/pincap_tt_025C_1v80.rpt`; the one reader is `scripts/upduo/unmet.py`).
pincap.py's report still says FAIL for such a pin and `make signoff` fails on it; `make release`
refuses while the list has a row; CI (`.ci/run`) and the `make` report print the list.

Tests (tests/signoff/test_pincap.py):
- `signoff.<cell>.pincap_tt` per logic cell: a pin within the limits passes; a pin above ratio_max
  passes only while spec/unmet.tsv lists it with the gate's limit and report and the measured ratio
  equals the recorded one within 0.002 (worse: "worse than recorded"; better: "improved: update
  spec/unmet.tsv"), printing an `unmet (spec/unmet.tsv): ...` line; a listed pin that meets the
  limits fails (stale row); a pin below ratio_min never passes; the report must say FAIL for any
  pin outside the limits.  Cases of that rule: `signoff.gate.unmet_*` (the tolerance just past /
  just inside / at on each side at the report's resolution, 1e-4; stale row; a pin just past
  ratio_max with and without a row; below ratio_min with a row; another limit or report), the
  reader's malformed files named by file:line (`signoff.unmet_malformed_file_is_named`), the
  list's own pincap rows naming logic cells' input pins (`signoff.unmet_pincap_rows_name_logic_cell_inputs`).
- `signoff.<cell>.damaged.gate_contact_removed_fails_pincap` per logic cell: the poly contacts of
  the first input pin's gates removed (damage.py `pin_contact`: licons between the li1 under the
  pin's label and gate poly), that pin must fail below ratio_min.  (damage.py `contact`, the first
  gate found, hit upd_wddl_and2_1's internal nd_t gate on the engine's layout: no input lost a gate.)
- Stub cases on the case cell `tst_pincap_inv` (tests/cases/signoff/pincap_cells.cdl: a two-finger
  inverter, n and p 1.80 um at L 0.40, ratio 1.189; drawn by tests/signoff/case_cells.cpp on the
  engine, registered in that program only): the fixture `signoff.tst_pincap_inv.case_cell_drc_clean_and_below_windows`
  writes it and its row into its run folder and asserts the row Magic-DRC clean and the pin below
  both windows; `signoff.tst_pincap_inv.damaged.pin_stub_just_past_limit_fails_pincap` /
  `..._just_inside_limit_passes_pincap`: the li1 of its input pin gets a stub straight out along its
  own track (damage.py `pin_stub`, found from the layers; Magic DRC of the row must stay clean), its
  length solved from a linear fit of the ratio measured with two stubs so that the ratio lands in
  (1.25, 1.30] (the gate must fail; about 6.1 um, 1.2750) or [1.20, 1.25) (it must pass; about
  2.9 um, 1.2250), which the case asserts.  L is 0.40 because at 0.15 the engine's per-finger
  wiring keeps an inverter of a few fingers above 1.25 (above); the stub needed grows with the device load, so the
  cell keeps about 8 um of free track beside its pin.  `signoff.case_cells_bad_input_is_named`.
- Gate cases just past / just inside each limit (`signoff.gate.pincap_ratio_*`), the spec against
  the issue's figures, bad input.
- An extraction that lost a class of elements (below): `signoff.pincap_names_rc_netlist_without_capacitors_first`,
  `..._without_resistors_first`, `..._with_zero_valued_capacitors_first` (every logic cell's netlist
  so damaged: the class lost is the report's first finding and the check's, with no stale row or
  lost gate said of it) and `signoff.pincap_fails_only_the_cell_whose_rc_netlist_lost_its_capacitors`
  (the last logic cell's capacitors removed, the others' netlists whole and passing).

## An extraction that lost a class of elements

Every gate that reads an extracted netlist judges it first, before any other finding: an R+C
netlist holds its devices (a top with devices), its parasitic capacitance (a C card of non-zero
value; a tap has its rails' capacitance) and, with devices, its parasitic resistance (an R card
of non-zero value: extresist splits every device terminal off its net through one); an LVS
netlist holds its devices.  The one judgement is `scripts/upduo/spice.py` (`lost_classes`, beside
the one SPICE reader): a netlist without one of them fails with the class named, e.g.
`build/extract/upd_inv_1.rc.spice: an R+C extraction of upd_inv_1 without any capacitor (no C card):
the extraction lost its parasitic capacitance; re-extract (flow/signoff/extract.sh)`, as the
report's first finding (pincap.py, function.py: `problem: ...`, `result: FAIL`; lvs_check.py: the
first `problem:` line) and the first line on stderr; pincap.py and function.py then measure
nothing.  A netlist whose C cards are all zero-valued has no capacitance either.  Before this
judgement, a netlist without capacitors passed pincap.py on upd_inv_1 (ratio 0.9971) and the
function test, and the pin check read the figures as four stale rows of spec/unmet.tsv and a lost
gate.  Tests (tests/signoff/test_lost_elements.py): the judgement at the edge of each class
(`signoff.extraction_classes_lost_are_named`), `make`'s netlists whole
(`signoff.every_rc_netlist_of_make_holds_its_element_classes`), and per row of a logic cell
`signoff.row_<cell>.damaged.function_names_rc_netlist_without_{capacitors,resistors}_first`,
`signoff.row_<cell>.damaged.lvs_names_layout_netlist_without_devices_first`.

## make

`flow/signoff/signoff.mk` (included by the top Makefile; `make` builds all of it) makes
`build/signoff/<top>/{drc_magic,drc_mr,drc_lydrc,lvs,function_tt_025C_1v80,function_ss_100C_1v60}.rpt`
for `row_<cell>` of every cell in spec/cells.tsv and for `array`, and
`build/signoff/<cell>/pincap_tt_025C_1v80.rpt` for every logic cell; each report depends on its GDS
(+ .place, CDL, the regenerated Verilog), its scripts and the kit deck. A failing check keeps its
report; `make signoff` prints PASS/FAIL per report and fails unless all pass; the tests
(`signoff.<top>.<check>`, `signoff.<cell>.pincap_tt`) read these reports and run no check again.
One R+C extraction per top, `build/extract/<top>.rc.spice` (rows, the array, the lone cells, which
the pin-capacitance gate and the characterization simulate too), serves every bench. A netlist
that extract.sh refuses is never left as that file (extract.sh writes it only once accepted, and
the top Makefile has `.DELETE_ON_ERROR` and no `.PRECIOUS`), so the next `make` extracts it again
(`unit.make.*`).

## Traps found here (in addition to the shared toolchain notes)

1. netgen, hierarchical: a subcell's wrong W prints `Netlists match uniquely with property
   errors.` and `The following cells had property errors:`, while the final line still says
   `Circuits match uniquely.` and `Property errors were found.` never appears. lvs_check.py
   fails on any of these and on a JSON `properties` entry (test `wrong_width_in_schematic_fails_lvs`).
2. Magic reads pin purposes (67/16, 68/16) as conductor: a pin shape across a cut li1 kept the
   node joined in extraction. extract.sh now refuses pin shapes off their drawn layer.
3. Magic 8.3.629 segfaults in `extract do resistance` (and in `extresist`) on a cell in which
   a port label on the n-well (64/5 + 64/16) or substrate (64/59 + 122/16) is shorted to a rail
   port — i.e. a tap cell carrying VPB/VNB pins. Keep such pins off upd_tap_1 (its schematic has
   only VPWR VGND); the inverter's VPB/VNB pins are fine (the short is made in the parent).
4. `ext2spice short resistor` keeps only one of two shorted top ports when the short runs
   through a subcell (row of taps: VPWR dropped); the DC test flattens its probe copy.
5. ngspice turns Magic's 0-ohm resistors into 1e-12 ohm, which drowns the supply-current
   reading (read 0 A for 3.6 uA); the DC bench simulates those shorts as 1 mohm.
6. Magic `load` of an unknown name creates an empty cell (0 DRC errors, empty netlist); the
   Tcl scripts refuse a TOP not in the GDS.
7. sky130A.lydrc reads the GDS's own top cell and says threads(4); drc_klayout.sh requires TOP
   to be the only top cell for it.  In its deep mode the deck runs on one core (the array: 74.1 s
   wall, 73.6 s user, two cores free, at d43066d), so its ctest entries claim one processor.
8. Magic's `extresist` wrote a negative capacitance (A -3.62 fF to VNB, its sub-nodes +4.3 fF)
   for upd_inv_1 when the A label sat on the li1 pad over the poly contact (with the pin strip
   running past it); the same cell with the label one track lower extracts sanely. A negative
   capacitor makes a chain of cells unstable in ngspice ("Timestep too small"). The generator
   keeps signal labels off contact pads, and extract.sh refuses an R+C netlist with a
   negative capacitor (rc_sane.py; R+C netlists are flat, trap 12).
9. A flattened row of a cell with VPB/VNB pins hits trap 3 (the taps tie the body pins to the
   rails inside the flat cell): damaged copies of a cell are made inside the cell's own
   definition, hierarchy kept (damage.py CELL argument).
10. The kit's netgen setup passes W or L within 1 % (a transistor one grid step narrower matches),
    and netgen merges parallel devices before comparing (a device split into two of half the width
    matches). Both were silent; see "Exact device sizes and counts".
11. Magic (8.3.629) makes a port of a label only over a rectangular pin shape: a li1.pin (67/16)
    shape written as a non-rectangular polygon (e.g. a pin strip merged with its contact pad by a
    region operation) loses its port in extraction (`.subckt upd_inv_1 VPWR VGND VPB VNB`, A and Y
    gone), while the same shapes as rectangles, boxes or four-point polygons, keep it.  Write pin
    shapes as rectangles (pincap.py reports the missing pins and fails).
12. Hierarchical R+C (Magic 8.3.629; `ext2spice lvs` sets `hierarchy on`): ext2spice absorbs a
    subcell without devices (upd_tap_1) into its parent with its node capacitance zeroed
    (ext2hier/EFflat: efFlatNodesDeviceless adds its nodes as stdcell, capacitance 0), while the
    parent's merge adjustments against that capacitance stay.  Row of taps: the children's
    3 x 405.4 aF VPWR-to-substrate (VGND) dropped, the parent's 150.4 - 588.0 - 25.1 aF kept:
    `C VPWR VGND -0.45179f` (flat: +0.7535 fF).  The same error was in tap|inv|tap (-0.42 fF),
    tap|wddl|tap (-0.47 fF) and the array (-972.7 fF; 489 capacitors below -0.01 fF), unseen
    because those netlists held more than one .subckt.  The parent's extresist also repeated a
    child's pin network (row_upd_inv_1 A 0.572 fF, flat 0.704 fF, lone cell 0.703 fF).
    extract.tcl therefore extracts R+C from a flat copy of TOP (Magic `flatten -nolabels
    -dotoplabels`: only TOP's own labels name nets, a subcell's are not TOP's ports; every other
    cell deleted, the copy renamed TOP, which also works when TOP is a subcell of the GDS's top):
    every R+C netlist is one .subckt (extract.sh refuses another), and a lone cell's netlist keeps
    the same elements.  The flat copy keeps no subcell ports, so trap 9 does not arise.  The flat array takes about 3x as long
    (`extract.sh build/gds/array.gds array rc` alone on one core: 588 s flat against 184 s
    hierarchical, 8a00549 with and without the flat copy; 686 CPU s within `make` on 2 cores at
    a97e05e).  An arrangement's top cell carries its own copy of each cell's pin shapes (li1 and li1.pin,
    under its port labels): in the flat geometry that copy bridges an open inside a cell under a
    pin, which only the hierarchical LVS sees; damage.py's drain cut cuts the copy too, so that
    the function test sees the open.
13. Magic (8.3.629) writes one extraction differently from run to run (extract.sh rc on the GDS
    `make` built at 986f568, 15 runs of each lone cell, 2 of the array, the working tree on
    986f568): the order of the C cards (upd_inv_1's in 6 orders, upd_wddl_and2_1's in 12), the
    order of a C card's two nodes (the kit's sky130_fd_sc_hd__and2_1: 2 ways, or2_1: 3), and
    in the array the numbers extresist gives the nodes it splits a net into (`VGND.t1961` in one
    run is `VGND.t4500` in the other) and the last printed digit of 3 of its 37939 capacitors
    (`0.21802f` / `0.21803f`: Magic sums them in another order).  ngspice numbers the nodes as it
    meets them and adds the cards in their order, so one layout gave other last digits: `make`'s
    cycle deck (tt, `ngspice -b` with its `.spiceinit`) run with the netlists of four other
    extractions moved 5 to 10 of its 178 measurements, all of the kit pair, by up to 7.9e-7
    (relative), while one deck and one set of netlists repeat exactly.  With address randomization off (`setarch -R`) Magic repeats itself,
    but only in the same folder and environment: not a cure for two clones.  extract.sh therefore
    writes every netlist it accepts in one canonical form (`canonical.py`; scripts/upduo/spice.py,
    `canonical`): in each .subckt the split nodes (`NET.tK`, `NET.nK`) renumbered from the circuit
    (colour refinement seeded with NET and letter, anchored on the names kept and the devices),
    devices sorted (names kept), then R and C cards with their two nodes sorted, sorted and renamed
    R0.., C0.. in that order; the .subckt lines and the lines outside a .subckt as written; a card
    it cannot read (another element kind, a dot card, no value) refuses the netlist.  Two
    extractions of a cell or row are then the same file; the array's two differ in those 3
    capacitors alone, which no rewriting can settle.  Tests: tests/signoff/test_canonical.py.

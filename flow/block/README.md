# The block

A small dual-rail netlist (`upd_block.v`, a gate-level netlist the flow takes as synthesised,
`SYNTH_NETLIST_FILES`) that uses every logic cell of `spec/cells.tsv`: x = &(a & b) over two
4-bit dual-rail words (ports `a_t a_f b_t b_f [3:0]`, `x_t x_f`) -- four `upd_wddl_and2_1`
(y[i] = a[i] & b[i]), an AND tree of three more, and each output rail through two `upd_inv_1` in
series (true stays true); 11 cells.  Placed and routed by OpenROAD-flow-scripts on our platform
(`flow/platform/upduo/`), the platform's tap cell (`upd_tap_1`) as well tap and filler, then
signed off.

`make` runs it (with everything else) and writes its reports; the tests read them (`block.*`).
On its own, after `make` has made the views and cells:

    make -f flow/block/block.mk block      # under a minute on 2 cores

The flow itself runs one step at a time (ORFS's own make fails under `-j`: block.mk passes no
jobserver on); `NUM_CORES` sets the tools' threads. Needs `PDK_ROOT` (`PDK=sky130A`),
`FLOW_HOME`, `PYTHON_EXE`, the cell views `make` regenerated (`build/views/lef/upduo.lef`,
`build/views/lib/upduo__{tt_025C_1v80,ss_100C_1v60}.lib`; `UPDUO_VIEWS` points elsewhere), the
schematic `views/cdl/upduo.cdl` (`UPDUO_CDL`), our SITE and tracks views
(`build/views/lef/upduo.tlef`, `build/views/lef/upduo.tracks`; docs/template.md) and the GDS of
every cell of `spec/cells.tsv` (`build/gds/<cell>.gds`). The platform (`build/platform/upduo/`,
`assemble.py --views $(UPDUO_VIEWS)`) takes its SITE from `upduo.tlef` (merged into the kit's
technology LEF in place of the kit's sites) and its li1/met1/met2 tracks from `upduo.tracks`. Results: `build/block/results/upduo/upd_block/base/` (`6_final.gds`,
`6_final.v`, ...) and `build/block/signoff/`: one report per check, written failing or not and
ending `result: PASS|FAIL` or `total: N`; `flow/signoff/verdict.py` decides (as in flow/signoff).

| target | check |
|---|---|
| `block-netlist` | `check_netlist.py`, before routing (`build/block/netlist_check.rpt`; the flow starts only when its verdict is PASS, through the stamp `netlist_check.pass`): `upd_block.v` against the function `spec/block.spec` states (`function` records) with each cell's pins and functions from the typical Liberty the flow reads -- every net one driver (none undriven, none driven twice), every cell input connected, every top input read, every top output driven, every cell output read, no loop; every rail pair (dual-rail cell inputs, block outputs) from one dual-rail origin, one rail from each (a swap is an inversion), through mirror chains of single-rail cells, not inverted; only logic cells of `spec/cells.tsv`; the function over every code, the spacer, and every way from the spacer to each code (no rail falls, no pair at 1 1) |
| `block-flow` | platform assembled (`build/platform/upduo/`), flow run from a clean work folder, after `block-netlist` |
| `block-checks` | `check_flow.py`: no stage error; placement, fill, route DRC and antenna clean; every site filled; the netlist instances every logic cell of `spec/cells.tsv` and nothing else; `6_final.def`: every master a cell of the list, every tap cell placed, the other components exactly the netlist's, all placed; instance classes only those of the list's kinds (logic: inverter, multi_input_combinational_cell; tap: tap_cell), counting the netlist's instances and the DEF's taps; `6_final.v` = the given netlist (instances, cells, every pin's net, port bits and directions -- write_verilog orders ports its own way) |
| `block-sdc` | `tests/block/check_sdc.py`: `constraint.sdc`, the flow's `6_final.sdc` and the corner config = `spec/block.spec` (clock period and waveform, IO delays, driving cell, load, derates, limits, corners); the driving cell a logic cell of `spec/cells.tsv` and its pin an output (`*.PININFO`); in each SDC every port bit of `upd_block.v` has exactly one input delay and driving cell (inputs) or output delay and load (outputs), objects resolved as OpenSTA does (`[all_inputs]`, `[get_ports a*]` ...) and one that names no port is a finding |
| `block-sta` | `sta.tcl` (through ORFS `run`): each corner extracted with its own kit RC set; `check_sta.py`: setup and hold slack >= 0, every port bit of `upd_block.v` timed at every corner (`port_slack.txt`: a path from each input rail and to each output rail, slack >= 0; a cell missing an arc leaves a rail without a path, which `check_setup` does not report), no max slew/cap/fanout violator, `check_setup` clean |
| `block-taps` | `check_taps.py`: LU.2 / LU.3 of the rule table on the placed rows, from `6_final.def` and the cells' GDS: the largest Euclidean distance from a diffusion's farthest point to the nearest tap contact of its well band (n diffusion outside nwell to a psdm tap's licon outside nwell; p diffusion to an nsdm tap's licon inside nwell), per row and for the block, twice: the placed cells against every tap, and the well taps alone (the tapcell step's, FIXED) against every run between them as if full of logic diffusion, which the filler taps do not hide; the worst diffusion, its tap contact and the distance named; a DEF or GDS it cannot read, an unknown cell or orientation (E, W, FE, FW), no tap is a FAIL |
| `block-drc-magic`, `block-drc-mr`, `block-drc-lydrc`, `block-lvs` | `flow/signoff/` wrappers on `signoff/upd_block.gds` (the merged GDS with pin shapes also on drawing, `signoff_gds.py`) and `signoff/upd_block.spice` (`6_final.v` through `v2spice.py` with the CDL: cells in their CDL port order, supplies as pdn.tcl connects them, an output pin left open -- a dual-rail cell with one rail unused -- on a net of its own `<inst>/<pin>`, an open input an error) |

Why the netlist is checked before routing: LVS compares the routed layout with the netlist that
was routed, and `check_flow.py` compares the routed netlist with the given one, so a netlist
damaged before routing (an output rail left undriven) passes both; its reference is the function
the block states. `tests/block/test_check_netlist.py` (`block.check_netlist.*`) holds the check
to damaged copies, and shows that the undriven output rail passes the LVS reference, the flow's
checks and the constraints check, and that `block.mk` does not start the flow on it.

The netlist's function is tested apart from the flow (`tests/block/test_block_function.py`,
`block.netlist.*`): Icarus Verilog on `upd_block.v` with `views/verilog/upduo.v`, the spacer
and then each of the 256 valid codes, 512 samples against x = &(a & b); damaged copies (a
rail pair swapped, one inverter on a rail, a tree input read twice, an output rail left
undriven) must fail.

## Result (OpenROAD 26Q2, OR_SEED 42, NUM_CORES=2)

11 logic cells (7 `upd_wddl_and2_1`, 4 `upd_inv_1`, 153.9 um2) and 398 `upd_tap_1` (taps and
fill) on a 46.0 x 32.64 um die (1501.4 um2), core 36.8 x 24.48 um (6 rows of 80 sites, 900.9 um2):
logic 17.1 % of the core, every site filled. Detailed route: 445 um of wire, 110 vias, 0 DRC.
Magic drc(full), sky130A_mr.drc and sky130A.lydrc: 0; LVS: 92 devices, match, no property error.
STA (max / min path, x = &(a & b): b_f[3] -> and3 -> and23 -> and0123 -> inv_f0 -> inv_f1 -> x_f):
tt/nom setup slack 0.592 ns (arrival 1.008 ns), hold 1.190 ns; ss/max setup 0.312 ns (arrival
1.288 ns), hold 1.362 ns. The false rail is the slow one (the NOR2's series p-stack). About 45 s
for flow and all checks from a clean folder, 30 s of it the flow.

## How the platform deals with what the library lacks

* No buffers: timing-driven global placement and port buffering are off; the resize step's
  `repair_design` (which stops with RSZ-0022) becomes a report of violators (`no_buffers.tcl`,
  `PRE_RESIZE_TCL`), as long as no Liberty cell is a buffer. Incremental repair after global
  route and repair after CTS are off.
* No clock: the clock is virtual, so there is no clock net; `clock_tree_synthesis` (which stops
  with RSZ-0110 before looking for clock nets) becomes a note (`PRE_CTS_TCL`) while every clock
  is virtual and no buffer exists.
* No tie cells (`SKIP_REPAIR_TIE_FANOUT`; the netlist has no constants), no diodes
  (antenna repair off; `check_flow.py` fails on any antenna violation).
* No fill cell: `FILL_CELLS = upd_tap_1`; one site wide, it fills every gap (utilization 1).

None of these is a check: DRC, LVS and STA with the spec's limits run on the result as it is.

## Corners

`CORNERS = tt_025C_1v80 ss_100C_1v60`, each with its Liberty; `UPDUO_CORNER_RC` pairs tt with
the kit's nominal RC and ss with its maximum RC (`spec/block.spec corner_rc`). Estimates
(`setRC.tcl`) use per-corner layer R/C from `sky130_fd_sc_hd__{nom,max}.tlef`; sign-off STA
extracts each corner with `rules.openrcx.sky130A.{nom,max}.calibre` (the kit's openlane config
takes calibre over spef_extractor when both exist). ORFS's own finish report extracts once
(nom) for all corners; `sta.tcl` is the one that counts.

## Tap pitch

`tapcell -distance d` (OpenROAD `src/tap/src/tapcell.cpp`): in-row pitch
P = w * floor(2d / w) (w = tap width, 0.46), first tap at P/2 in R0 rows and at P in MX rows;
the first and last rows use P = w * floor(d / w) from P. Each n-well (p-well) band, an R0 row and
the MX row sharing its well, so has a tap every 13.8 um for d = 14, starting 13.8 um from the
row start. The farthest diffusion is at a row end: 13.8 + (tap contact offset, 0.145) -
(diffusion offset from the cell edge, 0.335 in upd_inv_1) = 13.61 um (13.7 um to the contact in
the other row of the band), against LU.2/LU.3's 15 um; any cell whose diffusion starts at or
inside its edge stays below 13.95 um, upd_wddl_and2_1 included. Checked with Magic drc(full) on the worst
placement (inverters flush at both ends of every row and between taps, taps from tapcell only,
a non-tap filler for the wells): d = 14 and 15 clean, d = 16 gives 12 LU.2 + 12 LU.3.
With `upd_tap_1` as the filler every gap becomes a tap as well, so in a routed block only
abutting runs of logic cells rely on the tapcell pitch.

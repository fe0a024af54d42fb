# flow/char: Liberty characterization and the FO4 comparison

| file | what |
|---|---|
| `cells.tsv` | per-cell description: kind, pins, function (Liberty syntax), arcs with timing_sense, largest load of the grid |
| `corners.tsv` | corners: model section of `combined/sky130.lib.spice`, temperature, supply (restating the name, see below) |
| `characterize.py CORNER OUT.lib CELL=NETLIST ...` | ngspice sessions (one thread each, `--jobs` at a time, default `$NUM_CORES` or 2): one per (cell, arc, input transition) with its seven loads, one for the leakage of every cell; writes the Liberty (`--corners FILE`: another table) |
| `fo4.py OUT.tsv CELL=NETLIST ...` | FO4 delay and energy per transition, cells side by side, every corner |
| `cycle.py OUT.tsv CELL=NETLIST REF=NETLIST ...` | the cycle bench: a dual-rail cell beside the kit cells that compute its rails (`cycle.tsv`), every corner |
| `cycle.tsv` | per dual-rail cell: which kit cell computes which output rail, and its pin map |
| `charlib.py` | the shared pieces (tables, functions, port binding by name, area, ngspice session) |
| `char.mk` | `make char` (build/views/lib/upduo__CORNER.lib; `make views` takes them into views/lib/), `make char-report` (build/report/fo4.tsv), `make cycle-report` (build/report/cycle.tsv); `make` builds all three, from the one R+C extraction per cell (build/extract/CELL.rc.spice) |

Nothing is inverter-specific: a cell is a row of `cells.tsv` and an extracted netlist whose
`.subckt` ports are bound by name (inputs, outputs, VPWR VGND, and VPB VNB for cells with devices).
`--describe CELL=ROW` characterizes or benches another netlist (a kit reference) with a row's
function and arcs; `--area CELL=FILE` takes the boundary from a GDS (prBoundary 235/4) or a LEF.

## Dual-rail cells

Pins come in pairs `BASE_T` / `BASE_F` (docs/conventions.md), found by name (`charlib.rail_pairs`;
a rail without its partner is an error).  Every bench applies legal states only, never both
rails of a pair at 1: a timing arc's side pairs hold a valid code (exactly one rail 1) and the
switching pin's partner rail is 0, so the pin's pair goes spacer <-> code (`charlib.side_states`;
the first sensitizing one in a fixed order); leakage is given for every legal state (no pair at
1/1, the spacer included: 9 states for two pairs).  Every output is loaded in every bench: the
output not measured carries the same capacitor as the measured one; in the FO4 bench a driver's
output pair drives its loads' input pair, so both outputs carry the same fan-out.  The Liberty
header says both.  `upd_wddl_and2_1`: four positive_unate arcs (A_T>X_T, B_T>X_T, A_F>X_F,
B_F>X_F), max_load 0.14 pF as upd_inv_1 (the same output inverter; cells.tsv says why).
The characterization of three cells takes about 20 minutes per corner (upd_wddl_and2_1's R+C
netlist: 196 table points of a 12-device cell in one deck, with the breakpoint grid below).

## Cycle bench (`make cycle-report`)

Each dual-rail cell of `cycle.tsv` beside the kit cells a user would otherwise build, one per
output rail (upd_wddl_and2_1: sky130_fd_sc_hd__and2_1 computing X_T from A_T, B_T and
sky130_fd_sc_hd__or2_1 computing X_F from A_F, B_F; their R+C netlists extracted from the kit
GDS at run time into build/extract/kit), on the same bench, one ngspice session (one thread) per
corner.  Each DUT input pair is driven by a shaping copy (its through pair A driven by 50 ps
ramps, B held at 1, so X = A), which also drives 3 copies; each DUT output rail drives the
matching rail of 4 copies with open outputs (FO4 on both rails; loading each of them with 4
more copies moved no delay or energy by 0.01 % and took 2.8 times as long).  Cycles spacer ->
code -> spacer for the 4 codes, each pair arriving last once (8 cycles, 2 ns between input
steps).  Figures: evaluate (output rising) and return-to-spacer (output falling) delay, 50-50 %,
the worst over codes, orders and arcs, named; the mean energy per cycle from the DUT's own supply
(VPWR+VPB), whole cycle, static current included (its spacer part stated: the spacer leakage
before the first cycle, where the bench sits at its DC solution, times the cycle length; before
later cycles the kit pair at ss still carries its last edge's tail); area from the LEFs
(ours the regenerated build/views/lef/upduo.lef, the kit's; the pair's is the sum, 2 x 2.30 x 2.72 = 12.51 um2).
At every step both output rails must sit within 2 % of VDD of the function's value (a wrong
cycle.tsv row fails there).  No breakpoint grid here: ngspice shortens its step after every
breakpoint, which cost 7x; a 10 ps largest step agrees with 5 ps to 0.12 %, 5 ps with 2 ps to
0.05 %.  About 1-2 minutes per corner.  A kit netlist with a negative capacitor is refused, as in fo4.py.
`tests/char/cycle_independent.py` re-measures every printed figure with its own deck and its own
crossings and integration (1 % or 0.5 ps, 1 % or 0.05 fJ, static part 5 % or 1e-6 fJ).  The
static part is written to 1e-6 fJ: the kit pair's is 0.000174 fJ at tt (12 pA x 1.8 V x 8 ns),
which the former 4 decimals gave as 0.0002, and the former floor of 0.0005 fJ passed anything
from zero to twice it.  Every absolute floor of a comparison lies below the smallest figure it is
applied to (tests/floors.py, the tests `*.floors.*`).

## Corners: the name is the spec

A corner name follows the kit's convention `<section>_<temp>C_<V>v<VV>`: `tt_025C_1v80` is model
section tt, 25 C, 1.80 V; `ss_n40C_1v60` is ss, -40 C, 1.60 V (the kit's Liberty files:
`sky130_fd_sc_hd__ss_n40C_1v60.lib`).  Temperatures take three characters (`025`, `100`, `n40`),
supplies one digit, `v`, two digits; the section is the kit's own label (also `sf`/`fs`, whose
measured behaviour is reversed from the kit's comments).  `scripts/upduo/corner.py` is the one
parser (`parse(name)` -> (section, temp_C, vdd_V)); any other spelling is an error naming it.
`nom_process` and the operating conditions' `process` are 1.0 at every corner, as in every kit
Liberty file.

Everything else restates the name and is held to it, exactly, as numbers (25 = 25.0), by
`tests/char/corners.py` (ctest `char.corner_truth.*`): each `corners.tsv` row (section, temp_C,
vdd_V, process); each `views/lib/upduo__<corner>.lib`: its file name, `library` name,
`default_operating_conditions`, `operating_conditions` name / temperature / voltage / process,
`nom_process`, `nom_temperature`, `nom_voltage` and the `voltage_map` of VPWR VPB VGND VNB; one
library per row.  The independent benches (`tests/char/independent.py --corner NAME`,
`fo4_independent.py`, corners from the report's row names) simulate at the conditions parsed from
the name, never at what the file under test says, and the Liberty bench fails a file whose
labels disagree with the name.  A library characterized at the other end of the temperature
range and labelled with the right name is rejected on its figures (at tt: delays about 8 %,
transitions up to 12 %, leakage 40x against the 5 % limit; at ss: delays 7-13 %).  The FO4
report's independent figures are simulated once (`fo4_independent.py measure`, the ctest fixture
`char.fo4.fixture.independent_figures`); the check, its damaged copies and the wrong-temperature
cases (fo4.py at the other temperature on the report's first cell, which shows the fault) compare
with them.

## Definitions (also in the header of every written Liberty file)

- Grid: 7 input transitions 0.01 .. 1.5 ns (geometric) x 7 loads 0.0005 pF .. max_load (geometric).
- Delay 50 % -> 50 %; transition = 20-80 % time (slew_derate_from_library 1.0); linear input ramps.
- Pin capacitance: charge into the pin during its ramp / swing, at grid point (3, 3);
  `capacitance` = max(rise_capacitance, fall_capacitance).
- Internal power (pJ): supply energy over the edge (static current removed) minus 1/2 C_load V^2.
- Leakage (nW): DC power per input state; `cell_leakage_power` = max over states.
- Area: boundary width x height (height checked against spec/template.spec).
- Pins: max_transition = 1.5 ns (the largest input transition).  max_capacitance, per output
  pin and corner: the load at which the pin's slowest output transition (every arc of the pin,
  rise and fall, every input transition of the grid) reaches max_transition, so that an STA run
  within the stated limits never sees a transition past the stated one; the kit's Liberty
  lowers it at ss in the same way (its inv_1: 0.181 pF at tt_025C_1v80, 0.115 pF at
  ss_100C_1v60).  It is read from the corner's own tables as written (7
  digits) and interpolated as STA tools read an NLDM table: linear in load between index_2
  points along each index_1 row (bilinear interpolation at an input transition between two
  rows gives a value between theirs, so the worst row bounds it; at max_transition it is the
  last row itself); the first load where a row reaches max_transition, rounded down in the 7th
  digit (STA at that load gives max_transition less a few fs).  When no row reaches it within
  the grid, max_capacitance is the largest load (the characterized range; never extrapolated).
  The slowest edge is the rise at the largest input transition for both cells: at tt no row
  reaches 1.5 ns (upd_inv_1 1.4994 ns at 0.14 pF), so 0.14 pF; at ss_100C_1v60 upd_inv_1 0.1096
  pF, upd_wddl_and2_1 X_T 0.1152 / X_F 0.1153 pF (at 0.14 pF their tables give upd_inv_1
  1.84 ns, upd_wddl_and2_1 1.82 ns).
  `max_load` (cells.tsv) sets the grid's largest load only.
- The deck: one DUT copy per (arc, transition, load) with its own supply and input source;
  a PWL source with breakpoints bounds the simulator's step after each edge (0.5 ps, growing
  1 % of the time since the edge, at most 20 ps). The points are split into sessions because
  one session's step follows every copy's edges at once: all points of upd_wddl_and2_1 in one
  deck took 20 minutes at tt (35 at ss); split, the three cells take 3.5 minutes with two jobs,
  and the Liberty is the same (tests/char/compare_libs.py: 1934 figures, 0 differences).

## FO4 bench

A 50 ps (20-80 %) ramp drives a shaping copy; the shaper drives the DUT and 3 copies; the DUT
drives 4 copies; each copy on the shaper's and the DUT's output drives 4 more copies.
Delay 50-50 % at the DUT; energy from the DUT's own supply per output edge (mean of rise and
fall, static current removed).  A netlist with negative capacitors is refused (a chain of such
cells is unstable in ngspice).

Every bench here (characterize.py, fo4.py, cycle.py) and every independent bench of tests/char
judges each netlist first (`charlib.require_extraction`, `scripts/upduo/spice.py`): an R+C netlist
without its capacitors (no C card, or every one zero-valued), with devices without its resistors,
or of a logic cell without its devices stops the run (exit 2; the Liberty's independent bench
exit 1, "FAIL: LostClass: ..."; nothing written, nothing simulated)
with one line naming the netlist, the cell and the class lost
(`char.lost_elements.*`: each bench, characterize.py at every corner, one cell's netlist damaged
among whole ones).

## Checks (tests/char)

committed vs fresh (1 % or floors), an independent bench (tests/char/independent.py, its own
deck and Liberty reader, legal states and both outputs loaded like the characterizer: 5 % or
2 ps at two table points (POINT, and FAR_POINT at the largest load, where rise and fall stay
apart); pin capacitance 0.5 %; per timing arc one more copy at the pin's limits, input
transition max_transition and load max_capacitance, whose slowest output edge must reach
max_transition within 5 % or 2 ps, or stay below it where max_capacitance is the largest load),
the limits against each pin's own tables (tests/char/maxcap.py: the slowest tabled transition at
max_capacitance within 0.5 ps below max_transition, never above; damaged copies with one pin's
max_capacitance put back to the largest load at ss, halved, missing, past the grid, garbled),
14 kinds of damaged copies on every logic cell (and a leakage
state with a pair at 1/1 on dual-rail cells) that both must reject, the gates just past / just inside their limits, OpenSTA timing a chain; corner
truth (above): each label changed alone, each corners.tsv column changed alone, libraries and
FO4 reports characterized at the wrong temperature under a right name.

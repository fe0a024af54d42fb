# flow/char: Liberty characterization and the FO4 comparison

| file | what |
|---|---|
| `cells.tsv` | per-cell description: kind, pins, function (Liberty syntax), arcs with timing_sense, largest load of the grid |
| `corners.tsv` | corners: model section of `combined/sky130.lib.spice`, temperature, supply (restating the name, see below) |
| `characterize.py CORNER OUT.lib CELL=NETLIST ...` | one ngspice session per cell (one thread each, `--jobs` cells at a time, default `$NUM_CORES` or 2): the models loaded once, every leakage state and every table point in turn on one copy of the cell (below, "The deck"); writes the Liberty (`--corners FILE`: another table) |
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
The characterization of the three cells takes about one CPU minute per corner, most of it
upd_wddl_and2_1's 196 table points (below, "Where the time goes").

## Cycle bench (`make cycle-report`)

Each dual-rail cell of `cycle.tsv` beside the kit cells a user would otherwise build, one per
output rail (upd_wddl_and2_1: sky130_fd_sc_hd__and2_1 computing X_T from A_T, B_T and
sky130_fd_sc_hd__or2_1 computing X_F from A_F, B_F; their R+C netlists extracted from the kit
GDS at run time into build/extract/kit), on the same bench, one ngspice session (one thread) per
cell and corner.  Each DUT input pair is driven by a shaping copy (its through pair A driven by 50 ps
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
breakpoint, which cost 7x; the step follows ngspice's truncation-error estimate at trtol 0.5,
with a 100 ps largest step (below, "Cost").  The identical load copies on a pair are one copy
standing for all of them, as in the FO4 bench.  A kit netlist with a negative capacitor is
refused, as in fo4.py.
`tests/char/cycle_independent.py` re-measures every printed figure with its own deck and its own
crossings and integration (1 % or 0.5 ps, 1 % or 0.05 fJ, static part 5 % or 1e-6 fJ).  The
static part is written to 1e-6 fJ: the kit pair's is 0.000174 fJ at tt (12 pA x 1.8 V x 8 ns),
which the former 4 decimals gave as 0.0002, and the former floor of 0.0005 fJ passed anything
from zero to twice it.  Every absolute floor of a comparison lies below the smallest figure it is
applied to (tests/floors.py, the tests `*.floors.*`).

### Cost of the cycle bench and its independent twin

Measured on the working tree on 986f568 (`taskset -c 2-7`, one thread, the machine shared with
other runs, which moves a session's CPU seconds by up to a third from run to run; CPU seconds of
the ngspice process, `scripts/upduo/bench.py` `run()`; the decks as cycle.py and
cycle_independent.py write them, re-run with `rusage all` for ngspice's own accounts).

Before (986f568): one session per corner, upd_wddl_and2_1 and the kit pair, 13 copies each
(2 shapers, 3 + 3 + 4 open loads, the DUT; 39 instances, the kit pair's two cells each), 65 ns.
cycle.py 89.1 s at tt, 83.4 s at ss (a second time, beside the new decks: 100.0 and 80.2 s);
cycle_independent.py measure 93.8 and 94.7 s (91.1 and 81.0 s).  At tt: model loading 4.6 s
(the combined library's tt section, `.lib .../combined/sky130.lib.spice tt`; an `op` of one
inverter costs 4.5-5.4 s); then every time point at the 10 ps largest step (6704 points, no
rejection), 3.2 Newton iterations a point, ngspice's default sparse solver.

| change (cycle.py, tt) | CPU s | iterations | worst printed figure vs a 1 ps run |
|---|---|---|---|
| 986f568 | 89.1 | 21985 | 0.097 % (ss 0.037 %) |
| `.option klu` | 36.1 | 21985 | every figure the same |
| + the load copies written once (6 copies per implementation) | 19.5 | 21721 | every figure the same |
| + 100 ps largest step, trtol 0.5 | 12-17 | 12448 | 0.084 % (ss 0.087 %) |

The reference for the step: cycle.py at a 1 ps largest step, reltol 1e-5, trtol 1 (118 and 126
CPU s), which a 2 ps step (trtol 7) matches to 0.005 %.  Against it (every printed delay and
energy, both columns; static parts within 0.003 %), at tt unless said: 20 ps / trtol 7 0.39 %;
50 ps / trtol 7 1.9 %; 30 ps / trtol 2 0.22 %; 20 ps / trtol 1 0.11 %; 50 ps / trtol 1 0.07 %
(ss 0.17 %); 100 ps / trtol 1 0.09 % (ss 0.17 %); 200 ps / trtol 1 0.11 %; 100 ps / trtol 0.5
0.084 % (ss 0.087 %, 12448 iterations); 200 ps / trtol 0.5 ss 0.078 % (12000); 100 ps / trtol
0.3 0.058 % (14600); gear integration at 100 ps / trtol 0.5 0.29 %; reltol 1e-3 at 10 ps no
fewer iterations.  Taken: 100 ps, trtol 0.5.  Against make's report at 986f568 the largest move
is -0.16 % (tt upd_wddl_and2_1 eval_rise_ps 179.25 -> 178.96 ps; that report was +0.08 % off
the 1 ps run, this one -0.08 %); every other figure within 0.13 %, static parts within 0.003 %.
Where most of the time goes now: the edges (of the twin's 2500 time points at tt, 2040 lie in
the first 0.6 ns after an input step, 180 in the second half of the 2 ns steps; the product's
deck alike), and model loading, a third of the session.  Device evaluation is most of the rest
(matrix load 3.8 s of 6.5 s at tt, 144 transistors); `.option bypass=1` changed nothing, the
default sparse solver instead of KLU took 12.8 s of analysis for 6.5.  `ngspice -b` with `.lib .../combined/continuous/sky130.lib.spice
tt` (the same kit's FET models without its legacy discrete ones) loads in 1.2-1.6 s and gave
every measured value of the new cycle decks to the last printed digit at both corners (and of
the FO4 deck at tt); not taken here: the model file is every bench's (corners.tsv).

The worst event's name can change with the step where two events tie: ours at spacer_fall
(B_F>X_F, AB=10) is the same transition whichever pair arrived first (185.7765 and 185.7767 ps
at 2 ps), and so is the kit pair's A_F>X_F (AB=01) (271.0504 ps both); at ss the evaluate arcs
A_T>X_T and B_T>X_T lie 0.06 ps apart.  At ss the kit pair's spacer_fall_worst now reads
"A_F>X_F (AB=01, A before B)" for "B before A", the same transition.

The twin (tests/char/cycle_independent.py) keeps its own deck: its 3 and 4 open copies on a pair
as one instance of the cell's .subckt with every element card multiplied (m, written per card
by tests/char/parallel_copies.py: ngspice passes an instance's m one .subckt level down only,
so an m on the cell's instance left the kit's transistors at 1), KLU, a 200 ps largest step at
trtol 0.5.  Against itself at a 1 ps step (trtol 1): every worst delay, mean energy and static
part within 0.081 % (one event within 0.20 %); the former deck within 0.095 % (0.15 %).  The twin
loads the kit's continuous model set (`combined/continuous/sky130.lib.spice <section>`, the
kit's own FET models without the combined library's legacy discrete ones; every device of its
netlists is a sky130_fd_pr FET): the measure step of both corners took 15.4 CPU s instead of
28.6 s with the combined library, with every figure of its output identical to all digits
(`cycle_independent.py measure` under `taskset -c 2,3`, the working tree on 986f568 + issue 16;
compared with the fixture of the clean-clone CI run of e6c2cd1).

After (each new deck run 9 times beside the old decks, median and range, CPU s):

| bench | corner | before | after | before / after (median) |
|---|---|---|---|---|
| cycle.py | tt_025C_1v80 | 89.1, 100.0 | 17.0 (12.8-21.3) | 5.2-5.9 |
| cycle.py | ss_100C_1v60 | 83.4, 80.2 | 16.8 (13.1-20.6) | 4.8-5.0 |
| cycle_independent.py | tt_025C_1v80 | 93.8, 91.1 | 14.7 (11.9-19.3) | 6.2-6.4 |
| cycle_independent.py | ss_100C_1v60 | 94.7, 81.0 | 16.7 (12.4-20.2) | 4.9-5.7 |

With no other run of ours beside them (the machine still shared, load 4-5): cycle.py 15.3-17.2 s,
cycle_independent.py 14.8-18.5 s, three runs per corner.  So these two are about five times
cheaper, not more: at ss beside the old decks 4.8 times.  The largest share left that is not
simulation is model loading (4.5-5.4 s a session); the continuous library above would take
about 4 s off every session of every bench.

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
range and labelled with the right name is rejected on its figures (at the Liberty bench's grid
points, below: at tt delays -36 to +64 %, transitions up to 12 %, leakage 40x against the 5 %
limit; at ss delays -8 to +88 %, transitions -10 to +15 %; the largest at the corner (6,0) of
the tables, the slowest input into the smallest load).  The FO4
report's independent figures are simulated once (`fo4_independent.py measure`, the ctest fixture
`char.fo4.fixture.independent_figures`); the check, its damaged copies and the wrong-temperature
cases (fo4.py at the other temperature on the report's first cell, which shows the fault) compare
with them.

## Definitions (also in the header of every written Liberty file)

- Grid: 7 input transitions 0.01 .. 1.5 ns (geometric) x 7 loads 0.0005 pF .. max_load (geometric).
- Delay 50 % -> 50 %; transition = 20-80 % time (slew_derate_from_library 1.0); linear input ramps.
- Pin capacitance: charge into the pin during its ramp / swing, at grid point (3, 3);
  `capacitance` = max(rise_capacitance, fall_capacitance).
- Internal power (pJ): supply energy over the edge's window (static current, the supply
  current's mean over the window's last 1 ns, removed) minus 1/2 C_load V^2.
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
  The slowest edge is the rise at the largest input transition for both cells: at tt
  upd_wddl_and2_1's rows stay below 1.5 ns (0.14 pF), and upd_inv_1's last row lies at the limit
  itself (1.4994 ns at 0.14 pF at 986f568; 1.5016 ns with the deck below, 0.1398 pF; the tight
  run of "Where the time goes" gives 1.4993 ns: the deck's 0.15 % decides the side); at
  ss_100C_1v60 upd_inv_1 0.1095 pF, upd_wddl_and2_1 X_T 0.1152 / X_F 0.1153 pF (at 0.14 pF their
  tables give upd_inv_1 1.84 ns, upd_wddl_and2_1 1.82 ns).
  `max_load` (cells.tsv) sets the grid's largest load only.
- The deck: one session per cell and corner; one copy of the cell with its own supply, a
  source on every input and a capacitor on every output; `alter` sets them for every leakage
  state (an operating point) and every table point (one transient) in turn.  Each input edge's
  window runs 25 ns past the end of its ramp; at its end the output must sit within 0.2 % of
  VDD of its rail and the supply current must be steady: its mean over the last 1 ns (the static
  current removed from the edge's energy) and over the 1 ns before may differ by at most 0.01
  fJ over the window.  Step control: ngspice's own, reltol 2.5e-5, chgtol 1e-19 C, trtol 1,
  at most 0.5 ns; no breakpoint grid.  Why each setting, and what it costs: below.

## Where the time goes (characterize.py)

Measured on one machine (8 cores; every run on cores 2-7, one thread per ngspice session), on
make's R+C netlists of 986f568 (build/extract, copied aside), CPU seconds of the ngspice sessions
(scripts/upduo/bench.py: `make bench`, below).  "At 986f568" is that commit's code, "now" the
working tree on 986f568.  The CPU seconds of one and the same run vary by about 20 % with the
machine's other load, so the before/after pair in the table at the end ran side by side.

At 986f568 (`characterize.py CORNER OUT.lib CELL=NETLIST --jobs 2`, one cell per run):
upd_inv_1 50.0 s (tt) / 52.5 s (ss) for 49 points, upd_tap_1 5.7 / 7.1 s, upd_wddl_and2_1 405.8 /
509.7 s for 196 points: 2.07 / 2.60 s a table point.  Where it went:

- Model loading, per session: reading the kit's model section (`.lib .../sky130.lib.spice tt`,
  7221 lines) takes 6.4 CPU s (a deck of the models and one resistor: 6.37 s user + 0.23 s
  system; ngspice's `rusage`: "Netlist loading time" 5.4-6.7 s in the sessions).  36 sessions a
  corner (the leakage, then one per cell, arc and input transition): 230 s of the 461 s at tt;
  upd_wddl_and2_1's 28 sessions 180 s of its 406 s.
- Copies per session: 7, one per load, 1041 equations together: every step solves all seven and
  follows the edges of all seven.  upd_wddl_and2_1 A_T>X_T at index_1[0], tt: 8409 time
  points, none rejected, 20244 iterations, 14.1 s of analysis (`rusage all`).
- The breakpoint grid: 735 breakpoints after each edge (0.5 ps at the edge, growing by 1 % of
  the time since it); after every breakpoint ngspice cuts the step to a tenth of the next gap
  and restarts at first order: 5.7 steps per breakpoint.
- The settle time: 25 ns after the slowest ramp, so every window lasts 27.5 ns, at a largest step
  of 20 ps: at least 1375 steps per edge, most of them after the output settled (in about 2 ns).
- The tolerance: reltol 1e-4 with ngspice's chgtol (1e-14 C) and trtol (7): the truncation
  error control never acts on the cell's charges (a 0.5 fF load at 1.8 V holds 0.9 fC, below
  chgtol); the grid alone set the step.  The same deck on one copy without the grid, at most
  20 ps: upd_inv_1's fall_transition at (2,0) 39 % high (17.9 -> 24.9 ps); chgtol 1e-16: still
  1.8 % off.

What the figures need, measured against a tight run (the deck below at reltol 1e-6, chgtol
1e-22 C, trtol 1, at most 2 ps; all three cells, both corners; 640 CPU s per corner for
upd_wddl_and2_1): the deck at 986f568 lies within 0.2 % (or 0.2 ps) of it everywhere except 21
output transitions of upd_wddl_and2_1 at the slowest input transition (index_1[6], 1.5 ns) into
the four smallest loads (8 at tt, 13 at ss), 0.21-0.83 % long (tt, B_T>X_T fall_transition
(6,1): 49.08 ps against 48.68 ps): their 50-120 ps output edge runs in the middle of the 2.5 ns
ramp, where the grid's gap has grown to 12 ps.  The deck now:

- One session per cell and corner: the models load once (6 s a cell, not 6 s per arc and input
  transition); one copy of the cell, each table point a transient of its own, the input sources
  and the loads set by `alter` (every source with the same corners, so a side input adds no
  breakpoint), every leakage state an operating point in the same session; `.save` keeps only
  what the measurements read.
- Step control: ngspice's own; no breakpoint grid.  Its charge tolerance is the larger of reltol
  x charge and chgtol: chgtol 1e-19 C is 1/8000 of the smallest load's swing (0.8-0.9 fC), where
  the default 1e-14 C is 11 times that swing; trtol 1.  reltol against the tight run
  (upd_inv_1 and upd_wddl_and2_1 at ss; the largest distance of any figure from the tight run,
  and upd_wddl_and2_1's CPU seconds in that run):

  | reltol, chgtol, largest step | largest distance | CPU s |
  |---|---|---|
  | 1e-4, 1e-20 C, 0.25 ns | 0.52 % (upd_inv_1 rise_transition (6,5): 896.4 against 891.8 ps) | 33.5 |
  | 1e-4, 1e-20 C, 50 ps | 0.32 % | 55.1 |
  | 5e-5, 1e-20 C, 0.5 ns | 0.31 % | 44.9 |
  | 2.5e-5, 1e-18 C, 0.5 ns | 0.203 % | 40.0 |
  | 2.5e-5, 1e-19 C, 0.5 ns (chosen) | 0.16 % (tt: 0.18 %) | 45.9 |
  | 2.5e-5, 1e-20 C, 0.5 ns | 0.17 % | 46.6 |
  | 1.5e-5, 1e-19 C, 0.5 ns | 0.16 % (tt: 0.09 %), 13 % more iterations | 49.5 |
  | 2.5e-5, 1e-20 C, 0.5 ns, method gear | 0.15 % | 64.9 |

  trtol 2 (10 points of upd_wddl_and2_1 at tt): 0.31 %.  The largest distances of the chosen
  settings are upd_inv_1's slow output edges, 0.15-0.18 % long; on the netlists in canonical
  element order (flow/signoff/extract.sh now writes them so) the same settings lie within
  0.19 % (tt) and 0.198 % (ss) of the tight run: ngspice's step choice follows the last digits.
- Largest step 0.5 ns, for the quiet tails: 0.2 ns and 0.1 ns leave the largest distance where it
  is (0.16 %, 0.18 % at tt; the slow edges are bounded by reltol, not by the largest step) and
  cost more; 1 ns leaves no step inside the 1 ns over which the static current is averaged, and
  the run stops (no value).
- Windows: still 25 ns after each ramp.  10 table points of upd_wddl_and2_1 at tt against the
  tight run: with 5 ns the output at 0.14 pF still moves at the window's end (A_T>X_T (0,6):
  1.795 V, energy -5.4 %, the next edge's delay -0.37 %; (6,6): 1.799 V, inside the 0.2 % output
  check, energy -1.6 %); with 10 ns the B_F>X_F arc's internal node has not settled (the supply
  current still 2.5 nA off its DC value at 10 ns, 0.9 nA at 25 ns): that arc's energy -0.5 %,
  the next edge's delay -0.25 ps (0.2 %).  Under ngspice's step control a quiet tail costs about
  40 steps per edge, so the 25 ns cost little.
- A check that the window settled, besides the output within 0.2 % of VDD of its rail: the
  supply current's mean over the window's last 1 ns against its mean over the 1 ns before,
  times the window and VDD, at most 0.01 fJ (the largest at 25 ns: 0.0028 fJ, B_F>X_F, the node
  above); a window that ends while the output still moves fails the run, no Liberty written.
- The static current removed from an edge's energy: the mean over the window's last 1 ns.  At
  986f568 it was the value at the window's end, where the next ramp starts; on one copy ngspice's
  value at that instant already held the next edge (upd_inv_1 (0,0): -16.6 uA against the
  -0.24 nA of its leakage).  Where the current is steady the two agree: the tight run's energies
  lie within 0.2 % (or 0.01 fJ) of 986f568's, all 490 at each corner.

Result, both corners, the three cells on the same netlists: every figure within 0.2 % (or
0.2 ps, energies 0.01 fJ, capacitances 0.01 fF) of 986f568's except 16 of those 21 transitions
(6 at tt, 10 at ss, 0.25-0.80 % shorter), each now within 0.06 % of the tight run; the largest
moves by unit: time -0.80 % (-0.39 ps, tt B_T>X_T fall_transition (6,1)), capacitance -0.14 %
(upd_inv_1 Y max_capacitance at tt, 0.14 -> 0.13981 pF: its last rise_transition row reaches
1.5 ns, see "Definitions"), energy -0.24 % (-0.008 fJ, ss), leakage and area 0.  compare_libs.py
(the 1 % of char.committed_matches_fresh): 1934 figures, 0 differences at both corners.

CPU seconds side by side (986f568's `characterize.py --jobs 1` on upd_wddl_and2_1 on one core,
the working tree's on another, repeated while the former ran; tt then ss):

| upd_wddl_and2_1, 196 points | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| at 986f568 (one run; python and its sessions) | 490.7 s, 2.50 s a point | 474.6 s, 2.42 s a point |
| now (11 runs meanwhile: median, range) | 48.1 s (39.1-55.8), 0.245 s a point | 42.3 s (37.4-53.5), 0.216 s a point |
| ratio of the medians | 10.2 | 11.2 |

`make bench` (the top Makefile; docs/working.md) runs every simulation bench fresh on make's
R+C netlists into build/run/bench/ with UPDUO_BENCH_LOG set -- characterize.py at every corner
(stage char), tests/char/independent.py measure (indep), fo4.py (fo4),
tests/char/fo4_independent.py measure (fo4_indep), cycle.py (cycle),
tests/char/cycle_independent.py measure (cycle_indep) -- and prints the log sorted, one line per
stage, cell and corner: `bench <stage> <cell> <corner> cpu_s=<s> points=<n>`.  characterize.py
writes one line per cell and corner: its session's CPU seconds and its table points.  Nothing
fails on seconds; a stage that wrote no line fails the target (char.bench_report_fails_on_a_stage_without_line).
`make bench-char` (the working tree on 986f568, canonical netlists): `bench char upd_wddl_and2_1
tt_025C_1v80 cpu_s=40.07 points=196`, `... ss_100C_1v60 cpu_s=36.42 points=196` (0.20 / 0.19 s a
point); upd_inv_1 5.9 / 5.4 s, upd_tap_1 5.2 / 4.3 s (its leakage, the model loading).

## FO4 bench

A 50 ps (20-80 %) ramp drives a shaping copy; the shaper drives the DUT and 3 copies; the DUT
drives 4 copies; each copy on the shaper's and the DUT's output drives 4 more copies.
Delay 50-50 % at the DUT; energy from the DUT's own supply per output edge (mean of rise and
fall, static current removed).  A netlist with negative capacitors is refused (a chain of such
cells is unstable in ngspice).  The identical copies on one node are one copy in the deck
standing for all of them: a 0 V source senses the current into its input rail(s), and an F
source draws n-1 times it from the node (the 3 beside the DUT, the 4 on the DUT, the 4 on each
of those): 6 copies per bench instead of 37, the node currents those of every copy written out.

### Cost of the FO4 bench and its independent twin

Measured on the working tree on 986f568 as for the cycle bench (above, "Cost of the cycle bench
and its independent twin").
Before (986f568): one session per corner, the three cells' benches side by side, 37 copies each
(111 instances).  fo4.py 151.2 s at tt, 153.4 s at ss (beside the new decks: 211.4 and 231.1 s);
fo4_independent.py measure 102.0 and 92.0 s (109.9 and 92.9 s).  fo4.py at tt: model loading
5.2 s; 5349 time points (the breakpoint grid after each edge, 1165 breakpoints, 222 of them more
than 2 ns after an edge), 13252 Newton iterations, none rejected; matrix load (device
evaluation) 71 s, factorization 43 s, solve 13 s with ngspice's default sparse solver.

| change (fo4.py, tt) | CPU s | figures |
|---|---|---|
| 986f568 | 151-154 | |
| `.option klu` | 90.7 | every delay and energy the same to 0.0001 ps / fJ (static-current samples in the 6th digit) |
| + the copies written once (6 per bench) | 10.8-17.4 | the same to 0.0001 ps / fJ at both corners |
| the grid left out (20 ps largest step, KLU, 37 copies) | 19.7 | up to 0.9 % off (649 time points): not taken |

Step, reltol (1e-4), the 6 ns windows and the breakpoint grid are as at 986f568, so the report
is the same: build/report/fo4.tsv of 986f568 and this fo4.py's agree in every printed digit
at both corners.  What remains: model loading (5 s of a session; the continuous library, see
the cycle bench, loads in 1.2 s and gave the FO4 deck's every measured value to the last digit)
and 5350 time points for 18 copies.

The twin (tests/char/fo4_independent.py) keeps its own deck and step (5 ps largest step, no
grid, reltol 1e-4) and writes the n copies on a node as one instance of the cell's .subckt
with every element card multiplied (tests/char/parallel_copies.py; 6 instances per cell), with
KLU: every figure of both corners the same as its 37-copy deck to 1e-8.  The two ways of
writing the fan-out (current-controlled sources here, multiplied element cards there) check
each other through the 1 % limits.

| bench | corner | before | after (9 runs beside the old decks: median, range) | before / after |
|---|---|---|---|---|
| fo4.py | tt_025C_1v80 | 151.2, 211.4 | 14.0 (10.8-16.8) | 10.8-15.1 |
| fo4.py | ss_100C_1v60 | 153.4, 231.1 | 14.0 (10.5-16.6) | 11.0-16.5 |
| fo4_independent.py | tt_025C_1v80 | 102.0, 109.9 | 11.2 (8.3-14.0) | 9.1-9.8 |
| fo4_independent.py | ss_100C_1v60 | 92.0, 92.9 | 10.8 (8.2-13.5) | 8.5-8.6 |

The report's wrong-temperature copies (fo4.py at the other end of the temperature range on
the report's first cell, `fo4_independent.py wrong_temperature`) simulate that cell's bench
alone (upd_inv_1, one session at the corner): 7.8 and 7.9 CPU s at tt and ss, 10.2 and 10.9 s
at 986f568 (5 of them model loading); the damaged copies of the report (delay halved, rise and
fall swapped, energy doubled, area halved) compare with the fixture's figures and simulate
nothing, as the cycle report's damaged copies do.

Every bench here (characterize.py, fo4.py, cycle.py) and every independent bench of tests/char
judges each netlist first (`charlib.require_extraction`, `scripts/upduo/spice.py`): an R+C netlist
without its capacitors (no C card, or every one zero-valued), with devices without its resistors,
or of a logic cell without its devices stops the run (exit 2; the Liberty's independent bench
exit 1, "FAIL: LostClass: ..."; nothing written, nothing simulated)
with one line naming the netlist, the cell and the class lost
(`char.lost_elements.*`: each bench, characterize.py at every corner, one cell's netlist damaged
among whole ones).

## Checks (tests/char)

committed vs fresh (1 % or floors, every entry), an independent bench (tests/char/independent.py,
its own deck, stimulus, crossings, integration and Liberty reader, legal states and both outputs
loaded like the characterizer: every table entry type of every arc within 5 % or 2 ps (energy
0.5 fJ) at its grid points, below; pin capacitance 0.5 %; leakage of every legal state; per
timing arc one more transient at the pin's limits, input transition max_transition and load
max_capacitance, whose slowest output edge must reach max_transition within 5 % or 2 ps, or
stay below it where max_capacitance is the largest load),
the limits against each pin's own tables (tests/char/maxcap.py: the slowest tabled transition at
max_capacitance within 0.5 ps below max_transition, never above; damaged copies with one pin's
max_capacitance put back to the largest load at ss, halved, missing, past the grid, garbled),
14 kinds of damaged copies on every logic cell (and a leakage
state with a pair at 1/1 on dual-rail cells) that both must reject, the gates just past / just inside their limits, OpenSTA timing a chain; corner
truth (above): each label changed alone, each corners.tsv column changed alone, libraries and
FO4 reports characterized at the wrong temperature under a right name.

## Independent bench: grid points and cost

`tests/char/independent.py` checks every table entry type (cell_rise, cell_fall,
rise_transition, fall_transition, rise_power, fall_power) of every timing arc of every cell at a
fixed set of grid points, both input edges at each, not at all 49: the four corners of the table
((0,0), (0,6), (6,0), (6,6): fastest and slowest input transition into the smallest and the
largest load, where the tables reach their extremes, rise and fall lie furthest apart and a
library at the wrong temperature is furthest off), POINT (2,4), an inner point, asymmetric so a
transposed table fails, and CAP_POINT (3,3), where the pin capacitance is stated to be measured
(its input charge gives rise_ and fall_capacitance); 6 points per arc, 30 for the three cells.
Besides: the leakage of every legal state (an operating point each), the function at each, the
area, and per arc one transient at the pin's limits (max_transition into max_capacitance).  The
Liberty's value at a grid point is its table entry as written (no interpolation).  Every damaged
copy of `tests/char/damage.py` touches one of these: halve_delay and halve_power halve the entry
at POINT (damage.py takes POINT from the bench), swap_rise_fall, swap_transitions and swap_power
swap whole tables, which differ at one of the points (the check proves it per arc: rise and fall
apart by more than twice the limit at one of them), swap_sense the sense (checked at every
point), and leak_min, swap_pin_caps, cap_min, double_cap, swap_leak_states, double_area,
max_cap_min, max_tran_min and illegal_leak_state entries checked apart from the tables.  All 58
damaged copies (14 kinds on upd_inv_1, 15 on upd_wddl_and2_1, both corners: `test_damaged.py
KIND views/lib/upduo__CORNER.lib build/views/lib/upduo__CORNER.lib FIGS RUN CELL`) fail both
checks as they did with the former two points, the swaps now at 6 points each instead of 2.
The committed-versus-fresh comparison (compare_libs.py) still compares every entry.

One ngspice session per cell and corner (RUN/<cell>/indep.sp): one DUT, a PWL source per input
and a capacitor per output; a .control script sets them (alter) and runs an operating point per
input state, then one transient per arc and point, each with its own window (12 ns + 4 ramps +
200 ns/pF of load per edge, as before).  Measured on the working tree on 986f568 (`independent.py
both views/lib/upduo__CORNER.lib FIGS --corner CORNER` with the three cells' netlists, `taskset -c
2-7`, CPU seconds of python and its ngspice children):

| | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| at 986f568: one deck of 32 DUT copies (2 table points, capacitance and limits per arc, DC copies), 5 ps step | 168.3 s, 170 checks | 167.8 s, 170 checks |
| now: upd_inv_1 / upd_tap_1 / upd_wddl_and2_1 sessions | 7.2 / 0.01 / 16.0 s | 6.9 / 0.01 / 15.6 s |
| now: in all (30 grid points and 5 limit transients) | 23.3 s, 290 checks | 22.7 s, 290 checks |

Where the time went: every copy in one deck shared every time step, and each copy's edges came
at its own times, so all 32 copies were stepped at 5 ps through the longest window (101 ns).
Now each transient carries one DUT.  Loading the kit's models takes about 5.7 s of a session
(upd_inv_1 with one operating point and one 34 ns transient: 5.8 s, 0.1 s of it the analysis);
the tap, without devices, loads none.  The step: ngspice's own step control with its charge
tolerance below a small load's swing (chgtol 1e-17 C; the default 1e-14 C lies above the 0.9 fC
of 0.5 fF at 1.8 V, so a small load's edge went unseen) and trtol 1, at most 20 ps, KLU.
Against the same deck at a 1 ps largest step (upd_wddl_and2_1 and upd_inv_1, both corners;
142-167 s a session) every figure lies within 0.10 of its limit (the largest:
upd_wddl_and2_1 A_T>X_T rise_transition at (6,0), ss, 70.61 -> 70.96 ps, 0.5 %); the former
settings (5 ps, default tolerances) lay 0.25 of the limit off at (0,0) (fall_transition 17.50
-> 18.00 ps), 20 ps with the default tolerances 4 times the limit.  Against the former bench at
the points both measure (POINT, pin capacitance, limits, leakage) the figures moved by at most
0.18 % (pin capacitance, where the former 5 ps step lay 0.17 % from the 1 ps run).  Shorter
windows (4 ns + 3 ramps + 120 ns/pF) moved small-load energies by up to 0.7 % (a fall edge of upd_wddl_and2_1 at
(0,0) returns its supply current to the static level only after about 5 ns), so the windows
stay.  The smallest figures the bench now compares (limits.py, tests/floors.py): transitions
from 11.1 ps (upd_inv_1 fall_transition (0,0), tt), energies from 1.03 fJ (upd_inv_1 fall_power
(6,0), ss), both above twice their floors (2 ps, 0.5 fJ).

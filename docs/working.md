# Working on Upduo

- One pipeline, driven by the Makefile: `make` builds every product once under `build/` and
  prints the report (`scripts/upduo/products.py` says where each product lies: cells, the one R+C
  extraction per top in `build/extract/`, sign-off reports, regenerated views in `build/views/`,
  tables in `build/report/`, the block in `build/block/`); it never writes a tracked file.
  `make check` runs `make`, then ctest by stage (`-L ^stage1$`, then 2, then 3); a test reads
  what `make` made and runs only its own work (independent benches, damaged copies, gate cases),
  never a product of `make` again. `make views` takes the regenerated views into `views/`;
  `make release` refuses while spec/unmet.tsv has a row. A recipe that fails leaves no target
  (`.DELETE_ON_ERROR`, nothing `.PRECIOUS`), so the next `make` runs it again.
- `make bench` reports what the simulation benches cost: it runs each one fresh on make's R+C
  netlists into `build/run/bench/` (never into the products) -- the characterization at every
  corner (stage `char`), the Liberty's independent bench (`indep`), the FO4 table and its
  independent twin (`fo4`, `fo4_indep`), the cycle table and its twin (`cycle`, `cycle_indep`) --
  and prints one line per stage, cell and corner, sorted: `bench <stage> <cell> <corner>
  cpu_s=<s> points=<n>` (the CPU seconds of the stage's ngspice sessions, scripts/upduo/bench.py;
  the work done: table points, simulated cycles or transitions, checked points; a bench that
  shares one session between cells names them joined by `+`).  A benchmark that reports, not a
  test: nothing fails on seconds, but a stage that wrote no line fails the target.  CPU seconds
  vary with the machine's load (about 20 % on a shared machine): compare runs made side by side.
  Figures: flow/char/README.md, "Where the time goes".
- One generator source per cell: `src/cells/upd_<name>.cpp`, registered with
  `UPD_REGISTER_CELL`, drawn on the layout engine (`docs/engine.md`): the schematic's devices in
  columns, paths through grid points and device terminals, pins; no coordinate in the generator
  (a unit test holds every generator to it). Write the schematic first in `views/cdl/upduo.cdl`
  (ports in the order of `docs/conventions.md`; `*.PININFO`; sizes with the reason in a comment),
  add the cell to `spec/cells.tsv` (CI stage), its function and arcs to `flow/char/cells.tsv`;
  then `make` regenerates LEF, Liberty and Verilog into `build/views/` and `make views` takes
  them into `views/`.
- Sign-off machinery takes a top-cell name: `flow/signoff/*.sh GDS TOP ...`; arrangements come
  from `upduo-gen --row/--array` with a `.place` file (format in flow/signoff/README.md).
- Pass/fail is decided from report contents, never from a tool's exit code (see the traps in
  flow/signoff/README.md and flow/block/README.md).
- Tests: `tests/<area>/tests.cmake`, names that say the case; inputs we write in
  `tests/cases/<area>/`, files taken from elsewhere in `tests/fixtures/<area>/`. Each gate has
  cases just past its limit (each side, relative and absolute) that must fail and just inside
  that must pass. Each test works in its own folder under `build/run/` or `build/cmake/run/`.
  A planted fault is a patch in `tests/cases/<area>/` whose first line says it is a deliberate
  test bug, applied by the test to a copy in its run folder (`tests/planted.py`).
- A limit not met is a row of `spec/unmet.tsv` (tab separated `figure limit measured where`; the
  one reader is `scripts/upduo/unmet.py`), never a skipped or loosened test: the gate's report keeps
  its FAIL, and the test running the gate passes only while the measured figure equals the recorded
  one (for the pin-capacitance gate: flow/signoff/README.md, "Pin capacitance").  CI and the `make`
  report print the list; `make release` refuses while it has a row.

## What the library promises: spec/scope.tsv and spec/unmet.tsv

- `spec/scope.tsv` writes the promise down once: one row per deliverable (each cell in each of its
  7 views, each acceptance check, figure, routed block, damaged copy a gate must catch, phase-2
  item), tab separated `item evidence promised_by`; the one reader is `scripts/upduo/scope.py`
  (item grammar in its docstring). `evidence` is `-` while the item is not built, else the
  `test:<ctest name>` and `file:<path>` tokens that show it built; `promised_by` names the document
  and section that promise it (a title, never a file name).
- `spec/unmet.tsv` holds, after the figures not met, one row per item not built:
  `scope <item>`, `built`, `not built`, `spec/scope.tsv`. The list is empty only when every item is
  built and every figure met.
- `python3 scripts/upduo/scope.py check` (the test `spec.committed_scope_passes_the_check`, after
  `make cells` and the cmake build) fails on a test ctest does not list, a missing file, a built
  view that does not hold its cell, a cell of `spec/cells.tsv` without its 7 view rows, and any
  difference between the items with `-` and the `scope` rows of `spec/unmet.tsv`, both ways; it
  fails, never passes, when it cannot list the tests. `scope.py unbuilt [--unmet-rows]` prints
  the items not built (as unmet rows).
- To mark an item built: write its evidence in its `spec/scope.tsv` row (the tests that prove it,
  in a `tests.cmake`) and delete its `scope` row from `spec/unmet.tsv`, in the same commit. A new
  promise (a cell added to `spec/cells.tsv` gets its 7 `cell` rows) is a row with `-` and its
  `scope` row in `spec/unmet.tsv`. A built item whose figure then misses its limit stays built
  here and gets a figure row in `spec/unmet.tsv`.
- Case cells of a test (not library cells) are drawn on the layout engine by a test program of
  their own (e.g. tests/signoff/case_cells.cpp), registered there only, schematics in tests/cases/.
- Never commit GDS, waveforms or extraction output; kit files are copied at run time into
  `build/` only. No host-tuned `-march` flag. Registries only for packages the project imports.

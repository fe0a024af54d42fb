# Working on Upduo

- Everything is driven by the Makefile: `make` (library + report), `make check` (ctest by stage:
  `-L ^stage1$`, then 2, then 3), `make release` (refuses while spec/unmet.tsv has a row).
- One generator source per cell: `src/cells/upd_<name>.cpp`, registered with
  `UPD_REGISTER_CELL`, drawn on the layout engine (`docs/engine.md`): the schematic's devices in
  columns, paths through grid points and device terminals, pins; no coordinate in the generator
  (a unit test holds every generator to it). Write the schematic first in `views/cdl/upduo.cdl`
  (ports in the order of `docs/conventions.md`; `*.PININFO`; sizes with the reason in a comment),
  add the cell to `spec/cells.tsv` (CI stage), its function and arcs to `flow/char/cells.tsv`;
  then `make views` rewrites LEF, Liberty and Verilog.
- Sign-off machinery takes a top-cell name: `flow/signoff/*.sh GDS TOP ...`; arrangements come
  from `upduo-gen --row/--array` with a `.place` file (format in flow/signoff/README.md).
- Pass/fail is decided from report contents, never from a tool's exit code (see the traps in
  flow/signoff/README.md and flow/block/README.md).
- Tests: `tests/<area>/tests.cmake`, names that say the case; inputs we write in
  `tests/cases/<area>/`, files taken from elsewhere in `tests/fixtures/<area>/`. Each gate has
  cases just past its limit (each side, relative and absolute) that must fail and just inside
  that must pass. Each test works in its own folder under `build/run/`.
- A limit not met is a row of `spec/unmet.tsv` (tab separated `figure limit measured where`; the
  one reader is `scripts/upduo/unmet.py`), never a skipped or loosened test: the gate's report keeps
  its FAIL, and the test running the gate passes only while the measured figure equals the recorded
  one (for the pin-capacitance gate: flow/signoff/README.md, "Pin capacitance").  CI and the `make`
  report print the list; `make release` refuses while it has a row.
- Case cells of a test (not library cells) are drawn on the layout engine by a test program of
  their own (e.g. tests/signoff/case_cells.cpp), registered there only, schematics in tests/cases/.
- Never commit GDS, waveforms or extraction output; kit files are copied at run time into
  `build/` only. No host-tuned `-march` flag. Registries only for packages the project imports.

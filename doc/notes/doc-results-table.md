# Datasheet results table from signoff's run tables

## Failures

- The first cut of `scripts/datasheet_table.tcl` stopped on the first
  `[[corner]]` of `signoff/nelif.limits.toml`, whose `params = {vddd = 1.2}`
  is an inline table that its value reader did not take.
- signoff's `table.md` names a row by its description, and `values.csv` by
  its name, and a row that gave no figure has no line in `values.csv`. The
  first cut compared an empty spread from `table.md` with an empty one built
  as a string, not a list, and called them different.
- `signoff sim signoff/nelif.toml tuned --corner ss_cold` ran the typical-only
  stretch row `image_rejection_typical_stretch` at ss_cold too (33.98 dB) and
  judged it there, so the table showed an ss_cold figure and verdict for a
  row that the specification sets at tt alone.
- A second `signoff sim` of the tuned testbench empties
  `build/signoff/nelif.sim.tuned`, which held the tt run that the plots read.
- signoff marks the tuned rows "met on the schematic" and writes `schematic`
  in the netlist column, because every cell except the drawn core comes from
  its schematic, so neither says whether the core was extracted.

## Fixes

- Inline tables are read as plain values. Only corner names and row keys are
  used, and any other line inside a `[[spec]]` or `[[corner]]` entry that is
  not `key = value` stops the script.
- Empty spreads are built as lists on both sides.
- Figures at corners outside a row's own are left out with their verdict
  (test table-3.2).
- The ss_cold run went to its own folder with `--out
  build/signoff/nelif.sim.tuned.ss_cold`, which the generator reads as a run
  of `signoff/nelif.toml`. One corner of one row may come from one folder
  only (test table-3.4).
- The source column comes from the testbench that made the figure, not from
  signoff's netlist column.

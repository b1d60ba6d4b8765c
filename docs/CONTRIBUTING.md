# How a block is added (conventions of the ksc driver)

- `blocks/<b>/<b>.spice`: `.subckt <b> ...` the schematic (LVS reference). First comment line = one-line description (shown by `ksc list`). Header documents the pin order. Kit devices only (`sky130_fd_pr__...` subckt calls, `X` instances, sizes in um, as Magic's ext2spice emits them: `w= l=` (and `nf= m=` where used)). No ideal sources, no ideal R/C inside a block.
- `blocks/<b>/bench/<bench>.sp`: a bench template. First comment line = description. Placeholders, all filled by the driver: `@LIB@` (the `.lib` line of the combined sky130 library, section = corner, or `<corner>_mm` in Monte Carlo), `@DUT@` (`.include` of the netlist of the chosen view: schematic, or the extracted layout), `@TEMP@`, `@VDD@`, `@CORNER@`, `@SHORT@` (1 in the CI short form), `@MC@` (1 in Monte Carlo), `@RUNS@`, `@SEED@`, `@RUNDIR@` (absolute run folder, for wrdata/PNG), `@ROOT@` (repo root). Bench-specific parameters: declare `*@param NAME default` in the template; the user passes `-name value`; it fills `@NAME@`.
- Every figure a bench reports is printed as `name = value` by `.meas`/`meas` or `print` in `.control`, and `name` is a row id in the spec table (`spec/table.tcl` holds the brief's rows; a block's own rows go in `spec/rows/<b>.tcl`, same `row` syntax; the CORNERS field says `ci` (checked by `ksc sim` / `ksc check` at the ci corners) and/or `mc` (checked by `ksc mc`)). Helper values not in the spec start with `x_`.
- Monte Carlo benches follow blocks/vi/bench/vi_dc.sp: `setseed @SEED@` at the top of `.control`, then a `while run < @RUNS@` loop with `if @MC@ = 1` / `mc_source` / `end` before the analysis; print each figure once per run.
- One ngspice per corner: sweeps inside a corner are `.control` loops (`alter`, `foreach`), never model reloads.
- Layout: `blocks/<b>/layout.tcl` is a Magic Tcl generator (see blocks/vi/layout.tcl and lib/ksc/phys.tcl), run by `ksc lay <b>`; `ksc drc <b>`, `ksc lvs <b>`, `ksc pex <b>`, `ksc sim <bench> -view pex`.
- Tests: `tests/<b>.test` (tcltest). `tests/check.test` runs `ksc check` first, the one place where the project's figures are simulated in CI; a block test asserts on the rows it wrote (`ksc::unmet::blockbad`, `ksc::unmet::rowstatus`) and simulates only planted faults, on copies under build/ with results in a run folder of their own. A test must be able to fail; no tcltest skip of any kind (tests/spec.test scans for them).
- A figure not met goes on `spec/unmet.tcl` (id, view, corners, measured, why, fix), nothing else; a new spec row also gets its line in `spec/frozen.tsv`; a limit changes once, by 2x at most, with `-was`/`-revised`.
- Layout checks of a block (guard ring, shield) go in `blocks/<b>/laycheck.tcl` (`laycheck MAGFILE` -> rows `{id value note}`, bench `lay_<b>` in the spec).

# kosampleclock

A fully balanced, digitally programmable switched-current (SI) sample-and-hold
and its own Pierce crystal clock, on SkyWater SKY130 (sky130A) at 1.5 V, driven
from `tclsh`. Every command is a Tcl proc of the package `ksc` (`lib/ksc/`):
it writes a hand-written SPICE deck from a bench template, loads
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` once per corner, runs
one ngspice per corner in parallel and holds each `.meas` figure against the
single specification table `spec/table.tcl`. Layout is Magic Tcl, LVS netgen,
DRC both Magic `drc(full)` and the kit's KLayout deck.

## Set-up on a fresh machine (needs `$PDK_ROOT` with sky130A, ngspice, magic, netgen (Debian: netgen-lvs, whose program `.ci/run` names netgen), klayout, tclsh with tcllib, make, git)

    make            # the main job: hand analysis, layouts, `ksc check`, datasheet, verdict
    make test       # the tests; the last line is "N passed, N failed"

From plain `tclsh`, `lappend auto_path lib; package require ksc; ksc::main {VERB ...}`
(or `TCLLIBPATH=lib tclsh`); `bin/ksc VERB ...` does this for you.

## What `make` checks, and what UNMET means
`make` runs `ksc hand all`, `ksc lay all`, then `ksc check`: for **every**
block, one fresh layout with Magic `drc(full)`, KLayout `sky130A_mr.drc`,
netgen LVS and the block's layout checks (`blocks/<b>/laycheck.tcl`: the
guard ring around the hold caps, the shield on the clock route); then
**every** bench in its short form at the ci corners on the schematic and,
for a laid-out block, on the C and the R+C extracted views; and a 10-run
seed-7 Monte Carlo of every bench with mismatch rows.  Nothing is skipped:
a spec row whose bench is not written yet is "not measured", a FAIL.
Then `ksc sheet` writes `docs/datasheet.md` and `ksc verdict` judges every
row of `build/results`:

- **PASS**: inside its limit (`spec/table.tcl`, `spec/rows/<block>.tcl`).
- **UNMET**: fails, and `spec/unmet.tcl` lists it (row id, view, corners,
  the figure measured when listed, why it fails, what would fix it).  This is
  the one list of figures not yet met; nothing else may be skipped.
- **FAIL** (unexpected): fails and is not listed.  `make` exits non-zero.
- **STALE**: an unmet entry whose rows all pass now: take it off the list
  (`make` exits non-zero too, so the list only shrinks as the design improves).

The last line of `make` is the summary `P PASS, U UNMET, F unexpected FAIL,
S stale unmet entries`; CI (`make test`) prints the same and the whole unmet
list, one line an entry, before its last line.  `bin/ksc list` shows each
block's count of unmet entries.  A limit changes once, for a written
engineering reason, by a factor of 2 at most (`-was`/`-revised` in the row;
`spec/frozen.tsv` is the milestone-1 snapshot; `tests/spec.test` enforces it).

**Every gate fails closed**: a missing, empty, cut or garbled input is a
FAIL with one line naming it, never a pass or a zero.  Magic's DRC log must
hold one whole count and end its script; KLayout's report must be whole
XML for the right top cell with one closed `<items>`; netgen must print
"Circuits match uniquely" *and* its `-json` report must hold, for the
cell, equal device lists, net counts and pin sets, empty `badnets` and
`badelements` and no `properties`, with the layout's port order the
schematic's; every deck ends its `.control` block with `echo KSC_DECK_END`
and a log without it gives failed rows; a figure that is not a whole
finite number is NaN; the verdict re-judges every recorded value against
the spec (never the status column); a missing or malformed
`spec/unmet.tcl` stops `verdict` and `release` (exit 2); a verb that
stops before its rows rewrites them as failed; a missing kit file stops
the verb naming it.  `tests/gates.test` feeds each gate the damaged inputs
in `tests/cases/gates` (made by `tests/cases/gates/make.tcl`).

**Release rule:** `make release` (`ksc release`) refuses, exit 1, naming
each row, while `spec/unmet.tcl` holds an entry; otherwise it prints
"release possible" with the commit (it tags nothing yet).

A bench may declare a **variant** (`*@variant NAME PARAM=VALUE`), run by
`ksc check` beside its default form and judged on its own tables:
`sh_step` and `sh_loop` run with the V/I converter's 12.5 kohm source (the
default, `-rsrc vi`) and with an ideal current source (`hiz`, `-rsrc inf`:
a second S/H cell or the divider drives the core from a high impedance);
the unmet list names a variant's rows by view `sch_hiz`, `pex_hiz`,
`pvt_hiz`.  `sh_loop` measures the sample-hold's loops in place: the
bench's `*@probe` lines break chosen device terminals inside the core on
every view (`lib/ksc/probe.tcl`) for Middlebrook double injection, and an
unprobed copy beside it proves the operating point did not move.

`make pvt` is the long run (every 45-corner table the datasheet shows);
its rows are judged the same way against the list's `pvt` entries.

## Verbs (`bin/ksc VERB ...`, or `package require ksc; ksc::main {VERB ...}` from tclsh)

| verb | example | what |
|---|---|---|
| hand  | `bin/ksc hand sh` | hand analysis (eq. 4.5, 4.7, kT/C, sizing from ngspice device runs) -> `docs/hand.md` |
| sim   | `bin/ksc sim vi_dc -corner ss -temp 85 -vdd 1.35` | one bench; `-corners ci`, `-corners pvt` (45; results `<bench>_pvt.tsv`), `-corners {tt ss ff}`, `-view sch|lay|pexc|pex`, `-short`; a bench's own parameters as options (`*@param` lines: `sh_step -rsrc 1e6`), a declared variant with `-variant NAME` (`sh_step -variant hiz`: results `sh_step_hiz.tsv`) |
| mc    | `bin/ksc mc vi_dc -runs 30 -seed 7` | mismatch Monte Carlo (`tt_mm`), reproducible per seed; rows `mc7_0 ...` |
| lay   | `bin/ksc lay vi` | Magic layout from `blocks/vi/layout.tcl` into `build/lay/vi/` |
| drc   | `bin/ksc drc all` | Magic `drc(full)` and KLayout `sky130A_mr.drc` (feol beol offgrid floating_met) |
| lvs   | `bin/ksc lvs vi` | netgen with the kit setup; pass only on a unique match without property/pin/port errors |
| pex   | `bin/ksc pex vi` | C and R+C extraction |
| check | `bin/ksc check` | the CI form: every block's DRC/LVS/layout checks, every bench at ci on sch, C and R+C extracted views, a short fixed-seed Monte Carlo, then the verdict |
| verdict | `bin/ksc verdict` | `build/results` against the spec and `spec/unmet.tcl`: PASS, UNMET, unexpected FAIL, stale entries |
| release | `bin/ksc release` | refuses while `spec/unmet.tcl` holds a row |
| sheet | `bin/ksc sheet` | `docs/datasheet.md` from the spec table and `build/results/*.tsv` |
| list  | `bin/ksc list` | blocks and benches |
| help  | `bin/ksc help` | usage |

Results: `build/results/<bench>.tsv` (`<bench>_pex.tsv` for extracted views,
`<bench>_mc.tsv` for Monte Carlo) with columns
`id corner value unit limit brief margin status`. Corners are written
`ss_1.35_85`; the `ci` set is tt_1.5_27, ss_1.35_85, ff_1.65_-40.

## Blocks and their state
`bin/ksc list` prints each block with its count of unmet entries; the figures
themselves are in `docs/datasheet.md` and the list in `spec/unmet.tcl`.

| block | what | state |
|---|---|---|
| vi | balanced V/I converter, two res_xhigh_po_2p85 (12.5 kohm) | signed off: rows pass at ci, schematic and R+C extracted; DRC 0/0, LVS unique |
| mocd | balanced pair of 8-bit MOS ladders, sign by SUM+DUMP (beta = 2a-1) | signed off: INL/DNL/monotonic at ci, schematic and extracted; DRC 0/0, LVS unique; MC 30/30 |
| opamp | fully balanced two-stage op-amp, M3-M4 series CM detector | not signed off: gain/GBW/PM, CM loop, PSRR, current, noise pass at ci on every view; slew, 1 % settling, output CM at full scale, the Monte Carlo offset and the CM-hold margin on the C-only view are UNMET (`spec/unmet.tcl`); DRC/LVS clean |
| bias | beta-multiplier reference (8:1, n-diffusion RS) with start-up (10 uA units) | signed off: rows pass at ci (schematic and extracted) and at all 45 pvt corners (8.58..11.59 uA schematic, 8.09..10.99 extracted); start-up from the zero-current state; DRC 0/0, LVS unique |
| vcm | VCM = VDD/3, common-centroid res_xhigh_po divider | signed off: rows pass at ci and all 45 pvt corners, schematic and extracted; DRC 0/0, LVS unique |
| xo | 20 MHz Pierce oscillator | signed off: every row passes at ci (schematic and R+C extracted) and at all 45 pvt corners (xo_negres, xo_kick, xo_jitter; schematic); DRC 0/0, LVS unique, shield check; halved-width faults caught |
| sh_core | fully balanced SI sample-hold | not signed off: with feed-forward caps from x to the opposite held gate and x terminated to a buffered VCM (issue 25) every loop measured in place passes at the ci corners with the V/I and with an ideal source, on the schematic and the R+C view (track DM 77 deg / 14-17 dB schematic, 59-65 deg / 10-14 dB R+C); on the schematic every row passes with both sources but the new x window (`sh_x_vcm_mv`, 99-148 mV against 100) and THD, which CI no longer reads from the one-cycle record (40-cycle record at tt, long run: -54.1 dB); the R+C view still settles late (23-25 ns) and the cold 1.35 V corners fail full scale, settling and droop (UNMET, `spec/unmet.tcl`); layout DRC 0/0, LVS unique, guard ring checked |

## Layout of the repository
- `blocks/<block>/`: `<block>.spice` (schematic subcircuit, the LVS reference), `layout.tcl` (Magic generator), `bench/*.sp` (templates with `.control` and `.meas`; placeholders `@LIB@ @DUT@ @TEMP@ @VDD@ @SEED@ @RUNS@ @MC@ @SHORT@`).
- `spec/table.tcl` and `spec/rows/<block>.tcl`: every limit, the brief's figure beside it, the reason, and the one revision a limit may have (`-was`, `-revised`); frozen after milestone 1, snapshot in `spec/frozen.tsv`.
- `spec/unmet.tcl`: the one list of figures not yet met (view, corners, measured value, why, fix).
- `docs/hand.md` (written by `ksc hand all`), `docs/datasheet.md` (written by `ksc sheet`).
- `tests/`: tcltest files run by `tests/all.tcl`; `tests/cases/` logs the project made, `tests/fixtures/` files from elsewhere.

## Packages
Everything named in the brief is served here (ngspice, Magic, netgen, KLayout,
sky130A, tcltest). The brief's plan to `.include` kit models is followed with the
`combined` library, which parses about four times faster than `libs.tech/ngspice`.

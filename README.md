# kosampleclock

A fully balanced, digitally programmable switched-current (SI) sample-and-hold
and its own Pierce crystal clock, on SkyWater SKY130 (sky130A) at 1.5 V, driven
from `tclsh`. Every command is a Tcl proc of the package `ksc` (`lib/ksc/`):
it writes a hand-written SPICE deck from a bench template, loads
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` once per corner, runs
one ngspice per corner in parallel and holds each `.meas` figure against the
single specification table `spec/table.tcl`. Layout is Magic Tcl, LVS netgen,
DRC both Magic `drc(full)` and the kit's KLayout deck.

## Set-up on a fresh machine (needs `$PDK_ROOT` with sky130A, ngspice, magic, netgen, klayout, tclsh)

    make            # the main job: hand analysis, layout + DRC + LVS of every block, every bench at the ci corners, datasheet
    make test       # the tests; the last line is "N passed, N failed"

## Verbs (`bin/ksc VERB ...`, or `package require ksc; ksc::main {VERB ...}` from tclsh)

| verb | example | what |
|---|---|---|
| hand  | `bin/ksc hand sh` | hand analysis (eq. 4.5, 4.7, kT/C, sizing from ngspice device runs) -> `docs/hand.md` |
| sim   | `bin/ksc sim vi_dc -corner ss -temp 85 -vdd 1.35` | one bench; `-corners ci`, `-corners pvt` (45; results `<bench>_pvt.tsv`), `-corners {tt ss ff}`, `-view sch|lay|pexc|pex`, `-short` |
| mc    | `bin/ksc mc vi_dc -runs 30 -seed 7` | mismatch Monte Carlo (`tt_mm`), reproducible per seed; rows `mc7_0 ...` |
| lay   | `bin/ksc lay vi` | Magic layout from `blocks/vi/layout.tcl` into `build/lay/vi/` |
| drc   | `bin/ksc drc all` | Magic `drc(full)` and KLayout `sky130A_mr.drc` (feol beol offgrid floating_met) |
| lvs   | `bin/ksc lvs vi` | netgen with the kit setup; pass only on a unique match without property/pin/port errors |
| pex   | `bin/ksc pex vi` | C and R+C extraction |
| check | `bin/ksc check` | every bench, short form, ci corners, plus a short fixed-seed Monte Carlo |
| sheet | `bin/ksc sheet` | `docs/datasheet.md` from the spec table and `build/results/*.tsv` |
| list  | `bin/ksc list` | blocks and benches |
| help  | `bin/ksc help` | usage |

Results: `build/results/<bench>.tsv` (`<bench>_pex.tsv` for extracted views,
`<bench>_mc.tsv` for Monte Carlo) with columns
`id corner value unit limit brief margin status`. Corners are written
`ss_1.35_85`; the `ci` set is tt_1.5_27, ss_1.35_85, ff_1.65_-40.

## Blocks and their state
`bin/ksc list` prints this with each block's one-line state; a block carrying
`blocks/<b>/WIP` is not signed off: `ksc check` and `all` skip it and say so,
and the datasheet marks its figures.

| block | what | state |
|---|---|---|
| vi | balanced V/I converter, two res_xhigh_po_2p85 (12.5 kohm) | signed off: rows pass at ci, schematic and R+C extracted; DRC 0/0, LVS unique |
| mocd | balanced pair of 8-bit MOS ladders, sign by SUM+DUMP (beta = 2a-1) | signed off: INL/DNL/monotonic at ci, schematic and extracted; DRC 0/0, LVS unique; MC 30/30 |
| opamp | fully balanced two-stage op-amp, M3-M4 series CM detector | WIP: gain/GBW/PM, CM loop gain/UGF/PM, PSRR, current, noise pass at ci, schematic and extracted; the CM loop in the S/H's hold configuration (opamp_cmhold) passes with the rated 2 pF load (all 45 pvt corners, and extracted at ci); DRC/LVS clean; slew (44-66 V/us vs 100), 1 % settling (16-19 ns vs 15) and the Monte Carlo offset (2 of 30 runs outside +/-8.6 mV) fail; gain and CM rows fail at some 1.35 V pvt corners |
| bias | beta-multiplier reference (8:1, n-diffusion RS) with start-up (10 uA units) | signed off: rows pass at ci (schematic and extracted) and at all 45 pvt corners (8.58..11.59 uA schematic, 8.09..10.99 extracted); start-up from the zero-current state; DRC 0/0, LVS unique |
| vcm | VCM = VDD/3, common-centroid res_xhigh_po divider | signed off: rows pass at ci and all 45 pvt corners, schematic and extracted; DRC 0/0, LVS unique |
| xo | 20 MHz Pierce oscillator | signed off: every row passes at ci (schematic and R+C extracted) and at all 45 pvt corners (xo_negres, xo_kick, xo_jitter; schematic); DRC 0/0, LVS unique, shield check; halved-width faults caught |
| sh_core | fully balanced SI sample-hold | WIP: schematic passes every row at ci except noise (91/99 nA vs 89 at tt/ff); the 2 pF gate load mended the hold-phase CM ringing; MC 30/30; layout DRC 0/0, LVS unique, guard-ring check; extracted view fails settling, full scale, hold settling (track-loop ringing); droop fails at 1.35 V pvt corners |

## Layout of the repository
- `blocks/<block>/`: `<block>.spice` (schematic subcircuit, the LVS reference), `layout.tcl` (Magic generator), `bench/*.sp` (templates with `.control` and `.meas`; placeholders `@LIB@ @DUT@ @TEMP@ @VDD@ @SEED@ @RUNS@ @MC@ @SHORT@`).
- `spec/table.tcl`: every limit, the brief's figure beside it, and the reason; frozen after milestone 1.
- `docs/hand.md` (written by `ksc hand all`), `docs/datasheet.md` (written by `ksc sheet`).
- `tests/`: tcltest files run by `tests/all.tcl`; `tests/cases/` logs the project made, `tests/fixtures/` files from elsewhere.

## Packages
Everything named in the brief is served here (ngspice, Magic, netgen, KLayout,
sky130A, tcltest). The brief's plan to `.include` kit models is followed with the
`combined` library, which parses about four times faster than `libs.tech/ngspice`.

# mocd — 8-bit MOSFET-only current divider pair, sign by SUM + DUMP

Issue 5. Chapter sections 4.3.3–4.3.4 (Fig. 4.11–4.13, eq. 4.8).

## Circuit (`mocd.spice`)

Two identical 8-bit MOS R-2R ladders: A takes +I at `ina`, B takes −I at `inb`.
Node k (k = 1..8, node 1 is the input) has one switched leg (two unit devices,
one going to `outp`, one to `outn`, exactly one of them on) and a series
element of two units in parallel to node k+1. Node 8 also has a switched
termination leg. Leg k carries I/2^k whatever the code, because `outp` and
`outn` are both held at VCM (the virtual grounds of the sample-hold input).

* Unit: `sky130_fd_pr__nfet_05v0_nvt` W = 20 µm, L = 2 µm, bulk at `vss`.
  Series units have their gate at `vdd`; leg units have theirs at `vdd` (on)
  or `vss` (off). The native device is used because its Vt is about 0: with the
  gate at VDD and the source at VCM = 0.75 V it is in strong inversion even at
  ss, 1.35 V. A `pfet_01v8_lvt` unit (gate at 0 V) has Vov ≈ 0.15 V and
  saturates when −20 µA is drawn from the ladder (tried first and measured:
  the `inb` node fell to −9.8 V). `nfet_03v3_nvt` stops at L = 0.9 µm.
* Unit size, from two measured effects that pull in opposite directions:
  * node swing: the division is exact only while the ladder nodes stay at VCM.
    10/4 µm (R_u ≈ 9 kΩ, 90 mV swing) gave a systematic 0.78 LSB DNL at tt.
    20/2 µm (R_u = 1.5 kΩ, 15 mV at tt and 27 mV at ss) gives 0.08 LSB at tt
    and 0.6 LSB at ss 85 °C.
  * wiring: with R_u = 1.5 kΩ, 1 LSB of a leg current is about 0.1 mV, so
    about 1 Ω of unequal wiring per unit costs about 0.1 LSB. Because of this
    the layout routes ladder nets on met3/met4.
  * matching: the kit's mismatch model (`tt_mm`, one unit at its operating
    point, 40 runs) gives σ(I)/I = 0.19 % at WL = 40 µm², against 0.79 % for
    the chapter's 6/2.5 µm unit (pfet_01v8_lvt, same test). The hand INL
    estimate is in `spec/rows/mocd.tcl`.
* Code logic per bit, with kit 1.8 V devices (nfet_01v8 0.42/0.18,
  pfet_01v8 0.84/0.18; L = 0.18 because the 0.15 µm bins print model warnings
  at every `op` at ff/ss): bb = !b; gn = sgn ? b : bb (two transmission
  gates); g = !gn = b xor sgn. One inverter makes sgnb.
* Two dummy units (all terminals on `vss`) end the unit array. They are also in
  the schematic, so LVS matches them.

Pins: `ina inb outp outn b7 b6 b5 b4 b3 b2 b1 b0 sgn vdd vss` (b7 = MSB;
digital levels 0 / vdd).

## Code-to-beta map

a = code/256 (code = b7..b0; b7 is the leg at the input). I = 20 µA per side
is full scale.

| sgn | out+ (eq. 4.8, Fig. 4.12) | beta |
|-----|---------------------------|------|
| 0   | SUM(A) + DUMP(B)          | 2a − 1 |
| 1   | SUM(B) + DUMP(A)          | 1 − 2a |

code 40 → −0.5 (sgn 0) / +0.5 (sgn 1); 80 → 0; 00 → −1 / +1;
FF → +127/128 / −127/128. One LSB of beta is 2/256 = 1/128.

The sign is not made with switches in series with the outputs: those would
add a drop proportional to the current, different for SUM and DUMP. The swap
is made at the leg gates instead (g = b xor sgn, and the termination legs
follow sgn). Every leg therefore always ends on a node at VCM, and the ladder
node voltages do not change when the sign changes (row `mocd_sign_dv_mv`).

## Bench `mocd_sweep`

`bin/ksc sim mocd_sweep -codes "00 40 80 FF" -sign both`. With no `-codes`
it sweeps all 256 codes; `-sign s0|s1|both`.

* One ngspice run per corner. The code is swept in one `.control` loop: the 8
  bit sources and the sign source are changed with `alter`, then `op` runs.
* Codes 00, 40, 7F, 80 and FF are always added: they are the endpoints and
  the rows' codes.
* `beta.dat` and `beta.txt` in the run folder hold beta for every code.
* The driver prints only spec rows, so beta at every code is not shown on the
  terminal. Code 40 is shown as rows `mocd_beta40_s0/s1`.
* INL uses an endpoint fit, per sign, with the line through codes 00 and FF.
  DNL is per 1-code step. Monotonic means every step goes the right way for
  both signs.
* `-sign s0` or `s1` sweeps one sign. The other sign's rows and
  `mocd_sign_dv_mv` then read "missing" (FAIL), because the driver checks
  every row. `both` is the checked form.
* `@SHORT@ = 1` (CI) sweeps only codes with c mod 4 = 0 or 3: 128 codes ×
  2 signs. Every carry of bits 7..2 is kept as a 1-code step. The INL/DNL
  are exact at those codes but do not see the bit-0/bit-1 steps between them.
* Solver tolerance is `reltol = 1e-6`, because the default would allow
  0.13 LSB of error per point.

## Results (every figure from a simulator run)

Full 512-point sweep, `reltol = 1e-6`; limits are in `spec/rows/mocd.tcl` and the brief's table.

Schematic (`bin/ksc sim mocd_sweep -corners ci`), figures in LSB:

| corner | INL (≤ 1) | DNL (≤ 1) | offset at 80 | gain error | beta(40) s0 / s1 | sign Δv |
|---|---|---|---|---|---|---|
| tt 1.5 V 27 °C | 0.042 | 0.084 | 0.042 | 0.0003 % | −0.50008 / 0.50008 | 1.6 nV |
| ss 1.35 V 85 °C | 0.304 | 0.608 | 0.307 | 0.002 % | −0.50059 / 0.50059 | 35 nV |
| ff 1.65 V −40 °C | 0.020 | 0.041 | 0.021 | 0.0001 % | −0.49996 / 0.49996 | 0.3 nV |

R+C extracted (`-view pex -corners ci`), figures in LSB:

| corner | INL | DNL | offset | gain error | beta(40) s0 / s1 | sign Δv | monotonic |
|---|---|---|---|---|---|---|---|
| tt | 0.363 | 0.449 | 0.173 | −0.045 % | −0.49997 / 0.49996 | 8.9 µV | 1 |
| ss | 0.476 | 0.817 | 0.380 | −0.025 % | −0.50052 / 0.50052 | 9.0 µV | 1 |
| ff | 0.559 | 0.614 | 0.215 | −0.080 % | −0.49976 / 0.49976 | 8.9 µV | 1 |

The extraction adds about 0.3–0.5 LSB, from the wiring resistance in series
with each unit and along the shared tracks. The default reltol gives the same
figures to 3 digits. An earlier routing (met2 stubs 0.32 µm wide and up to
50 µm long) gave DNL 1.04 at ff. The met3/met4 ladder routing brought it down
to 0.61.

Monte Carlo, `bin/ksc mc mocd_sweep -runs 30 -seed 7` (tt_mm, full
512-point sweep per run): 30 of 30 runs pass.

| figure | worst run | mean |
|---|---|---|
| INL | 0.221 LSB (run 22) | 0.114 |
| DNL | 0.260 LSB (run 16) | 0.128 |

Every run is monotonic. This is the schematic view; an extracted view adds
the systematic ≈ 0.4 LSB above.

Plots, made by `plot.tcl` (pure Tcl; this machine has no gnuplot or
matplotlib):
* `beta.png`, `inl.png`, `dnl.png`: schematic, tt, full sweep.
* `inl_pex_ff.png`, `dnl_pex_ff.png`: extracted, ff, the worst INL.

`tclsh blocks/mocd/plot.tcl RUN/beta.dat OUTDIR` makes the same plots for any
run and prints the INL/DNL maxima it plotted (they match the bench rows).

## Layout (`layout.tcl`)

The device list is read from `mocd.spice`. Every device comes from
`magic::gencell` with nf = 1 and its own guard ring.

* One row, left to right: logic nfets, logic pfets, then the unit array
  `D A B A B … A B D`. The A and B units are interleaved one by one, each
  ladder in its own order, with a dummy at each end.
* Source/drain terminals rise to channel tracks above the row. Gate and
  guard-ring terminals drop to tracks below it. Nets that appear in both
  channels are joined right of the row.
* Ladder nets (ina, inb, outp, outn, na2–8, nb2–8) use 1.4 µm met3 stubs
  to met4 tracks next to the row (outp/outn 3 µm). All other nets use met2
  stubs to met3 tracks.
* Status: zero errors in Magic drc(full) and in KLayout sky130A_mr.drc;
  netgen gives a unique match.
* Fault hook: the `set OPEN_UNIT {}` line. The test sets it to `SA1A` in a
  copy, which opens one of the two parallel units of A's MSB series element.

## Tests (`tests/mocd.test`)

* The short sweep passes at the ci corners.
* Code 40 gives ∓0.5.
* The `-codes/-sign` form runs.
* There is one `.lib` per deck.
* DRC and LVS pass.
* The short extracted sweep passes INL and monotonic at ci.
* Planted fault (opened unit, copy under build/runs): LVS fails, and the
  extracted (devices-only) INL row FAILs.

## Benchmark (`bench.tcl`, not a test)

`tclsh blocks/mocd/bench.tcl ?-points K?` times the 512-point sweep in one
load against K one-point ngspice processes, run one after another in the same
invocation. For K < 512 the per-point side is the measured mean × 512, and
the output says so.

Measured with K = 16 at tt, on a machine shared with other jobs (load ≈ 19 on
8 cores):

* one load, 512 points: 120 s;
* one process per point: mean 29.6 s, so 512 points would take 15168 s;
* ratio: 126×.

On an idle machine both sides are faster. The ratio is set by the 5.5 s
model load, so expect the same order.

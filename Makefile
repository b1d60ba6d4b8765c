# kosampleclock: `make` runs the main job, `make test` the tests.
KSC = tclsh bin/ksc
.PHONY: all test hand lay drc lvs check sheet verdict release pvt clean
# The main job: hand analysis, then `ksc check` (every block's layout, both
# DRC decks, LVS, layout checks; every bench at the ci corners on the
# schematic, C and R+C extracted views; a short fixed-seed Monte Carlo),
# the datasheet, and the verdict, whose last line is the summary
# "P PASS, U UNMET, F unexpected FAIL, S stale unmet entries".  Exits
# non-zero on an unexpected FAIL or a stale entry of spec/unmet.tcl.
all:
	$(KSC) hand all
	$(KSC) lay all
	$(KSC) check -noverdict
	$(KSC) sheet
	$(KSC) verdict
hand:  ; $(KSC) hand all
lay:   ; $(KSC) lay all
drc:   ; $(KSC) drc all
lvs:   ; $(KSC) lvs all
check: ; $(KSC) check
sheet: ; $(KSC) sheet
verdict: ; $(KSC) verdict
# refuses (exit 1, naming each row) while spec/unmet.tcl holds a row
release: ; $(KSC) release
# the long run: every 45-corner table the datasheet shows, and the extracted views CI leaves out (26 min on 6 cores with CI running beside it, measured 2026-12-16)
PVT = vi_dc bias_dc vcm_dc opamp_ac opamp_cmfb opamp_cmhold opamp_dc xo_negres xo_jitter
pvt:
	for b in $(PVT); do $(KSC) sim $$b -corners pvt || true; done
	$(KSC) sim xo_kick -cycles 40 -corners pvt || true
	$(KSC) sim sh_step -short -corners pvt || true
	$(KSC) sim sh_step -short -variant hiz -corners pvt || true
	# the sample-hold's loops in place, both sources, schematic
	$(KSC) sim sh_loop -corners pvt || true
	$(KSC) sim sh_loop -variant hiz -corners pvt || true
	# the 40-cycle coherent record (THD), about 11 min a corner: ci corners, both sources
	$(KSC) sim sh_thd -corners ci || true
	$(KSC) sim sh_thd -variant hiz -corners ci || true
	# the extracted views that long transients leave out of CI (their *@views line), at the ci corners
	$(KSC) check -longviews
	$(KSC) sheet
	$(KSC) verdict
test:  ; @tclsh tests/all.tcl
clean: ; rm -rf build

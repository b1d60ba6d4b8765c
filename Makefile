# kosampleclock: `make` runs the main job, `make test` the tests.
KSC = tclsh bin/ksc
.PHONY: all test hand lay drc lvs check sheet pvt clean
all: hand drc lvs check sheet
hand:  ; $(KSC) hand all
lay:   ; $(KSC) lay all
drc:   ; $(KSC) drc all
lvs:   ; $(KSC) lvs all
check: ; $(KSC) check
sheet: ; $(KSC) sheet
# the long run: every 45-corner table the datasheet shows (26 min on 6 cores with CI running beside it, measured 2026-12-16)
PVT = vi_dc bias_dc vcm_dc opamp_ac opamp_cmfb opamp_cmhold opamp_dc xo_negres xo_jitter
pvt:
	for b in $(PVT); do $(KSC) sim $$b -corners pvt || true; done
	$(KSC) sim xo_kick -cycles 40 -corners pvt || true
	$(KSC) sim sh_step -short -corners pvt || true
	$(KSC) sheet
test:  ; @tclsh tests/all.tcl
clean: ; rm -rf build

# kosampleclock: `make` runs the main job, `make test` the tests.
KSC = tclsh bin/ksc
.PHONY: all test hand lay drc lvs check sheet clean
all: hand drc lvs check sheet
hand:  ; $(KSC) hand all
lay:   ; $(KSC) lay all
drc:   ; $(KSC) drc all
lvs:   ; $(KSC) lvs all
check: ; $(KSC) check
sheet: ; $(KSC) sheet
test:  ; @tclsh tests/all.tcl
clean: ; rm -rf build

# arostat: build, simulate and sign off.
# Every simulation goes through `signoff` (it supplies the kit's models for each
# corner and the mismatch seeds); the targets below only choose benches and corners.

SIGNOFF  ?= signoff
CONFIG   := signoff/arostat.toml
CORE_CONFIG := signoff/arostat_core.toml
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON   ?= $(or $(PYTHON_EXE),python3)
NGSPICE  ?= ngspice
VLNGGEN  ?= /usr/local/share/ngspice/scripts/vlnggen
CTRL_SV  := rtl/arostat_ctrl_cosim.sv rtl/arostat_ctrl.sv
CORNERS  := tt,ss_hot,ss_cold,ff_hot
SEEDS    ?= 10
JOBS     ?= $(shell nproc)

.PHONY: all typ corners mc cal planted test ctrl_smoke meas_test cosim core lvs pex layout_png model calsweep model_test flow datasheet clean

all: test

# The controller for d_cosim. vlnggen runs Verilator (-fpic -Os, no -march) and
# names its output after a *.v source only: with *.sv sources it writes ".so".
cosim: build/cosim/arostat_ctrl_cosim.so
build/cosim/arostat_ctrl_cosim.so: $(CTRL_SV)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && $(NGSPICE) $(VLNGGEN) $(addprefix $(CURDIR)/,$(CTRL_SV)) > vlnggen.log 2>&1 < /dev/null
	mv build/cosim/.so $@

# Smoke test of the controller through d_cosim, with $ROOT made the project root.
ctrl_smoke: build/cosim/arostat_ctrl_cosim.so benches/ctrl.inc tests/cases/ctrl_smoke.cir
	mkdir -p build/ctrl_smoke
	sed 's|$$ROOT|$(CURDIR)|g' benches/ctrl.inc > build/ctrl_smoke/ctrl.inc
	sed -e 's|$$ROOT/benches/ctrl.inc|ctrl.inc|' -e 's|$$ROOT|$(CURDIR)|g' tests/cases/ctrl_smoke.cir > build/ctrl_smoke/ctrl_smoke.cir
	cd build/ctrl_smoke && $(NGSPICE) -b ctrl_smoke.cir > ctrl_smoke.log 2>&1; s=$$?; grep "^ctrl_smoke:" ctrl_smoke.log; exit $$s

# The test decks of the benches' measurements (tests/cases/meas_*.sp), one ngspice
# a deck in build/meas_test. A deck passes when it ends with
# 'meas_<name>: N passed, 0 failed'. A deck named meas_<snippet>_bad* feeds a
# garbled input and passes only when it fails as it should: ngspice exits non-zero
# (or the deck counts a failure) after an 'Error: <snippet>.inc:' line.
MEAS_DECKS := $(wildcard tests/cases/meas_*.sp)
meas_test: $(MEAS_DECKS:tests/cases/%.sp=build/meas_test/%.ok)
	@[ -n "$(MEAS_DECKS)" ] || { echo "meas_test: no deck under tests/cases" >&2; exit 1; }
	@echo "meas_test: $(words $(MEAS_DECKS)) decks as expected"
build/meas_test/%.ok: tests/cases/%.sp $(wildcard benches/meas/*.inc)
	@mkdir -p build/meas_test && echo "set num_threads=1" > build/meas_test/.spiceinit
	@rm -f $@; cd build/meas_test && $(NGSPICE) -b ../../$< > $*.log 2>&1; status=$$?; \
	case $* in \
	*_bad*) snippet=$$(echo $* | sed 's/^meas_//; s/_bad.*//'); \
	  if grep -q "^Error: $$snippet\.inc:" $*.log && ! grep -qE "^$*: [0-9]+ passed, 0 failed" $*.log \
	     && { [ $$status -ne 0 ] || grep -qE "^$*: [0-9]+ passed, [1-9][0-9]* failed" $*.log; }; \
	  then echo "$*: failed as it should ($$(grep -m1 "^Error: $$snippet\.inc:" $*.log))"; \
	  else echo "$*: did not fail as it should, see build/meas_test/$*.log"; exit 1; fi ;; \
	*) if [ $$status -eq 0 ] && grep -qE "^$*: [0-9]+ passed, 0 failed$$" $*.log; \
	  then grep "^$*:" $*.log; \
	  else grep "^$*:\|^Error\|^FAIL" $*.log; echo "$*: failed (exit $$status), see build/meas_test/$*.log"; exit 1; fi ;; \
	esac
	@touch $@

# The project's own measurement of LU.b and the wide-metal spacing on the drawn
# core; signoff runs the kit's KLayout DRC as well. Exits 0 only on a pass.
.PHONY: rules rules_test
rules: core
	tclsh layout/rules.tcl build/layout/core.gds

# The test cases of layout/rules.tcl (tests/cases/rules_*.txt), each written to
# GDS in build/rules_test by KLayout's Python ($PYTHON_EXE).
rules_test:
	tclsh tests/rules_test.tcl

# The controller's bench around the model and its reset test in Icarus
# (command benches, no corners); the tests of their readers and of the reset
# bench on a copy with an output left out of the reset.
.PHONY: logic reset logic_test
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt --out build/logic
reset:
	$(SIGNOFF) sim $(CONFIG) reset --corner tt --out build/reset
logic_test:
	tclsh tests/logic_test.tcl
	tclsh tests/reset_test.tcl

# The test cases of the flow's report readers (tests/cases/flow_*).
.PHONY: flow_test
flow_test:
	tclsh tests/flow_test.tcl

# The analog top's copy with an offset planted at the OTA's input, for the
# bench offset_planted (benches/planted.tcl).
planted: build/planted/arostat.spice
build/planted/arostat.spice: cells/arostat.spice benches/planted.tcl
	tclsh benches/planted.tcl cells/arostat.spice $@

# The whole regulator on transistors at 27 C (tt); then every bench at every
# corner; then the benches that read mismatch, over fixed seeds at tt.
typ: cosim pex
	$(SIGNOFF) sim $(CONFIG) regulate --corner tt --samples 0 -j $(JOBS) --out build/typ
corners: cosim pex planted
	$(SIGNOFF) sim $(CONFIG) regulate regulate_100meg offset offset_planted ota loop trim noise tailgen biasbuf short powerup levelshift tgate comparator vdddet vddgood --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/corners
mc: cosim pex
	$(SIGNOFF) sim $(CONFIG) regulate offset drift trim comparator --corner tt --samples $(SEEDS) -j $(JOBS) --out build/mc

# Calibration on transistors with the controller in d_cosim (Verilator).
cal: cosim pex
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 0 -j $(JOBS) --out build/cal

# The README's test command: the controller's smoke test, the rules script's
# tests and the rules on the core, the core's extraction, the measurements'
# test decks, then the two sign-off runs side by side, the drawn core's on one
# core (.ci/run prints signoff/pending after them).
test: cosim planted ctrl_smoke rules_test model_test logic_test flow_test datasheet_test rules pex
	$(MAKE) -j 2 meas_test
	@echo "signoff run $(CORE_CONFIG) -j 1 (beside the next run; its report follows it)"
	@$(SIGNOFF) run $(CORE_CONFIG) -j 1 > build/arostat_core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS); main=$$?; \
	wait $$core; core_status=$$?; cat build/arostat_core.log; \
	echo "signoff: arostat_core exit $$core_status, arostat exit $$main"; \
	[ $$main -eq 0 ] && [ $$core_status -eq 0 ]

# The drawn core: Magic runs layout/core.tcl and writes the GDS of the DAC, the
# OTA and the core; EXTBlock is then added over the rppd bodies, which Magic's
# writer leaves out.
LAYOUT_SRC := layout/core.tcl layout/lib.tcl layout/ota.tcl layout/trimdac.tcl layout/extblock.py
LAYOUT_GDS := build/layout/trimdac.gds build/layout/ota.gds build/layout/core.gds
core: $(LAYOUT_GDS)
$(LAYOUT_GDS) &: $(LAYOUT_SRC)
	@mkdir -p build/layout && rm -f $(LAYOUT_GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/core.log 2>&1 < /dev/null
	@if grep -q "^Error\|invalid command\|can't read" build/layout/core.log; then grep "^Error\|invalid command\|can't read" build/layout/core.log; exit 1; fi
	@for f in $(LAYOUT_GDS); do [ -s $$f ] || { echo "make core: $$f was not written, see build/layout/core.log" >&2; exit 1; }; done
	@grep " um$$" build/layout/core.log
	$(PYTHON) layout/extblock.py build/layout/ota.gds
	$(PYTHON) layout/extblock.py build/layout/core.gds

# LVS of the three cells (signoff extract: Magic and netgen); then the core's
# C-only extraction with each device's fingers merged back (layout/pex.py),
# the netlist that the benches simulate, and the wiring on the nodes that
# matter most.
lvs: core
	$(SIGNOFF) extract $(CORE_CONFIG) core ota trimdac -D extracted= --to build/layout/magic
pex: build/layout/core_pex.spice
build/layout/core_pex.spice: $(LAYOUT_GDS) layout/pex.py cells/core.spice cells/ota.spice cells/trimdac.spice
	$(SIGNOFF) extract $(CORE_CONFIG) core -D extracted= --to build/layout/magic
	$(PYTHON) layout/pex.py build/layout/magic/core.spice $@ la lb n5 xota_ra xota_ca xota_cb out vbt

# The layout picture in doc/ (committed; made by this target alone).
layout_png: build/layout/core.gds layout/render.py
	$(PYTHON) layout/render.py build/layout/core.gds doc/core.png

# The real-number model: its bench at one corner (block runs, a transistor
# calibration, the model held at the transistors' code), and its 2,000-offset
# calibration sweep at the typical and slow corners (build/calsweep/spec/
# calsweep/CORNER/sweep.txt, which the datasheet plots).
model: cosim pex
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/model
calsweep: pex
	$(SIGNOFF) sim $(CONFIG) calsweep --corner tt,ss_hot,ss_cold --samples 0 -j 3 --out build/calsweep

# The tests of the model benches' measurements (model/measure.tcl).
model_test:
	tclsh tests/model_test.tcl

# The controller through the stock OpenROAD flow, then its DRC count and its
# slack at each stdcell corner (the command bench flow).
flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner tt --out build/flow

# The datasheet (doc/datasheet.md and its plots in doc/) from signoff's last
# whole run, RUN, and the model's sweep, SWEEP (make calsweep). Where the
# default RUN has no report.json, the whole run is made first (about 25
# minutes); where the default SWEEP is missing, make calsweep runs first.
# Another RUN may be a `signoff sim` folder, whose missing parts are printed as
# not run. Garbled input fails. COMMIT names the commit that RUN was made
# from, where it is not the checkout's HEAD (signoff's report records none).
RUN   ?= build/signoff/arostat
SWEEP ?= build/calsweep
COMMIT ?=
.PHONY: datasheet_test
datasheet:
	@command -v gnuplot > /dev/null || { echo "make $@: gnuplot is missing (Debian's gnuplot-nox, which .ci/run installs)" >&2; exit 1; }
	@if [ ! -f $(RUN)/report.json ] && [ "$(RUN)" = build/signoff/arostat ]; then \
	  echo "make $@: $(RUN)/report.json is missing: signoff run $(CONFIG) -j $(JOBS)"; \
	  $(SIGNOFF) run $(CONFIG) -j $(JOBS); status=$$?; \
	  if [ $$status -gt 1 ] || [ ! -f $(RUN)/report.json ]; then echo "make $@: signoff run failed (exit $$status)" >&2; exit 1; fi; \
	fi
	@if [ ! -d $(SWEEP)/spec/calsweep ] && [ "$(SWEEP)" = build/calsweep ]; then \
	  $(MAKE) calsweep || { echo "make $@: make calsweep failed" >&2; exit 1; }; \
	fi
	tclsh doc/datasheet.tcl --run $(RUN) --sweep $(SWEEP) --out doc --commit "$(COMMIT)"
datasheet_test:
	tclsh tests/datasheet_test.tcl

clean:
	rm -rf build spec

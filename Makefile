# arostat: build, simulate and sign off.
# Every simulation goes through `signoff` (it supplies the kit's models for each
# corner and the mismatch seeds); the targets below only choose benches and corners.

SIGNOFF  ?= signoff
CONFIG   := signoff/arostat.toml
NGSPICE  ?= ngspice
VLNGGEN  ?= /usr/local/share/ngspice/scripts/vlnggen
CTRL_SV  := rtl/arostat_ctrl_cosim.sv rtl/arostat_ctrl.sv
CORNERS  := tt,ss_hot,ss_cold,ff_hot
SEEDS    ?= 10
JOBS     ?= $(shell nproc)

.PHONY: all typ corners mc cal test ctrl_smoke cosim core lvs pex model calsweep flow datasheet clean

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

# The whole regulator on transistors at 27 C (tt), then at every corner, then
# over fixed mismatch seeds at tt.
typ: cosim
	$(SIGNOFF) sim $(CONFIG) regulate --corner tt --samples 0 -j $(JOBS) --out build/typ
corners: cosim
	$(SIGNOFF) sim $(CONFIG) regulate ota loop trim --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/corners
mc: cosim
	$(SIGNOFF) sim $(CONFIG) regulate offset --corner tt --samples $(SEEDS) -j $(JOBS) --out build/mc

# Calibration on transistors with the controller in d_cosim (Verilator).
cal: cosim
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 0 -j $(JOBS) --out build/cal

# The README's test command: the controller's smoke test, then the whole
# sign-off run (.ci/run prints signoff/pending after it).
test: cosim ctrl_smoke
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# Not built yet: each stops with a message and a non-zero exit.
core lvs pex:
	@echo "make $@: the drawn core (layout/core.tcl, Magic) is not built yet; see signoff/pending" >&2; exit 2
model calsweep:
	@echo "make $@: the real-number model (model/arostat_model.sv) is not built yet; see signoff/pending" >&2; exit 2
flow:
	@echo "make $@: the controller's OpenROAD flow (flow/) is not built yet; see signoff/pending" >&2; exit 2
datasheet:
	@echo "make $@: the datasheet is not built yet; see signoff/pending" >&2; exit 2

clean:
	rm -rf build spec

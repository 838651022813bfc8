SHELL := /bin/bash
PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all top build venv gmid rtl model layout extract layout-plot plots test pytest signoff crossings mismatch clean

all: top

# Every bench reads the extracted core, so the main job builds it too. Its own run folder lets it run beside
# make test, whose signoff run empties build/signoff/blaze_rx.
build: venv gmid rtl model layout extract

top: build
	signoff sim --out build/top signoff/blaze_rx.toml top --corner tt

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

gmid: build/gmid/.done
build/gmid/.done: gmid/gmid.py $(VENV)/.done
	$(PYTHON) gmid/gmid.py --out build/gmid
	touch $@

rtl: build/rtl/cal_ctrl.vvp
build/rtl/cal_ctrl.vvp: rtl/cal_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/cal_ctrl.sv

model: build/model/blaze_rx.osdi
build/model/blaze_rx.osdi: model/blaze_rx.va
	mkdir -p build/model
	openvaf $< -o $@

# The kit's PCells run under KLayout's own Python; gdstk places and wires them in the venv.
layout: build/gds/lna_core.gds
build/pcells/.done: layout/pcells.py
	$(PYTHON_EXE) layout/pcells.py build/pcells
	touch $@
build/gds/lna_core.gds: layout/lna_core.py build/pcells/.done $(VENV)/.done
	$(PYTHON) layout/lna_core.py build/pcells $@

# Magic's capacitance-only extraction writes every gate finger as its own transistor; the main and crossings
# configurations simulate the merged copy. The RC configurations extract their own netlist in signoff.
extract: build/extracted/lna_core_merged.spice
build/extracted/lna_core_merged.spice: build/gds/lna_core.gds ip/lna_core.spice layout/merge_fingers.py $(VENV)/.done
	signoff extract -D merged= --to build/extracted/magic signoff/blaze_rx.toml lna_core
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/lna_core.spice $@

layout-plot: build/gds/lna_core.gds
	$(PYTHON) layout/plot.py build/gds/lna_core.gds doc/plots/lna_core_layout.png

# Datasheet plots from the run folders of the last signoff run of the main configuration.
plots: venv
	$(PYTHON) -m blaze_rx.plots build/signoff/blaze_rx/spec doc/plots

# pytest runs beside the configurations, so that their runs start at once; its printout follows theirs.
test: build
	@rm -f build/pytest.log build/pytest.status; \
	( $(MAKE) --no-print-directory pytest > build/pytest.log 2>&1; echo $$? > build/pytest.status ) & \
	status=0; $(MAKE) --no-print-directory signoff || status=1; wait; \
	cat build/pytest.log; [ "$$(cat build/pytest.status 2>/dev/null)" = 0 ] || { echo "pytest failed"; status=1; }; exit $$status

pytest: venv
	$(PYTHON) -m pytest -q tests

# The main configuration runs in front. The others run beside it at a lower priority, so that they take the
# cores that its last long climbs leave idle; their printouts follow the main one's. bash's time prints each
# configuration's CPU time (its processes and their children) after its run.
MAIN_CONFIG := signoff/blaze_rx.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
signoff: build
	@mkdir -p build/side; rm -f build/side/*.log build/side/*.status; status=0; \
	for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( TIMEFORMAT="cpu time of $$config: %U s user, %S s system, %R s elapsed"; \
	      time nice -n 10 signoff run $$config; echo $$? > build/side/$$name.status ) > build/side/$$name.log 2>&1 & \
	done; \
	TIMEFORMAT="cpu time of $(MAIN_CONFIG): %U s user, %S s system, %R s elapsed"; \
	time signoff run $(MAIN_CONFIG) || status=1; \
	wait; \
	for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); cat build/side/$$name.log; \
	    [ "$$(cat build/side/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed or did not finish"; status=1; }; \
	done; exit $$status

# Each block's short bench once at every crossing, outside CI, written to doc/crossings.md.
CROSSINGS := ss_lv_cold ff_lv_hot ss_bcs_lv_cold ss_bcs_lv_hot ss_bcs_hv_cold ss_bcs_hv_hot \
    ff_wcs_lv_cold ff_wcs_lv_hot ff_wcs_hv_cold ff_wcs_hv_hot
CROSSING_BENCHES := bias_current tune mixer quadrature detector_step detector_quiet comparator_offset chain_gain
crossings: build
	$(PYTHON) -m blaze_rx.runs --config signoff/crossings.toml $(addprefix --bench ,$(CROSSING_BENCHES)) \
	    $(addprefix --corner ,$(CROSSINGS)) --option=-j --option=6 --folder build/crossings \
	    --title "Crossings" --out doc/crossings.md \
	    --about "The LNA core is its extracted layout (make extract); the other blocks are schematics, which signoff reports as on the schematic."

# Whole-chain mismatch of the climb, outside CI, written to doc/mismatch.md.
mismatch: build
	$(PYTHON) -m blaze_rx.runs --config runs/mismatch.toml --bench cal --corner tt --per-run \
	    --option=-j --option=6 --folder build/mismatch \
	    --title "Calibration over mismatch" --out doc/mismatch.md \
	    --about "Five fixed-seed mismatch samples at tt from start codes 0 and 10. The LNA core is its extracted layout (make extract); the other blocks are schematics."

clean:
	rm -rf build

SHELL := /bin/bash
PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all top venv gmid rtl test pytest signoff clean

all: top

top: venv gmid rtl
	signoff sim signoff/blaze_rx.toml top --corner tt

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

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# bash's time prints each configuration's CPU time (its processes and their children) after its run.
signoff: venv gmid rtl
	@status=0; for config in $(CONFIGS); do \
	    TIMEFORMAT="cpu time of $$config: %U s user, %S s system, %R s elapsed"; \
	    time signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

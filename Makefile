PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout tests test signoff plots clean

all: plots

rtl: build/rtl/curwake_seq.vvp

build/rtl/curwake_seq.vvp: rtl/curwake_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s curwake_seq -o $@ $<

layout: build/layout/curwake_integrator1.gds

build/layout/curwake_integrator1.gds: layout/curwake_integrator1.py
	$(PYTHON_EXE) $<

tests: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: tests signoff

plots: rtl
	signoff sim signoff/curwake.toml sine --corner tt
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

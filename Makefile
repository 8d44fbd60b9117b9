PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl tests test signoff plots dac junction clean

all: plots

rtl: build/rtl/curwake_seq.vvp

build/rtl/curwake_seq.vvp: rtl/curwake_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s curwake_seq -o $@ $<

tests: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: tests signoff

plots: rtl
	signoff sim signoff/curwake.toml sine --corner tt
	$(PYTHON) doc/plots.py

dac:
	signoff sim signoff/curwake.toml dac --corner tt --samples 20

junction:
	signoff sim signoff/curwake.toml junction --corner ff_hot

clean:
	rm -rf build

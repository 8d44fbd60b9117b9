PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout flow tests test signoff plots sines sine-levels records overload crossings model-records noise-records noise-table dac junction clean

all: plots

rtl: build/rtl/curwake_seq.vvp

build/rtl/curwake_seq.vvp: rtl/curwake_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s curwake_seq -o $@ $<

BLOCKS := integrator1 integrator2 comparator retime levelshift input_cap header dac_cell bias
layout: $(BLOCKS:%=build/layout/curwake_%.gds)

build/layout/curwake_%.gds: layout/curwake_%.py layout/devices.py
	$(PYTHON_EXE) $<

# the sequencer through the stock OpenROAD flow, into build/flow/
flow:
	sh flow/run.sh

tests: rtl layout
	$(PYTHON) -m pytest -q tests

# the whole macro's run is the longest, so the block configurations run beside it and their
# lines come between its own
signoff: rtl layout
	@status=0; \
	signoff run signoff/curwake.toml & whole=$$!; \
	for config in $(filter-out signoff/curwake.toml,$(CONFIGS)); do signoff run $$config || status=1; done; \
	wait $$whole || status=1; exit $$status

test: tests signoff

plots: rtl
	signoff sim signoff/curwake.toml sine --corner tt
	$(PYTHON) doc/plots.py

# the sine bench at the extreme corners, once, outside CI
sines: rtl layout
	mkdir -p build/records
	signoff sim signoff/curwake.toml sine --corner ss_cold,ff_hot --at cpin=2p -j 2 --out build/records/sines \
	    > build/records/sines.txt 2>&1
	grep -E '^(row|sine )' build/records/sines.txt

# the sine bench at tt at -6 and -1 dBFS, once, outside CI
sine-levels: rtl layout
	mkdir -p build/records
	signoff sim signoff/curwake.toml sine --corner tt --at level=0.25059,0.44557 --at cpin=2p \
	    -j 2 --out build/records/sine_levels > build/records/sine_levels.txt 2>&1
	grep -E '^(row|sine )' build/records/sine_levels.txt

# the rows of benches/curwake_records.toml, which do not fit CI: the noisy sine, the chopped
# noise check and the overload bench at tt, the starts bench at every corner, and the sine and
# starts benches from the low end of the source range (0.1 pF per pin) at tt, once, outside CI
records: rtl layout
	mkdir -p build/records
	@status=0; \
	signoff sim benches/curwake_records.toml sine_noise --corner tt --out build/records/records_noise \
	    > build/records/records_noise.txt 2>&1 & noise=$$!; \
	signoff sim benches/curwake_records.toml starts --corner tt,ss_cold,ff_hot -j 3 \
	    --out build/records/records_starts > build/records/records_starts.txt 2>&1 & starts=$$!; \
	signoff sim benches/curwake_records.toml sine starts --corner tt --at cpin=0.1p -j 2 \
	    --out build/records/records_low > build/records/records_low.txt 2>&1 & low=$$!; \
	signoff sim benches/curwake_records.toml int1_chopped overload --corner tt -j 2 \
	    --out build/records/records_short > build/records/records_short.txt 2>&1 & short=$$!; \
	wait $$noise || status=1; wait $$starts || status=1; wait $$low || status=1; wait $$short || status=1; \
	grep -E '^(row|sine_noise |starts |sine |int1_chopped |overload )' build/records/records_noise.txt \
	    build/records/records_starts.txt build/records/records_low.txt build/records/records_short.txt; \
	exit $$status

# the overload bench at the extreme corners, once, outside CI
overload: rtl layout
	mkdir -p build/records
	signoff sim benches/curwake_records.toml overload --corner ss_cold,ff_hot -j 2 --out build/records/overload \
	    > build/records/overload.txt 2>&1
	grep -E '^(row|overload )' build/records/overload.txt

# each block's shortest bench at the crossings of the ranges, once, outside CI
CROSSINGS := ss_cold ff_hot_low ss_cold_low_rc ff_hot_high_rc sf_low fs_high
CROSSING_BENCHES := startup pdown integrator stability comparator wake

crossings: rtl layout
	mkdir -p build/records
	for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
	        --out build/records/crossings_$$corner > build/records/crossings_$$corner.txt 2>&1; \
	    grep -E "^(row|[a-z]+ $$corner)" build/records/crossings_$$corner.txt; \
	done

# the model's longer records from each corner's block simulations, once, outside CI
MODEL_CORNERS := tt ss_cold ff_hot

model-records: rtl layout
	mkdir -p build/records
	@status=0; for corner in $(MODEL_CORNERS); do \
	    rm -rf build/records/model_$$corner; \
	    signoff sim signoff/curwake.toml model --corner $$corner --out build/records/model_$$corner \
	        > build/records/model_$$corner.txt 2>&1 || status=1; \
	    grep -E "^(row|model $$corner)" build/records/model_$$corner.txt; \
	done; \
	$(PYTHON) model/records.py $(foreach corner,$(MODEL_CORNERS),$(corner)=build/records/model_$(corner)) \
	    --text build/records/model_records.txt --plots doc || status=1; \
	exit $$status

# the sine bench with integrator 1's noise at three seeds at tt and one seed at the extreme
# corners, once, outside CI
noise-records: rtl layout
	mkdir -p build/records
	@status=0; \
	signoff sim benches/curwake_records.toml sine_noise --corner tt --at noise_seed=1,2,3 -j 3 \
	    --out build/records/noise_tt > build/records/noise_tt.txt 2>&1 & seeds=$$!; \
	signoff sim benches/curwake_records.toml sine_noise --corner ss_cold,ff_hot -j 2 \
	    --out build/records/noise_corners > build/records/noise_corners.txt 2>&1 & corners=$$!; \
	wait $$seeds || status=1; wait $$corners || status=1; \
	grep -E '^(row|sine_noise )' build/records/noise_tt.txt build/records/noise_corners.txt; \
	exit $$status

# integrator 1's noise by device from .noise on the schematic, which keeps the device names
NOISE_TABLE_CORNERS := tt ss_cold

noise-table: rtl
	mkdir -p build/records
	@status=0; echo "From signoff sim int1_noise --schematic on commit $$(git rev-parse --short HEAD)" \
	    > build/records/noise_table.txt; \
	for corner in $(NOISE_TABLE_CORNERS); do \
	    signoff sim signoff/curwake.toml int1_noise --corner $$corner --schematic --samples 0 \
	        --out build/records/noise_table_$$corner > build/records/noise_table_$$corner.txt 2>&1 || status=1; \
	    echo >> build/records/noise_table.txt; \
	    cat build/records/noise_table_$$corner/spec/int1_noise/$$corner/noise_table.txt \
	        >> build/records/noise_table.txt || status=1; \
	done; \
	cat build/records/noise_table.txt; \
	exit $$status

dac:
	signoff sim signoff/curwake.toml dac --corner tt --samples 20

junction:
	signoff sim signoff/curwake.toml junction --corner ff_hot

clean:
	rm -rf build

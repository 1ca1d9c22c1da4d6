CONFIG := signoff/gosmet.toml
CONFIGS := signoff/gosmet.toml signoff/gosmet_core.toml
CROSSINGS := benches/crossings.toml
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORNER ?= tt
JOBS ?= 8

CROSSING_CORNERS := slow_cold,fast_hot,ss_cold_1v98,ff_hot_1v62,ss_lowpass,ff_highpass,sf_cold_1v62,fs_hot_1v62,sf_hot_1v98,fs_cold_1v98
BLOCK_BENCHES := stability comparator trimcap
# these read device operating points by name, which the extracted blocks renumber
SCHEMATIC_BENCHES := bias vtoi
# series-resistor cancellation is strongest where the passives are high and the devices fast
LINEARITY_CROSSINGS := ff_highpass
# a real power-up, a return from out of range and a reset pulse, at every crossing as at the three corners
RECOVERY_BENCHES := powerup overload reset_pulse

.PHONY: main test unit layout picture plots signoff bench trim-constants split crossings mismatch overload-low recovery-samples records compare-runs clean

# frequency against VIN at typical, on transistors
main:
	signoff sim $(CONFIG) linearity --corner tt

test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# the drawn core and blocks, built and never committed
BLOCKS := bias ota mirror

layout: build/layout/gosmet_core.gds $(BLOCKS:%=build/layout/gosmet_%.gds)

build/layout/gosmet_core.gds: layout/*.py circuits/core.spice circuits/comparator.spice circuits/trimcap.spice
	$(LAYOUT_PYTHON) layout/core.py $@

$(BLOCKS:%=build/layout/gosmet_%.gds): build/layout/gosmet_%.gds: layout/*.py circuits/%.spice
	$(LAYOUT_PYTHON) layout/blocks.py gosmet_$* $@

# the committed picture of the drawn core
picture: layout
	$(LAYOUT_PYTHON) layout/picture.py build/layout/gosmet_core.gds doc/layout.png 900

# the datasheet's plots from the runs that made its figures
RUN ?= build/comparison/candidate/gosmet_linearity
POPULATION ?= build/comparison/candidate/gosmet_model_trim
plots:
	$(PYTHON) -m gosmet.plots $(RUN)/spec $(POPULATION)/spec doc

# the open items first, then every configuration whole; only SIGNOFF PASS on a last line is signed off
# The configurations run side by side, each into its own log, which is printed once both have ended.
signoff:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@mkdir -p build
	@status=0; pids=""; \
	for config in $(CONFIGS); do signoff run $$config > build/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).log; done; exit $$status

# one bench at one corner: make bench BENCH=comparator CORNER=tt
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(filter $(BENCH),$(SCHEMATIC_BENCHES)),--schematic)

# trim constants from the typical part, copied from the characterization run
trim-constants:
	signoff sim $(CONFIG) characterize --corner tt --out build/characterize
	cp build/characterize/spec/characterize/tt/trim_constants.json gosmet/trim_constants.json

# full-scale period from 1.62 to 1.98 V, split into ramps and turns
split:
	signoff sim $(CONFIG) split --corner $(CORNER) --out build/split

# RECORDS OUTSIDE CI
# doc/crossings.md and doc/mismatch.md are written from these runs by gosmet/records.py

crossings:
	signoff sim $(CROSSINGS) $(BLOCK_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings
	signoff sim $(CROSSINGS) $(SCHEMATIC_BENCHES) --schematic --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings_schematic
	signoff sim $(CROSSINGS) linearity --corner $(LINEARITY_CROSSINGS) -j $(JOBS) --out build/crossings_linearity
	signoff sim $(CROSSINGS) $(RECOVERY_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings_recovery
	$(PYTHON) -m gosmet.records crossings build/crossings build/crossings_schematic build/crossings_linearity build/crossings_recovery > doc/crossings.md

mismatch: layout
	signoff sim $(CONFIG) function --corner tt --samples 30 -j $(JOBS) --out build/mm/function
	signoff sim $(CONFIG) linearity --corner tt --samples 30 -j $(JOBS) --out build/mm/linearity
	signoff sim $(CONFIG) comparator --corner tt --samples 30 -j $(JOBS) --out build/mm/blocks
	signoff sim $(CONFIG) vtoi --schematic --corner tt --samples 30 -j $(JOBS) --out build/mm/vtoi
	$(PYTHON) -m gosmet.records mismatch build/mm/function build/mm/linearity build/mm/blocks build/mm/vtoi > doc/mismatch.md

# return to 0.05 V from 0 V and from 0.7 V, which the overload row holds at 0.6 V only
overload-low: layout
	signoff sim $(CONFIG) overload --at vin=0.05 --corner tt,slow_cold,fast_hot -j $(JOBS) --out build/overload_low

# the power-up and overload rows on ten mismatch samples, at the corners where the return from 0 V is slowest,
# and the reset pulse on twenty, at the cold corners where its arm source is weakest
RECOVERY_SAMPLE_CORNERS := tt,fast_hot,ss_lowpass
PULSE_SAMPLE_CORNERS := tt,slow_cold,ss_cold_1v98,sf_cold_1v62
recovery-samples: layout
	signoff sim benches/recovery_samples.toml overload powerup --corner $(RECOVERY_SAMPLE_CORNERS) --samples 10 -j $(JOBS) --out build/recovery_samples
	signoff sim benches/recovery_samples.toml reset_pulse --corner $(PULSE_SAMPLE_CORNERS) --samples 20 -j $(JOBS) --out build/pulse_samples


# CI's run settings against the long runs that they replaced, every row's bench at its own corners and
# samples, with the CPU time of each; gosmet/comparison.py prints the table into build/comparison/table.md
compare-runs: layout
	$(PYTHON) -m gosmet.comparison --jobs $(JOBS) --out build/comparison

clean:
	rm -rf build tests/cases/*.raw

CONFIG := signoff/gosmet.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: main test unit signoff bench trim-constants clean

# frequency against VIN at typical, on transistors
main:
	signoff sim $(CONFIG) linearity --corner tt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# the open items first, then the whole sign-off; only SIGNOFF PASS on its last line is signed off
signoff:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	signoff run $(CONFIG)

# one bench at one corner: make bench BENCH=comparator CORNER=tt
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# trim constants from the typical part, copied from the characterization run
trim-constants:
	signoff sim $(CONFIG) characterize --corner tt
	cp build/signoff/gosmet.sim.characterize/spec/characterize/tt/trim_constants.json gosmet/trim_constants.json

clean:
	rm -rf build tests/cases/*.raw

CONFIG := signoff/modulator.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: all build test check modulator budget plots signoff ci clean

all: build

build:
	$(PYTHON) -m compileall -q scripts tests
	signoff validate $(CONFIG)

test: build
	$(PYTHON) -m pytest -q

# Design-review cases: the pair sequence of both resonators and of the clock
# generator. A run that fails is a miss, which passes only while signoff/pending
# lists it as check_BENCH_CORNER; a listed miss that passes fails, so that its
# row is removed.
CHECKS := resonator1_ring:tt resonator2_ring:tt clock_gen_start:ss_cold clock_gen_start:ff_hot

check: build
	@status=0; for run in $(CHECKS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; key=check_$${bench}_$${corner}; \
	  if signoff sim $(CONFIG) $$bench --corner $$corner --out build/check/$$bench-$$corner; then \
	    if grep -q "^$$key " signoff/pending; then echo "check: $$key passes, remove its row from signoff/pending"; status=1; fi; \
	  elif grep -q "^$$key " signoff/pending; then echo "check: $$key failed, a listed miss in signoff/pending"; \
	  else echo "check: $$key failed"; status=1; fi; \
	done; exit $$status

modulator: build
	signoff sim $(CONFIG) modulator --corner $(CORNER)

budget:
	$(PYTHON) scripts/budget.py --netlist blocks/resonator1.spice --netlist blocks/resonator2.spice --netlist blocks/summer.spice

plots:
	$(PYTHON) scripts/plot_ntf.py

signoff: build
	signoff run $(CONFIG)

# the checks run beside the sign-off, whose verdict is printed last
ci: test
	mkdir -p build
	$(MAKE) check > build/check.log 2>&1 & checking=$$!; \
	$(MAKE) signoff > build/signoff.log 2>&1; verdict=$$?; \
	wait $$checking; checked=$$?; \
	cat build/check.log build/signoff.log; \
	if [ $$checked -ne 0 ]; then echo "make check failed"; exit 1; fi; \
	exit $$verdict

clean:
	rm -rf build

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

# design-review cases: the pair sequence of both resonators and of the clock generator
check: build
	signoff sim $(CONFIG) resonator1_ring resonator2_ring --corner tt -j 2 --out build/check/ring
	signoff sim $(CONFIG) clock_gen_start --corner ss_cold,ff_hot -j 2 --out build/check/start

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

CONFIG := signoff/modulator.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: all build test check modulator budget signoff ci clean

all: build

build:
	$(PYTHON) -m compileall -q scripts tests
	signoff validate $(CONFIG)

test: build
	$(PYTHON) -m pytest -q

# design-review cases: the pair sequence of both resonators and of the clock generator
check: build
	signoff sim $(CONFIG) resonator1_ring --corner tt
	signoff sim $(CONFIG) resonator2_ring --corner tt
	signoff sim $(CONFIG) clock_gen_start --corner ss_cold
	signoff sim $(CONFIG) clock_gen_start --corner ff_hot

modulator: build
	signoff sim $(CONFIG) modulator --corner $(CORNER)

budget:
	$(PYTHON) scripts/budget.py --netlist blocks/resonator1.spice --netlist blocks/resonator2.spice --netlist blocks/summer.spice

signoff: build
	signoff run $(CONFIG)

ci: test check signoff

clean:
	rm -rf build

CONFIG := signoff/modulator.toml
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))
PYTHON ?= python3
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all build layout layout_png test check modulator decimator decimator_flow budget plots resonator1_plots model_plots signoff ci solver crossed clean

all: build

build: layout
	$(PYTHON) -m compileall -q scripts tests
	for name in $(CONFIGS); do signoff validate signoff/$$name.toml || exit 1; done

# drawn cells, from the kit's PCells
layout: build/gds/ota1.gds build/gds/resonator1.gds build/schematic/bootstrap_switch.spice

# The kit's PCell library writes its preprocessed modules under the temporary
# folder and deletes them, so two builds at once (the fault copies) each get
# their own folder.
build/gds/ota1.gds build/gds/resonator1.gds &: layout/resonator1.py
	@mkdir -p build/gds build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/resonator1.py

# The bootstrap switches drawn in resonator1 take their wiring from the
# extraction, so the LVS of resonator1 reads the cell without its wire
# estimates.
build/schematic/bootstrap_switch.spice: cells/bootstrap_switch.spice
	@mkdir -p build/schematic
	sed '/^cw_/d' $< > $@

layout_png: layout
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/gds/ota1.gds doc/ota1_layout.png
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/gds/resonator1.gds doc/resonator1_layout.png --width 600

test: build
	$(PYTHON) -m pytest -q

# Design-review cases: the pair sequence of both resonators and of the clock
# generator, run at once. A run that fails is a miss, which passes only while
# signoff/pending lists it as check_BENCH_CORNER; a listed miss that passes
# fails, so that its row is removed.
CHECKS := resonator1_ring:tt resonator2_ring:tt clock_gen_start:ss_cold clock_gen_start:ff_hot

check: build
	@mkdir -p build/check; \
	for run in $(CHECKS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  ( signoff sim $(CONFIG) $$bench --corner $$corner --out build/check/$$bench-$$corner \
	      > build/check/$$bench-$$corner.log 2>&1; echo $$? > build/check/$$bench-$$corner.status ) & \
	done; wait; \
	status=0; for run in $(CHECKS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; key=check_$${bench}_$${corner}; \
	  cat build/check/$$bench-$$corner.log; \
	  if [ "$$(cat build/check/$$bench-$$corner.status)" = 0 ]; then \
	    if grep -q "^$$key " signoff/pending; then echo "check: $$key passes, remove its row from signoff/pending"; status=1; fi; \
	  elif grep -q "^$$key " signoff/pending; then echo "check: $$key failed, a listed miss in signoff/pending"; \
	  else echo "check: $$key failed"; status=1; fi; \
	done; exit $$status

modulator: build
	signoff sim $(CONFIG) modulator --corner $(CORNER)

# decimation filter logic: the reset and self-checking testbenches, then
# the OpenROAD flow on its own, because it takes minutes
decimator: build
	signoff sim $(CONFIG) decimator_reset --corner tt --out build/decimator/reset
	signoff sim $(CONFIG) decimator_bench --corner tt --out build/decimator/bench

decimator_flow: build
	signoff sim $(CONFIG) decimator_flow --corner tt --out build/decimator/flow

budget:
	$(PYTHON) scripts/budget.py --netlist blocks/resonator1.spice --netlist blocks/resonator2.spice --netlist blocks/summer.spice

plots:
	$(PYTHON) scripts/plot_ntf.py

# step response and loop gain of the drawn resonator1 at tt, for the datasheet
resonator1_plots: build
	signoff sim $(CONFIG) resonator1_step --corner tt --out build/plots/step
	signoff sim $(CONFIG) resonator1_loop --corner tt --out build/plots/loop
	$(PYTHON) scripts/plot_resonator1.py build/plots/step/spec/resonator1_step/tt/step.txt \
	  build/plots/loop/spec/resonator1_loop/tt/loop_gain.txt --label "tt, resonator1 extracted"

# Model spectrum and amplitude sweep from the parameters that a model testbench
# run wrote, for example MODEL_PARAMETERS=build/model-tt/spec/model/tt/parameters/parameters.txt
MODEL_RUN ?= $(CORNER)
model_plots:
	@test -n "$(MODEL_PARAMETERS)" || { echo "model_plots: give MODEL_PARAMETERS=FILE"; exit 1; }
	$(PYTHON) scripts/plot_model.py $(MODEL_PARAMETERS) --run "$(MODEL_RUN)"

signoff: build
	status=0; for name in $(CONFIGS); do signoff run signoff/$$name.toml || status=1; done; exit $$status

# Every configuration and the checks run at once, and each log is printed
# whole, the whole-modulator verdict last.
ci: test
	@mkdir -p build/logs; started=$$(date +%s); \
	$(MAKE) --no-print-directory check > build/logs/check.log 2>&1 & checking=$$!; \
	pids=""; for name in $(CONFIGS); do \
	  signoff run signoff/$$name.toml > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	wait $$checking; checked=$$?; \
	cat build/logs/check.log; \
	for name in $(filter-out modulator,$(CONFIGS)) modulator; do cat build/logs/signoff-$$name.log; done; \
	echo "sign-off wall time: $$(( $$(date +%s) - started )) s"; \
	if [ $$checked -ne 0 ]; then echo "make check failed"; exit 1; fi; \
	exit $$status

# Solver comparison, outside CI: the whole run at reltol 1e-3 at every corner
# against the 1e-4 bits of the last sign-off run, and one 1e-4 run with the
# sparse solver in place of KLU at the slowest corner. Their time-outs are
# tripled, because they share the machine with each other.
SOLVER_CORNERS := tt ss_cold ss_hot ff_hot
SPARSE_CORNER ?= ss_cold
REFERENCE ?= build/signoff/modulator/spec/modulator

solver: build
	@mkdir -p build/solver; \
	sed -e '1i patience = 3' -e 's/reltol=1e-4/reltol=1e-3/' $(CONFIG) > build/solver/modulator-reltol3.toml; \
	sed -e '1i patience = 3' -e 's/ klu"/ sparse"/' $(CONFIG) > build/solver/modulator-sparse.toml; \
	grep -q 'reltol=1e-3' build/solver/modulator-reltol3.toml && grep -q ' sparse"' build/solver/modulator-sparse.toml || exit 1; \
	for corner in $(SOLVER_CORNERS); do \
	  signoff sim build/solver/modulator-reltol3.toml modulator --corner $$corner --out build/solver/reltol3-$$corner \
	    > build/solver/reltol3-$$corner.log 2>&1 & \
	done; \
	signoff sim build/solver/modulator-sparse.toml modulator --corner $(SPARSE_CORNER) --out build/solver/sparse-$(SPARSE_CORNER) \
	  > build/solver/sparse-$(SPARSE_CORNER).log 2>&1 & \
	wait; status=0; \
	for corner in $(SOLVER_CORNERS); do \
	  echo "reltol 1e-3 at $$corner"; tail -n 30 build/solver/reltol3-$$corner.log; \
	  $(PYTHON) scripts/compare_bits.py $(REFERENCE)/$$corner/bits.txt build/solver/reltol3-$$corner/spec/modulator/$$corner/bits.txt || status=1; \
	done; \
	echo "sparse at $(SPARSE_CORNER)"; tail -n 30 build/solver/sparse-$(SPARSE_CORNER).log; \
	$(PYTHON) scripts/compare_bits.py $(REFERENCE)/$(SPARSE_CORNER)/bits.txt build/solver/sparse-$(SPARSE_CORNER)/spec/modulator/$(SPARSE_CORNER)/bits.txt || status=1; \
	exit $$status

# Crossed corners, outside CI: every block testbench once at each corner that
# scripts/crossed.py lists, two runs at a time, then the table. A run that
# does not finish, a missed row or a failed testbench check fails the target.
# CROSSED_BENCHES and CROSSED_CORNERS narrow a rerun (the locked corners are
# in the same configuration).
CROSSED_BENCHES ?= $(shell $(PYTHON) scripts/crossed.py benches)
CROSSED_CORNERS ?= $(shell $(PYTHON) scripts/crossed.py corners)

crossed: build
	@mkdir -p build/crossed; \
	$(PYTHON) scripts/crossed.py config build/crossed/modulator.toml && signoff validate build/crossed/modulator.toml || exit 1; \
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  rm -rf build/crossed/$$bench-$$corner build/crossed/$$bench-$$corner.log build/crossed/$$bench-$$corner.status; \
	  echo $$bench $$corner; \
	done; done | xargs -P 2 -L 1 sh -c \
	  'signoff sim build/crossed/modulator.toml $$0 --corner $$1 --samples 0 -j 1 --out build/crossed/$$0-$$1 \
	     > build/crossed/$$0-$$1.log 2>&1; echo $$? > build/crossed/$$0-$$1.status'; \
	$(PYTHON) scripts/crossed.py table build/crossed --benches $(CROSSED_BENCHES) --corners $(CROSSED_CORNERS) \
	  > build/crossed/table.md; status=$$?; cat build/crossed/table.md; exit $$status

clean:
	rm -rf build

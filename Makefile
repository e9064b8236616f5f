CORNER ?= tt
PYTHON ?= python3
export CORNER

.PHONY: all loop-model test check signoff pending bench-dco bench-tdc bench-tdc-mismatch \
        bench-tdc-mismatch-30 bench-clocking bench-monitor bench-loop bench-loop-wire2 bench-model tables logic-bench logic-reset \
        bench-times crossings wire-table plots coarse-settle bench-isf bench-power bench-power-transistors bench-flow logic-bench-icarus spur-plot lockstep cells clean

all: loop-model

# COLD STARTS ON THE MODELS
loop-model:
	bash tb/run_logic.sh --starts

logic-bench:
	bash tb/run_logic.sh

logic-bench-icarus:
	bash tb/run_logic_icarus.sh

# Old against new modules on random inputs, a million cycles each
LOCKSTEP_CYCLES ?= 1000000
lockstep:
	for module in filter phase_detector sequencer; do \
	  bash tb/run_lockstep.sh $$module $(LOCKSTEP_CYCLES) 1 || exit 1; done
	bash tb/run_lockstep.sh monitor $(LOCKSTEP_CYCLES) 1 d6ca439

# Fractional spur with and without dither, records and plot (doc/dither_spur.png)
spur-plot:
	bash tb/run_logic.sh --spur build/spur
	$(PYTHON) doc/spur_plot.py build/spur

logic-reset:
	bash tb/run_reset_test.sh

# BLOCK BENCHES
bench-dco:
	$(PYTHON) benches/dco.py

bench-tdc:
	$(PYTHON) benches/tdc.py

bench-tdc-mismatch:
	$(PYTHON) benches/tdc_mismatch.py

bench-tdc-mismatch-30:
	$(PYTHON) benches/tdc_mismatch.py --seeds 30

bench-clocking:
	$(PYTHON) benches/clocking.py

bench-monitor:
	$(PYTHON) benches/monitor.py

crossings:
	$(PYTHON) benches/crossings.py $(if $(BENCHES),--benches $(BENCHES))

bench-loop:
	$(PYTHON) benches/loop.py

bench-loop-wire2:
	for corner in tt ss ff; do CORNER=$$corner WIRE_SCALE=2 $(PYTHON) benches/loop.py || exit 1; done

bench-model:
	$(PYTHON) benches/model.py

bench-flow:
	$(PYTHON) benches/flow.py

# Mapped cells and flip-flops of each module, hierarchy kept
cells:
	bash flow/module_cells.sh

bench-power:
	$(PYTHON) benches/power.py

bench-power-transistors:
	$(PYTHON) benches/power.py --transistors

bench-isf:
	$(PYTHON) benches/isf.py

coarse-settle:
	$(PYTHON) benches/coarse_settle.py

# MODEL TABLES
tables:
	$(PYTHON) benches/model.py --tables

# TESTS AND SIGN-OFF
test:
	@failed=0; passed=0; \
	for t in tests/test_*.py; do echo "== $$t"; \
	  if $(PYTHON) $$t; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; done; \
	for t in tb/run_unit_test.sh tests/loop_measure/run.sh tb/run_reset_test.sh; do echo "== $$t"; \
	  if bash $$t; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; done; \
	echo "== tb/cosim/check_cosim.py"; \
	if bash tb/cosim/build_cosim.sh && $(PYTHON) tb/cosim/check_cosim.py; then \
	  passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	echo "tests: $$passed passed, $$failed failed"; test $$failed -eq 0

signoff:
	signoff run signoff/notoru.toml

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

check: loop-model test signoff pending

# Each bench's own seconds in the last sign-off run; SINCE (epoch seconds) marks older logs
bench-times:
	$(PYTHON) benches/times.py $(if $(SINCE),--since $(SINCE))

# Wire-doubling table of the datasheet from the last sign-off run's logs; RUN names that run
wire-table:
	$(PYTHON) doc/wire_table.py --run "$(RUN)"

plots:
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/plots.py phase-noise

clean:
	rm -rf build

CORNER ?= tt
PYTHON ?= python3
export CORNER

.PHONY: all loop-model test check signoff pending bench-dco bench-tdc bench-tdc-mismatch \
        bench-tdc-mismatch-30 bench-clocking bench-monitor bench-loop logic-reset plots clean

all: loop-model

# BEHAVIOURAL LOOP
loop-model:
	bash tb/run_loop.sh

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

bench-loop:
	$(PYTHON) benches/loop.py

# TESTS AND SIGN-OFF
test:
	@failed=0; \
	for t in tests/test_*.py; do echo "== $$t"; $(PYTHON) $$t || failed=$$((failed + 1)); done; \
	for t in tb/run_unit_test.sh tests/loop_measure/run.sh tb/run_reset_test.sh; do \
	  echo "== $$t"; bash $$t || failed=$$((failed + 1)); done; \
	echo "== tb/cosim/check_cosim.py"; \
	{ bash tb/cosim/build_cosim.sh && $(PYTHON) tb/cosim/check_cosim.py; } || failed=$$((failed + 1)); \
	echo "test groups failed: $$failed"; test $$failed -eq 0

signoff:
	signoff run signoff/notoru.toml

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

check: loop-model test signoff pending

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

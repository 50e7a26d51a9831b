CONFIG := signoff/clupas.toml
CORNERS := tt ss_hot ss_cold ff_cold
CHAIN_BENCHES := sparam noise stability amp_stability steps startup
PYTHON ?= python3
SIM := signoff sim $(CONFIG)

.PHONY: all chain design sizes cores test signoff clean

all: chain

# CHAIN AT TYPICAL
# each bench at tt, then the rows that signoff printed for it, in one table
chain:
	@set -e; for bench in $(CHAIN_BENCHES); do $(SIM) $$bench --corner tt; done
	@mkdir -p build
	@{ echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; \
	   echo "|---|---|---|---|---|---|---|---|"; \
	   for bench in $(CHAIN_BENCHES); do \
	     tail -n +3 build/signoff/clupas.sim.$$bench/spec/table.md; done; } > build/results.md
	@echo; cat build/results.md

# DESIGN BENCHES
# the switch and the front end at every corner, read by the synthesis and its tests
design:
	@set -e; for corner in $(CORNERS); do \
	  $(SIM) switch --corner $$corner; \
	  $(SIM) frontend --corner $$corner; \
	  $(SIM) core --corner $$corner; done

# SYNTHESIS
sizes: design
	$(PYTHON) -m clupas.lattice optimise --out clupas/lattice_sizes.json
	$(PYTHON) -m clupas.cores

cores:
	$(PYTHON) -m clupas.cores

# TESTS
test: design
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build/signoff build/design build/results.md

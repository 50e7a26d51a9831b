CONFIG := signoff/clupas.toml
CORNERS := tt ss_hot ss_cold ff_cold
CROSSINGS := ff_hot_lv ss_hot_plow
CHAIN_BENCHES := sparam noise stability amp_stability steps startup
SIM := signoff sim $(CONFIG)

# PYTHON ENVIRONMENT
# post scripts run as python3 from PATH, so the environment goes first on it
VENV := build/venv
BASE_PYTHON := $(shell command -v python3.11 || command -v python3)
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLBACKEND := Agg

.PHONY: all chain design sizes cores test signoff clean

all: chain

$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# CHAIN AT TYPICAL
# each bench at tt, then the rows that signoff printed for it, in one table; a missed row
# (exit 1) is a result, while a bench that can't run or a row left unmeasured fails
chain: $(VENV)/installed
	@status=0; for bench in $(CHAIN_BENCHES); do \
	  $(SIM) $$bench --corner tt || { code=$$?; [ $$code -eq 1 ] || status=$$code; }; done; \
	{ echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; \
	  echo "|---|---|---|---|---|---|---|---|"; \
	  for bench in $(CHAIN_BENCHES); do \
	    tail -n +3 build/signoff/clupas.sim.$$bench/spec/table.md || status=2; done; } > build/results.md; \
	echo; cat build/results.md; \
	if grep -q "not measured" build/results.md; then echo "chain: a row was not measured" >&2; status=2; fi; \
	exit $$status

# DESIGN BENCHES AND SYNTHESIS
# lat180 is sized between the simulated amplifiers, at the corners and at the two crossings
# where the front end's gain is lowest, then the pair into the simulated front end; the
# corners run one after another because signoff sim takes one at a time
design: $(VENV)/installed
	@set -e; for corner in $(CORNERS); do \
	  $(SIM) switch --corner $$corner; \
	  $(SIM) amp_stability --corner $$corner; done; \
	for corner in $(CROSSINGS); do \
	  signoff sim design/crossings.toml switch --corner $$corner; \
	  signoff sim design/crossings.toml amp_stability --corner $$corner; done

sizes: design
	$(PYTHON) -m clupas.lattice size180
	$(PYTHON) -m clupas.cores
	@set -e; for corner in $(CORNERS); do $(SIM) frontend --corner $$corner; done
	$(PYTHON) -m clupas.lattice pair
	$(PYTHON) -m clupas.cores
	@set -e; for corner in $(CORNERS); do $(SIM) core --corner $$corner; done

cores: $(VENV)/installed
	$(PYTHON) -m clupas.cores

# TESTS
test: $(VENV)/installed
	$(PYTHON) -m pytest -q

signoff: $(VENV)/installed
	signoff run $(CONFIG)

clean:
	rm -rf build/signoff build/design build/results.md

CONFIG := signoff/clupas.toml
CORNERS := tt ss_hot ss_cold ff_cold
CHAIN_BENCHES := sparam noise stability amp_stability steps startup
SIM := signoff sim $(CONFIG)

# PYTHON ENVIRONMENT
# post scripts run as python3 from PATH, so the environment goes first on it
VENV := build/venv
BASE_PYTHON := $(shell command -v python3.11 || command -v python3)
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLBACKEND := Agg

.PHONY: all chain design sizes cores layout images test signoff clean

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
# lat180 is sized between the simulated amplifiers, then the pair into the simulated
# front end; the corners run one after another because signoff sim takes one at a time
design: $(VENV)/installed
	@set -e; for corner in $(CORNERS); do \
	  $(SIM) switch --corner $$corner; \
	  $(SIM) amp_stability --corner $$corner; done

sizes: design
	$(PYTHON) -m clupas.lattice size180
	$(PYTHON) -m clupas.cores
	@set -e; for corner in $(CORNERS); do $(SIM) frontend --corner $$corner; done
	$(PYTHON) -m clupas.lattice pair
	$(PYTHON) -m clupas.cores
	@set -e; for corner in $(CORNERS); do $(SIM) core --corner $$corner; done

cores: $(VENV)/installed
	$(PYTHON) -m clupas.cores

# LAYOUT
# each core drawn by Magic in batch from the sizes file, then the strap estimates
LAYOUT_CELLS := lat180 lat90 lat45
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RENDER_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: $(VENV)/installed
	$(PYTHON) -m clupas.layout script $(LAYOUT_CELLS)
	@set -e; for cell in $(LAYOUT_CELLS); do \
	  log=build/layout/$${cell}_core.log; \
	  $(MAGIC) build/layout/$${cell}_core.tcl < /dev/null > $$log 2>&1 || true; \
	  if ! grep -q "^DRAWN $${cell}_core" $$log || [ ! -s build/layout/$${cell}_core/$${cell}_core.gds ]; then \
	    tail -n 20 $$log; echo "layout: $$cell was not drawn" >&2; exit 1; fi; done
	$(PYTHON) -m clupas.layout straps $(LAYOUT_CELLS)

# small pictures for the notes, from the built layout
images: layout
	@set -e; for cell in $(LAYOUT_CELLS); do \
	  $(RENDER_PYTHON) layout/render.py build/layout/$${cell}_core/$${cell}_core.gds doc/layout_$${cell}_core.png; done

# TESTS
test: $(VENV)/installed
	$(PYTHON) -m pytest -q

signoff: $(VENV)/installed
	signoff run $(CONFIG)

clean:
	rm -rf build/signoff build/design build/layout build/results.md

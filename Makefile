CONFIG := signoff/clupas.toml
CORNERS := tt ss_hot ss_cold ff_cold
CROSSINGS := ff_hot_lv ss_hot_plow
CHAIN_BENCHES := sparam noise stability amp_stability steps startup
SIM := signoff sim $(CONFIG)

# corners the specification's ranges allow beside CI's, run outside CI
CROSSING_CONFIG := design/crossings.toml
CROSSINGS := ff_hot_lv ss_hot_plow ss_cold_plow ff_hot_phigh ff_cold_phigh
CROSSING_BENCHES := amp_stability lna isamp frontend switch core startup sparam noise steps
CROSSING_SIM := signoff sim $(CROSSING_CONFIG)

# PYTHON ENVIRONMENT
# post scripts run as python3 from PATH, so the environment goes first on it
VENV := build/venv
BASE_PYTHON := $(shell command -v python3.11 || command -v python3)
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLBACKEND := Agg

.PHONY: all chain design pair-inputs sizes sizes-check cores drawn crossings layout images plots model-blocks split coil-q sweep yield test signoff clean

all: chain

$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# CHAIN AT TYPICAL
# each bench at tt, then the rows that signoff printed for it, in one table; a missed row
# (exit 1) is a result, while a bench that can't run or a row left unmeasured fails; the
# chain simulates the drawn cores' extraction, so the layout comes first
chain: layout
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
# lat180 is sized between the simulated amplifiers at every corner and at the two crossings
# where the front end's gain is lowest, then the pair into the simulated front end at every
# corner and crossing; the corners run one after another because signoff sim takes one at a time
design: $(VENV)/installed
	@set -e; for corner in $(CORNERS); do \
	  $(SIM) switch --corner $$corner; \
	  $(SIM) amp_stability --corner $$corner; done; \
	for corner in $(CROSSINGS); do \
	  $(CROSSING_SIM) switch --corner $$corner; \
	  $(CROSSING_SIM) amp_stability --corner $$corner; done

# the model bench's block files at CI's corners and at the crossings, one corner at a time
pair-inputs: model-blocks
	@set -e; for corner in $(CROSSINGS); do \
	  $(CROSSING_SIM) model --corner $$corner --samples 0 > /dev/null || [ $$? -eq 1 ]; done

# the pair is judged with the drawn model, fitted to the extraction of the cores before it;
# one thread for numpy, because the thread count moves the search's last digits
PAIR := OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m clupas.pair

# each synthesis rewrites its cells' records, so their straps are planned again after it
sizes: design
	$(PYTHON) -m clupas.size180
	$(PYTHON) -m clupas.layout record
	$(PYTHON) -m clupas.cores
	$(MAKE) --no-print-directory drawn pair-inputs
	$(PAIR)
	$(PYTHON) -m clupas.layout record
	$(PYTHON) -m clupas.cores
	@set -e; for corner in $(CORNERS); do $(SIM) core --corner $$corner --samples 0; done

# the pair's search from fresh block files and the committed drawn record must give the
# committed pair again (about 15 minutes on one thread)
sizes-check: pair-inputs
	$(PAIR) --check

cores: $(VENV)/installed
	$(PYTHON) -m clupas.cores

# LAYOUT
# each core drawn by Magic in batch from the sizes file, then its strap record held against
# planned_straps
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

# the drawn cores' parasitics fitted to their extraction, into the sizes file; the pair is then
# synthesised again against them
drawn: layout
	@set -e; for cell in $(LAYOUT_CELLS); do signoff extract $(CONFIG) $${cell}_core; done
	$(PYTHON) -m clupas.drawn $(foreach cell,$(LAYOUT_CELLS),build/extracted/$(cell)_core.spice)

# small pictures for the notes, from the built layout
images: layout
	@set -e; for cell in $(LAYOUT_CELLS); do \
	  $(RENDER_PYTHON) layout/render.py build/layout/$${cell}_core/$${cell}_core.gds doc/layout_$${cell}_core.png; done

# MODEL RECORDS
# the model bench leaves each corner's block files in build/model/CORNER, at every CI corner;
# the records run the model at tt and at the worst corner, and a missed row (exit 1) is a result
MODEL_CORNERS := tt ss_hot
RUN_NAME = commit $$(git rev-parse --short HEAD)

model-blocks: layout
	@set -e; for corner in $(CORNERS); do \
	  $(SIM) model --corner $$corner --samples 0 > /dev/null || [ $$? -eq 1 ]; done

# each CI corner's chain error taken apart into its causes, on the block files
split: model-blocks
	$(PYTHON) -m clupas.split

coil-q: model-blocks
	$(PYTHON) -m clupas.records coil-q --corners $(MODEL_CORNERS) --run "$(RUN_NAME)"

sweep: model-blocks
	$(PYTHON) -m clupas.records sweep --corners tt --run "$(RUN_NAME)"

yield: model-blocks
	$(PYTHON) -m clupas.records yield --corners $(MODEL_CORNERS) --run "$(RUN_NAME)"

# DATASHEET CURVES
# the chain's own benches at CI's corners with the cores drawn, then the curves from their
# run folders; each picture names the commit
# (signoff empties a bench's run folder on each run, so each corner's output is copied out)
plots: layout
	@set -e; rm -rf build/plots; for corner in $(CORNERS); do \
	  mkdir -p build/plots/$$corner; \
	  $(SIM) sparam --corner $$corner --samples 0 > /dev/null || [ $$? -eq 1 ]; \
	  cp build/signoff/clupas.sim.sparam/spec/sparam/$$corner/chain_code*.s2p build/plots/$$corner/; \
	  $(SIM) noise --corner $$corner --samples 0 > /dev/null || [ $$? -eq 1 ]; \
	  cp build/signoff/clupas.sim.noise/spec/noise/$$corner/noise_code* build/plots/$$corner/; done
	$(PYTHON) -m clupas.plots --run "$(RUN_NAME)"

# CROSSINGS
# each block's shortest bench once at CI's corners and at the crossings; a missed row
# (exit 1) is a result, and the table keeps signoff's own figures and verdicts. A bench runs
# its corners one after another in its own run folder, and up to CROSSING_JOBS benches run
# side by side.
CROSSING_JOBS ?= 4

crossings: $(VENV)/installed
	@rm -rf build/crossings; mkdir -p build/crossings
	@$(MAKE) --no-print-directory -k -j $(CROSSING_JOBS) \
	  $(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).runs); status=$$?; \
	{ echo "| Bench | Corner | Run |"; echo "|---|---|---|"; \
	  for bench in $(CROSSING_BENCHES); do cat build/crossings/$$bench.runs; done; echo; \
	  echo "| Bench | Corner | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; \
	  echo "|---|---|---|---|---|---|---|---|---|---|"; \
	  for bench in $(CROSSING_BENCHES); do cat build/crossings/$$bench.rows; done; \
	} > build/crossings.md; \
	echo "crossings: build/crossings.md"; exit $$status

build/crossings/%.runs:
	@status=0; : > build/crossings/$*.rows; : > $@.part; \
	for corner in $(CORNERS) $(CROSSINGS); do \
	  case " $(CROSSINGS) " in *" $$corner "*) name=crossings; sim="$(CROSSING_SIM)";; \
	    *) name=clupas; sim="$(SIM)";; esac; \
	  $$sim $* --corner $$corner --samples 0 > build/crossings/$*.$$corner.log 2>&1; \
	  code=$$?; table=build/signoff/$$name.sim.$*/spec/table.md; \
	  case $$code in 0) verdict="ran";; 1) verdict="ran, a row missed";; \
	    *) verdict="did not run (exit $$code)"; status=2;; esac; \
	  if [ -f $$table ] && grep -q "not measured" $$table; then \
	    verdict="did not run, a row not measured"; status=2; fi; \
	  echo "$* $$corner: $$verdict"; \
	  echo "| $* | $$corner | $$verdict |" >> $@.part; \
	  if [ $$code -le 1 ] && [ -f $$table ]; then \
	    tail -n +3 $$table | sed "s/^/| $* | $$corner /" >> build/crossings/$*.rows; fi; \
	done; mv $@.part $@; exit $$status

# TESTS
test: $(VENV)/installed
	$(PYTHON) -m pytest -q

signoff: $(VENV)/installed
	signoff run $(CONFIG)

clean:
	rm -rf build/signoff build/design build/layout build/results.md build/crossings build/crossings.md

# quollsynth
PYTHON ?= python3
CORNER ?= tt
RATIO ?= 24
STEP_CYCLES ?= 56
FREQ ?= 5.3e9
# divider input of make divider-counts, for example the ring's fastest band at ff
INPUT_GHZ ?= 12.8
# the sign-off run whose figures the datasheet gives
DATASHEET_RUN ?= doc/runs/ci_5d395a6.csv
CONFIG := signoff/quollsynth.toml
# the runs behind make power and make datasheet-plots, for example LOOP_RUN="make loop on 6fd1ea6"
LOOP_RUN ?=
VCO_RUN ?=

.PHONY: deps check all tables loop vco divider pump spur divider-highest divider-counts ring-sizing crossings sampler vco-drift test rtl-test cosim signoff model model-bench plant calibrate coldstart logic budget spur-long moscap wireload flow flow-image datasheet datasheet-plots power clean

all: tables cosim test

# tools and packages; the EDA tools come with the machine, so a missing one stops here
deps:
	@for tool in ngspice iverilog verilator yosys openroad signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	$(PYTHON) -m pip install -q numpy==2.4.6 scipy==1.17.1 matplotlib==3.11.2 cocotb==2.1.0 pytest docutils==0.19

# the README's test command: build from source, unit tests, then sign-off
check: deps
	rm -rf build
	$(MAKE) tables cosim
	$(MAKE) test
	signoff run $(CONFIG)

tables:
	$(PYTHON) tables/build_tables.py --out build/tables

# transistor loop at one corner, integer mode
loop: deps cosim
	QS_CORNER=$(CORNER) QS_RATIO=$(RATIO) QS_STEP_CYCLES=$(STEP_CYCLES) $(PYTHON) benches/loop.py

vco divider pump spur:
	QS_CORNER=$(CORNER) $(PYTHON) benches/$@.py

# highest working divider input at CORNER (design review R15), outside CI
divider-highest:
	QS_CORNER=$(CORNER) $(PYTHON) benches/divider.py highest

# every divide ratio from power-up at one input, INPUT_GHZ, at CORNER
divider-counts:
	QS_CORNER=$(CORNER) $(PYTHON) benches/divider.py counts $(INPUT_GHZ)

# the ring sizing sweep: every band of each candidate at the window's ends, the preset and the
# supply at every corner, into build/ring_sizing (not in sign-off)
ring-sizing:
	$(PYTHON) benches/ring_sizing.py

# each block's shortest bench at the crossings of the corners, into doc/crossings.rst
crossings:
	$(PYTHON) benches/crossings.py

# sampler switch points up and down against zero charge, eight seeds a corner, into doc/sampler.rst
sampler:
	$(PYTHON) benches/sampler.py

# ring frequency at a fixed code over temperature and supply
vco-drift:
	$(PYTHON) benches/vco.py drift

cosim:
	$(PYTHON) benches/cosim.py --build build/cosim

test:
	$(PYTHON) -m pytest -q tests

rtl-test:
	$(PYTHON) -m pytest -q tests/test_mash.py tests/cocotb tests/test_cosim.py

signoff: cosim
	signoff run $(CONFIG)

# the loop model with the logic, one cold start at FREQ at tt (fractional), from the committed tt plant
model: deps
	$(PYTHON) benches/coldstart.py --plant tests/cases/plant_tt.json --freq $(FREQ) --frac

# the model bench as sign-off runs it, block runs included, at CORNER
model-bench:
	QS_CORNER=$(CORNER) $(PYTHON) benches/model_bench.py

# block figures of the loop model at each corner, into tests/cases (committed with this run)
plant:
	for corner in tt ss ff; do \
	  QS_CORNER=$$corner SIGNOFF_DIR=$(CURDIR)/build/plant/$$corner \
	    $(PYTHON) benches/blocks.py --out tests/cases/plant_$$corner.json || exit 1; done

# trim targets and settling wait of the logic from cold starts at every corner
calibrate:
	$(PYTHON) benches/calibrate.py

# cold starts from 4.5 to 7.0 GHz in 50 MHz steps at every corner, into doc/coldstart.rst
coldstart:
	$(PYTHON) benches/coldstart_sweep.py

# the logic bench (reset test and cases around the model's plant at tt)
logic:
	$(PYTHON) benches/logic.py

# jitter estimate by source at every corner from the committed plant files, into doc/budget.rst
budget: deps
	for corner in tt ss ff; do \
	  plot=""; [ $$corner = tt ] && plot="--plot doc/phase_noise_tt.png"; \
	  QS_CORNER=$$corner $(PYTHON) benches/budget.py corner --json build/budget/$$corner.json $$plot \
	    || exit 1; done
	$(PYTHON) benches/budget.py page --json build/budget/tt.json --json build/budget/ss.json \
	  --json build/budget/ff.json --page doc/budget.rst

# words whose plain-mode lines lie under 30 kHz, both modes over long records at every corner,
# into doc/runs/spur_long.json (make budget puts them in doc/budget.rst)
spur-long: deps
	$(PYTHON) benches/budget.py long --json doc/runs/spur_long.json --workers 6

# gate leakage of a MOS capacitor per fF at every corner, into doc/runs/moscap.json
moscap: deps
	$(PYTHON) benches/moscap.py --json doc/runs/moscap.json

# wire loads doubled at every corner, the ring's layout tolerance and the coupling cases, into doc/wireload.rst
wireload: deps cosim
	$(PYTHON) benches/wireload.py all --run-baseline --workers 4

# the stock OpenROAD flow on the logic, timed at its slow and fast corners, in build/flow
flow:
	$(PYTHON) flow/flow.py

# picture of the last flow run's routed logic, drawn by klayout's Python module, into doc/logic_layout.png
flow-image:
	$${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module} flow/flow.py --image doc/logic_layout.png

# the datasheet from committed files only, and its HTML when docutils is there
datasheet:
	$(PYTHON) benches/datasheet.py --values $(DATASHEET_RUN) --out doc/datasheet.rst --html build/datasheet

# the datasheet's tuning and lock plots from the vco and loop benches' run folders at tt
# (make loop and the vco bench at tt first, outside CI)
datasheet-plots: deps
	QS_CORNER=tt $(PYTHON) benches/datasheet_plots.py --vco build/vco --vco-log build/vco/bench.log \
	  --vco-run "$(VCO_RUN)" --loop build/loop/tt --loop-run "$(LOOP_RUN)"

# power of each block at tt from the loop bench's in-lock start (make loop at tt first)
power: deps
	QS_CORNER=tt $(PYTHON) benches/power.py --step build/loop/tt/step --loop-run "$(LOOP_RUN)" \
	  --out doc/runs/power_tt.json

clean:
	rm -rf build

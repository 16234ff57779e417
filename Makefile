# quollsynth
PYTHON ?= python3
CORNER ?= tt
RATIO ?= 24
STEP_CYCLES ?= 12
CONFIG := signoff/quollsynth.toml

.PHONY: deps check all tables loop vco divider pump vco-drift test rtl-test cosim signoff model budget wireload datasheet clean

all: tables cosim test

# tools and packages; the EDA tools come with the machine, so a missing one stops here
deps:
	@for tool in ngspice iverilog verilator signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	$(PYTHON) -m pip install -q numpy scipy matplotlib cocotb==2.1.0 pytest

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

vco divider pump:
	QS_CORNER=$(CORNER) $(PYTHON) benches/$@.py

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

model budget wireload datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@false

clean:
	rm -rf build

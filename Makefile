PYTHON ?= python3
KLAYOUT ?= klayout
CELLS ?= all
PYTHON312 ?= python3.12
KPEX_VERSION = 0.6.12
KPEX_VENV = build/venv-kpex

.PHONY: deps kpex cells check mutants lef area views pytest signoff test study build/views block

# the Python packages that the project imports, into $(PYTHON)
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# klayout-pex wants Python 3.12, so it gets a venv of its own, kept while it answers with the
# pinned version. PYENV_VERSION picks 3.12 where python3.12 is a pyenv shim and does nothing elsewhere.
kpex:
	@if $(KPEX_VENV)/bin/python -c "import importlib.metadata as m, sys; sys.exit(m.version('klayout-pex') != '$(KPEX_VERSION)')" 2>/dev/null \
	    && $(KPEX_VENV)/bin/kpex --help >/dev/null 2>&1; then \
	  echo "klayout-pex $(KPEX_VERSION) in $(KPEX_VENV)"; \
	else \
	  PYENV_VERSION=3.12 $(PYTHON312) -c "import sys; sys.exit(sys.version_info[:2] != (3, 12))" 2>/dev/null \
	    || { echo "error: klayout-pex needs Python 3.12, and '$(PYTHON312)' is missing or not 3.12 (set PYTHON312)" >&2; exit 1; }; \
	  rm -rf $(KPEX_VENV); \
	  PYENV_VERSION=3.12 $(PYTHON312) -m venv $(KPEX_VENV) \
	    && $(KPEX_VENV)/bin/pip install -q --disable-pip-version-check klayout-pex==$(KPEX_VERSION) \
	    || { rm -rf $(KPEX_VENV); echo "error: klayout-pex $(KPEX_VERSION) could not be installed into $(KPEX_VENV)" >&2; exit 1; }; \
	  echo "klayout-pex $(KPEX_VERSION) installed in $(KPEX_VENV)"; \
	fi

cells:
	$(KLAYOUT) -zz -r kw/build.py -rd cells=$(CELLS)

check: deps cells
	$(PYTHON) -m kw.check build

# THE DEMONSTRATOR
# OpenROAD-flow-scripts on the generated design, once on the project's platform copy and once on
# the kit's cells. A failed run keeps the last good build/block/kw_demo.odb and .gds.
NPROC := $(shell nproc)
ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile KW_ROOT=$(CURDIR) \
	KW_BLOCK=$(CURDIR)/build/block NUM_CORES=$(NPROC)
KW_RESULTS = build/block/kw/results/kw-sg13g2/kw_demo/base
KIT_RESULTS = build/block/kit/results/ihp-sg13g2/kw_demo_kit/base

block: deps cells
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" \
	  || { echo "error: make block needs OpenROAD-flow-scripts, and FLOW_HOME ('$(FLOW_HOME)') holds no Makefile" >&2; exit 1; }
	$(PYTHON) -m kw.block design --out build/block
	$(PYTHON) -m kw.block platform --out build/block/platform
	rm -rf build/block/kw build/block/kit
	@for run in kw:kw_demo kit:kw_demo_kit; do \
	  dir=$${run%%:*}; design=$${run#*:}; t=$$(date +%s); \
	  $(ORFS) DESIGN_CONFIG=$(CURDIR)/block/$$design.mk WORK_HOME=$(CURDIR)/build/block/$$dir \
	    > build/block/$$design.flow.log 2>&1 \
	    || { tail -n 30 build/block/$$design.flow.log; echo "error: the flow failed on $$design (build/block/$$design.flow.log)" >&2; exit 1; }; \
	  echo "flow $$design $$(( $$(date +%s) - t )) s"; \
	done
	cp $(KW_RESULTS)/6_final.odb build/block/kw_demo.odb.part
	cp $(KW_RESULTS)/6_final.gds build/block/kw_demo.gds.part
	mv build/block/kw_demo.odb.part build/block/kw_demo.odb
	mv build/block/kw_demo.gds.part build/block/kw_demo.gds

mutants: cells build/views
	signoff run signoff/kw.toml --only faults

lef: deps cells
	$(PYTHON) -m kw.lef

area: deps cells
	$(PYTHON) -m kw.report area

# the committed views: LEF, Liberty and Verilog from one run of kw.char, then the reports
views: deps kpex cells
	$(PYTHON) -m kw.char
	$(PYTHON) -m kw.report area
	$(PYTHON) -m kw.report compare
	$(MAKE) --no-print-directory block
	$(PYTHON) -m kw.report block

study: deps
	$(PYTHON) -m kw.sketch --out build/study

# pytest on every core of the CPU affinity, one xdist worker a core. loadgroup keeps the tests of
# one xdist_group, which read one run, on one worker.
PYTEST_CORES := $(shell $(PYTHON) -c "import os; print(len(os.sched_getaffinity(0)))")
PYTEST = $(PYTHON) -m pytest -q -n $(PYTEST_CORES) --dist loadgroup --durations=15 tests

pytest: deps kpex
	$(PYTEST)

# the same views made afresh, which signoff's rebuilt check compares with the committed ones
build/views: deps kpex cells
	$(PYTHON) -m kw.char --out build/views

signoff: cells build/views
	signoff run signoff/kw.toml

# each part's time goes to build/test_times.txt, which .ci/run prints with its stage times
test: deps kpex cells
	@status=0; : > build/test_times.txt; \
	t=$$(date +%s); $(PYTHON) -m kw.char --out build/views || status=1; \
	echo "kw.char --out build/views $$(( $$(date +%s) - t )) s" >> build/test_times.txt; \
	t=$$(date +%s); $(MAKE) --no-print-directory block || status=1; \
	echo "make block $$(( $$(date +%s) - t )) s" >> build/test_times.txt; \
	t=$$(date +%s); $(PYTHON) -m kw.report block --out build/block/block.md || status=1; \
	echo "kw.report block $$(( $$(date +%s) - t )) s" >> build/test_times.txt; \
	t=$$(date +%s); $(PYTEST) || status=1; \
	echo "pytest on $(PYTEST_CORES) cores $$(( $$(date +%s) - t )) s" >> build/test_times.txt; \
	t=$$(date +%s); $(PYTHON) -m kw.check build --skip-kit-drc || status=1; \
	echo "kw.check --skip-kit-drc $$(( $$(date +%s) - t )) s" >> build/test_times.txt; \
	t=$$(date +%s); signoff run signoff/kw.toml || status=1; \
	echo "signoff run $$(( $$(date +%s) - t )) s" >> build/test_times.txt; \
	echo "== signoff/pending (what is not yet met) =="; cat signoff/pending; \
	exit $$status

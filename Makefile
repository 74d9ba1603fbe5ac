PYTHON ?= python3
KLAYOUT ?= klayout
CELLS ?= all
PYTHON312 ?= python3.12
KPEX_VERSION = 0.6.12
KPEX_VENV = build/venv-kpex

.PHONY: deps kpex cells check mutants lef area views pytest signoff test study build/views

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

study: deps
	$(PYTHON) -m kw.sketch --out build/study

pytest: deps kpex
	$(PYTHON) -m pytest -q tests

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
	t=$$(date +%s); $(PYTHON) -m pytest -q tests || status=1; \
	echo "pytest $$(( $$(date +%s) - t )) s" >> build/test_times.txt; \
	t=$$(date +%s); $(PYTHON) -m kw.check build --skip-kit-drc || status=1; \
	echo "kw.check --skip-kit-drc $$(( $$(date +%s) - t )) s" >> build/test_times.txt; \
	t=$$(date +%s); signoff run signoff/kw.toml || status=1; \
	echo "signoff run $$(( $$(date +%s) - t )) s" >> build/test_times.txt; \
	echo "== signoff/pending (what is not yet met) =="; cat signoff/pending; \
	exit $$status

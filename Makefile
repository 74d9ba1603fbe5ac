PYTHON ?= python3
KLAYOUT ?= klayout
CELLS ?= all

.PHONY: deps cells check mutants lef area views pytest signoff test study build/views

# the Python packages that the project imports, into $(PYTHON)
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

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
views: deps cells
	$(PYTHON) -m kw.char
	$(PYTHON) -m kw.report area
	$(PYTHON) -m kw.report compare

study: deps
	$(PYTHON) -m kw.sketch --out build/study

pytest: deps
	$(PYTHON) -m pytest -q tests

# the same views made afresh, which signoff's rebuilt check compares with the committed ones
build/views: deps cells
	$(PYTHON) -m kw.char --out build/views

signoff: cells build/views
	signoff run signoff/kw.toml

# each part's time goes to build/test_times.txt, which .ci/run prints with its stage times
test: deps cells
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

PYTHON ?= python3
KLAYOUT ?= klayout
CELLS ?= all

.PHONY: cells check mutants lef area views pytest signoff test study build/lef

cells:
	$(KLAYOUT) -zz -r kw/build.py -rd cells=$(CELLS)

check: cells
	$(PYTHON) -m kw.check build

mutants: cells build/lef
	signoff run signoff/kw.toml --only faults

lef: cells
	$(PYTHON) -m kw.lef

area: cells
	$(PYTHON) -m kw.report area

views: lef area

study:
	$(PYTHON) -m kw.sketch --out build/study

pytest:
	$(PYTHON) -m pytest -q tests

build/lef: cells
	$(PYTHON) -m kw.lef --out build/lef

signoff: cells build/lef
	signoff run signoff/kw.toml

# each part's time goes to build/test_times.txt, which .ci/run prints with its stage times
test: cells build/lef
	@status=0; : > build/test_times.txt; \
	t=$$(date +%s); $(PYTHON) -m pytest -q tests || status=1; \
	echo "pytest $$(( $$(date +%s) - t )) s" >> build/test_times.txt; \
	t=$$(date +%s); $(PYTHON) -m kw.check build --skip-kit-drc || status=1; \
	echo "kw.check --skip-kit-drc $$(( $$(date +%s) - t )) s" >> build/test_times.txt; \
	t=$$(date +%s); signoff run signoff/kw.toml || status=1; \
	echo "signoff run $$(( $$(date +%s) - t )) s" >> build/test_times.txt; \
	echo "== signoff/pending (what is not yet met) =="; cat signoff/pending; \
	exit $$status

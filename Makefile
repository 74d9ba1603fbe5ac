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

test: cells build/lef
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(PYTHON) -m kw.check build --skip-kit-drc || status=1; \
	signoff run signoff/kw.toml || status=1; \
	echo "== signoff/pending (what is not yet met) =="; cat signoff/pending; \
	exit $$status

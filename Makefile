PYTHON ?= .venv/bin/python
CELLS = $(shell sed -n 's/^cells = \[\(.*\)\]/\1/p' signoff/ughvsync.toml | tr -d '",')

.PHONY: all gds views row-height template test signoff study-backpower clean lib budget

all: gds

# the project's own package (layout/ughvsync) is installed editable, with the pinned packages
.venv/bin/python: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -e .
	touch $@

gds: $(PYTHON)
	$(PYTHON) -m ughvsync.build

# committed views are copies of the built ones; signoff's rebuilt check compares them
views: gds lib
	for cell in $(CELLS); do cp build/lef/$$cell.lef views/lef/ || exit 1; done
	mkdir -p views/lib && cp $(LIBS) views/lib/
	for cell in $(CELLS); do cp build/verilog/$$cell/$$cell.v cells/$$cell/ || exit 1; done

# kit DRC of every cell from the rule bound to 13 tracks, with and without DigiBnd (about 2 minutes on 6 cores)
row-height: $(PYTHON)
	PYTHON_EXE=$${PYTHON_EXE:-python3} $(PYTHON) template/row_height.py

# sleep back-power of a held D input: pass-gate reference flop against ug_dfrbp_1, CDL and extracted
study-backpower: gds
	signoff extract signoff/ughvsync.toml ug_dfrbp_1
	$(PYTHON) studies/sleep_backpower/run.py

template: $(PYTHON)
	$(PYTHON) template/derive.py

# Liberty of every cell at both corners and the Verilog specify values, from the extracted netlists
LIBS = build/lib/ughvsync_typ_3p30V_25C.lib build/lib/ughvsync_slow_3p00V_125C.lib
CHAR_SOURCES = $(wildcard char/*.py cells/*/*.cdl cells/*/*.py cells/*/*.v.in layout/ughvsync/*.py) \
	template/template.toml studies/header_sizing/choice.toml

lib: $(LIBS)

$(LIBS) &: $(CHAR_SOURCES) | $(PYTHON)
	$(PYTHON) -m ughvsync.build
	signoff extract signoff/ughvsync.toml
	$(PYTHON) -m char.budget
	$(PYTHON) -m char --out build/lib
	$(PYTHON) -m char.verilog build/lib/ughvsync_typ_3p30V_25C.lib --out build/verilog

budget: gds
	signoff extract signoff/ughvsync.toml
	$(PYTHON) -m char.budget

test: gds lib
	$(PYTHON) -m pytest -q tests
	signoff lock
	signoff run signoff/ughvsync.toml

signoff: gds
	signoff run signoff/ughvsync.toml

clean:
	rm -rf build

# header sizing sweep, its re-derivation from separate operating points, then the report and figures (about 35 s on 2 workers)
.PHONY: study-sizing
study-sizing: $(PYTHON)
	$(PYTHON) studies/header_sizing/study.py
	$(PYTHON) studies/header_sizing/rederive.py
	$(PYTHON) studies/header_sizing/report.py

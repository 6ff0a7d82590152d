PYTHON ?= .venv/bin/python
CELLS = ug_tap ug_dfrbp_1

.PHONY: all gds views row-height template test signoff clean

all: gds

.venv/bin/python: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q "PDKMaster==0.12.1" "c4m-flexcell==0.4.7" "c4m-pdk-ihpsg13g2==0.1.3" "klayout==0.30.12" "numpy==2.4.6" "pytest==8.4.2"
	touch $@

gds: $(PYTHON)
	$(PYTHON) layout/generate.py --out build/gds
	$(PYTHON) layout/tap.py --out build/gds/ug_tap.gds
	for cell in $(CELLS); do \
		$(PYTHON) layout/lef.py build/gds/$$cell.gds build/lef/$$cell.lef --cdl cells/$$cell/$$cell.cdl || exit 1; \
	done

# committed views are copies of the built ones; signoff's rebuilt check compares them
views: gds
	for cell in $(CELLS); do cp build/lef/$$cell.lef views/lef/ || exit 1; done

# the kit DRC of the flop at 12 and 13 tracks, with and without DigiBnd (a few minutes)
row-height: $(PYTHON)
	PYTHON_EXE=$${PYTHON_EXE:-python3} $(PYTHON) layout/row_height.py

template: $(PYTHON)
	$(PYTHON) template/derive.py

test: gds
	$(PYTHON) -m pytest -q tests
	signoff lock
	signoff run signoff/ughvsync.toml

signoff: gds
	signoff run signoff/ughvsync.toml

clean:
	rm -rf build

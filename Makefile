PYTHON ?= .venv/bin/python

.PHONY: all gds test signoff clean

all: gds

.venv/bin/python: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q "PDKMaster==0.12.1" "c4m-flexcell==0.4.7" "c4m-pdk-ihpsg13g2==0.1.3" "klayout==0.30.12" "numpy==2.4.6" "pytest==8.4.2"
	touch $@

gds: $(PYTHON)
	$(PYTHON) layout/generate.py --out build/gds

test: gds
	$(PYTHON) -m pytest -q tests
	signoff lock
	signoff run signoff/ughvsync.toml

signoff: gds
	signoff run signoff/ughvsync.toml

clean:
	rm -rf build

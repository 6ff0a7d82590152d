PYTHON ?= .venv/bin/python

# the kit's rules, tech LEF and layer map come from the environment
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
endif

# the block's parasitics take the extraction rules of the flow's ihp-sg13g2 platform
ifneq ($(filter block test study-wakeup,$(MAKECMDGOALS)),)
ifeq ($(strip $(FLOW_HOME)),)
$(error FLOW_HOME is not set; it must name the OpenROAD-flow-scripts flow folder, for the extraction rules of the block)
endif
endif
CELLS = $(shell sed -n 's/^cells = \[\(.*\)\]/\1/p' signoff/ughvsync.toml | tr -d '",')

.PHONY: all gds views row-height template test signoff study-backpower clean lib budget block study-tau study-wakeup \
	datasheets study-clkq

all: gds

# the project's own package (layout/ughvsync) is installed editable, with the pinned packages
.venv/bin/python: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -e .
	touch $@

gds: $(PYTHON)
	$(PYTHON) -m ughvsync.build $(CELLS)

# committed views are copies of the built ones; signoff's rebuilt check compares them. The datasheets are
# written from the copied Liberty, so they are generated here rather than copied from build/datasheet.
views: gds lib
	for cell in $(CELLS); do cp build/lef/$$cell.lef views/lef/ || exit 1; done
	mkdir -p views/lib && cp $(LIBS) views/lib/
	for cell in $(CELLS); do cp build/verilog/$$cell/$$cell.v cells/$$cell/ || exit 1; done
	$(DATASHEET_BENCHES)
	$(PYTHON) -m char.datasheet --bench $(DATASHEET_VALUES)

# header figures for the datasheets, extracted and pre-layout; signoff sim empties its folder on each run,
# so each run's values.csv is copied to a name of its own. signoff sim also exits 1 when a row misses its
# limit, which signoff run judges and the pending list may hold, so only a run that leaves no values.csv
# stops the build here; the datasheet generator refuses any figure that is missing from the file.
DATASHEET_BENCH = build/datasheet/bench
DATASHEET_VALUES = $(foreach bench,hdr_dc hdr_wake,$(foreach netlist,extracted schematic,$(DATASHEET_BENCH)/$(bench)_$(netlist).csv))
define DATASHEET_BENCHES
mkdir -p $(DATASHEET_BENCH)
for bench in hdr_dc hdr_wake; do \
	for netlist in extracted schematic; do \
		flag=$$([ $$netlist = schematic ] && echo --schematic); \
		rm -f build/datasheet/sim/$${bench}_$$netlist/spec/values.csv; \
		signoff sim signoff/ughvsync.toml $$bench $$flag --out build/datasheet/sim/$${bench}_$$netlist \
			> build/datasheet/sim_$${bench}_$$netlist.log 2>&1; \
		cp build/datasheet/sim/$${bench}_$$netlist/spec/values.csv $(DATASHEET_BENCH)/$${bench}_$$netlist.csv \
			|| { cat build/datasheet/sim_$${bench}_$$netlist.log; exit 1; }; \
	done; \
done
endef

# one-page datasheet and layout picture of every cell from the committed Liberty and LEF and the built GDS,
# for signoff's rebuilt check against cells/*/datasheet.md and layout.svg (about 17 s on 6 cores)
datasheets: gds
	rm -rf build/datasheet
	$(DATASHEET_BENCHES)
	$(PYTHON) -m char.datasheet --out build/datasheet --bench $(DATASHEET_VALUES)

# kit DRC of every cell from the rule bound to 13 tracks, with and without DigiBnd (about 2 minutes on 6 cores)
row-height: $(PYTHON)
	PYTHON_EXE=$${PYTHON_EXE:-python3} $(PYTHON) template/row_height.py

# sleep back-power of a held D input: pass-gate reference flop against ug_dfrbp_1, CDL and extracted
study-backpower: gds
	signoff extract signoff/ughvsync.toml ug_dfrbp_1
	$(PYTHON) studies/sleep_backpower/run.py

# CLK to Q of ug_dfrbp_1 beside c4m's dffnr_x1 in one ngspice run (about 30 s); BEFORE_EXTRACTED names a kept
# extraction of the flop at the commit the study compares with, which adds that netlist to the run
study-clkq: gds
	signoff extract signoff/ughvsync.toml ug_dfrbp_1
	$(PYTHON) studies/clk_to_q/run.py $(if $(BEFORE_EXTRACTED),--before-extracted $(BEFORE_EXTRACTED))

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

# the routed block pgctl from the cells as now drawn: floorplan, placement, pins, fills and power, the
# floorplan checks, then routing, and the GDS merged from the DEF and the cells' GDS
BLOCK = build/block/pgctl
TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
RCX_RULES = $(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
BLOCK_ENV = BLOCK_DIR=$(BLOCK) BLOCK_SOURCE=block/pgctl TECH_LEF=$(TECH_LEF) SITE_LEF=views/lef/ug_site.lef RCX_RULES=$(RCX_RULES) \
	CELL_LEFS="$(foreach cell,$(CELLS),build/lef/$(cell).lef)"
OPENROAD = openroad -no_splash -threads 1 -exit

block: gds
	rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	$(PYTHON) -m pgctl.tracks template/template.toml $(BLOCK)/make_tracks.tcl
	$(BLOCK_ENV) $(OPENROAD) -log $(BLOCK)/3_pdn.log block/pgctl/floorplan.tcl > /dev/null
	$(OPENROAD) -python block/pgctl/facts.py $(BLOCK)/3_pdn.odb $(BLOCK)/3_pdn.json > /dev/null
	$(PYTHON) -m pgctl.floorplan --facts $(BLOCK)/3_pdn.json --netlist block/pgctl/pgctl.v \
		--log $(BLOCK)/3_pdn.log --gds build/gds
	$(BLOCK_ENV) $(OPENROAD) -log $(BLOCK)/6_route.log block/pgctl/route.tcl > /dev/null
	$(OPENROAD) -python block/pgctl/wires.py $(BLOCK)/6_final.odb $(BLOCK)/6_wires.json > /dev/null
	$(PYTHON) -m pgctl.outside $(BLOCK)/6_wires.json --out $(BLOCK)/6_wires.rpt --most-percent 2
	$(BLOCK_ENV) $(OPENROAD) -log $(BLOCK)/7_sta.log block/pgctl/routed_sta.tcl > /dev/null
	$(PYTHON) -m pgctl.slack $(BLOCK)/7_sta_typ.rpt $(BLOCK)/7_sta_slow.rpt
	$(PYTHON) -m pgctl.merge $(BLOCK)/6_final.def $(BLOCK)/6_final.gds --lef $(TECH_LEF) views/lef/ug_site.lef \
		$(foreach cell,$(CELLS),build/lef/$(cell).lef) --gds $(foreach cell,$(CELLS),build/gds/$(cell).gds) \
		--map $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map
# the kit's antenna deck on the merged GDS (about 3 s), judged by its report and by run_drc.py's exit status
	mkdir -p $(BLOCK)/antenna
	PYTHON_EXE=$${PYTHON_EXE:-python3}; $$PYTHON_EXE $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
		--path=$(BLOCK)/6_final.gds --antenna_only --run_dir=$(BLOCK)/antenna > $(BLOCK)/antenna/run_drc.log 2>&1; \
		status=$$?; $(PYTHON) -m pgctl.antenna $(BLOCK)/antenna/6_final_pgctl_antenna.lyrdb \
		--log $(BLOCK)/antenna/6_final_pgctl_antenna.log \
		&& { test $$status = 0 || { echo "run_drc.py exited $$status, see $(BLOCK)/antenna/run_drc.log"; exit 1; }; }

test: gds lib block datasheets
	$(PYTHON) -m pytest -q tests
	signoff lock
	signoff run signoff/ughvsync.toml

signoff: gds
	signoff run signoff/ughvsync.toml

clean:
	rm -rf build

# stage sizes of ug_buf_2 on the hand CDL at the typical corner (about 3 min on 2 workers)
.PHONY: study-buf
study-buf: $(PYTHON)
	$(PYTHON) studies/buf_sizing/run.py sweep --corner tt

# header sizing sweep, its re-derivation from separate operating points, then the report and figures (about 35 s on 2 workers)
.PHONY: study-sizing
study-sizing: $(PYTHON)
	$(PYTHON) studies/header_sizing/study.py
	$(PYTHON) studies/header_sizing/rederive.py
	$(PYTHON) studies/header_sizing/report.py

# resolution time constant of ug_sync2rbp_1 beside the kit's sg13g2_dfrbp_1 (about 11 min on 8 workers)
study-tau: gds
	signoff extract signoff/ughvsync.toml ug_sync2rbp_1
	$(PYTHON) -m sync_tau.run

# wake-up, in-rush, droop and sleep of the routed block's switched region for one to four trickle headers
study-wakeup: block
	signoff extract signoff/ughvsync.toml
	$(PYTHON) -m wakeup.run

# urban-sizer: size, render, netlist and lay out the regulator, then check it.
BLOCK ?= ldo
BUILD := build

# The project's own Python environment. An operating system's Python refuses packages installed
# beside its own, and signoff's copies of the project carry the environment with them.
VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

# Run the package from this tree, so a planted fault in a copy of the project is what gets built.
SIZER := PYTHONPATH=$(CURDIR) $(PYTHON) -m urban_sizer.cli

.PHONY: ldo install kit tables size emit netlist layout check test signoff rendered gain-boost loop-stages pass-stage solve-study clean

ldo: install size emit netlist layout check

install:
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test]'
	touch $(INSTALLED)

# The first target that needs Python installs it; later ones take the environment as it stands.
$(INSTALLED):
	$(MAKE) --no-print-directory install

kit: $(INSTALLED)
	$(SIZER) kit

# gm/ID tables of the four devices at the sizer's corners, into build/tables, outside CI.
tables: $(INSTALLED)
	$(SIZER) tables

size: $(INSTALLED)
	$(SIZER) size $(BLOCK)

emit: $(INSTALLED)
	$(SIZER) emit $(BLOCK)

netlist: $(INSTALLED)
	$(SIZER) netlist $(BLOCK)

layout: $(INSTALLED)
	$(SIZER) layout $(BLOCK)

check: $(INSTALLED)
	$(SIZER) check $(BLOCK)

# Fresh copies of the committed design point and renders, for the sign-off's rebuilt check.
rendered: $(INSTALLED)
	$(SIZER) size $(BLOCK) --out $(BUILD)/rendered/design/$(BLOCK).toml
	$(SIZER) emit $(BLOCK) --design $(BUILD)/rendered/design/$(BLOCK).toml --out $(BUILD)/rendered

test: $(INSTALLED)
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/$(BLOCK).toml

# The first stage's gain boost on the typical tables of the four devices, in CI with the report in build/.
GAIN_BOOST_REPORT ?= doc/gain_boost.md
gain-boost: $(INSTALLED)
	$(SIZER) tables --device sg13_hv_nmos --device sg13_hv_pmos --device sg13_lv_nmos --device sg13_lv_pmos \
		--corner tt_27 --workers 2
	$(SIZER) study gain-boost --report $(GAIN_BOOST_REPORT) --workers 2

# The loop gain by stage on the netlist that the last sign-off run extracted, outside CI.
loop-stages: $(INSTALLED)
	PYTHONPATH=$(CURDIR) $(PYTHON) studies/loop_stages.py $(BUILD)/signoff/ldo/netlists/ldo.spice \
		--report doc/reports/loop_stages.md \
		--source "the extracted netlist of the sign-off run at commit $$(git rev-parse --short HEAD)"

# The pass stage's output conductance on the schematic netlist, over corners and mismatch, outside CI.
pass-stage: $(INSTALLED)
	PYTHONPATH=$(CURDIR) $(PYTHON) studies/pass_stage.py $(BUILD)/ldo.spice --report doc/reports/pass_stage.md \
		--source "the schematic netlist at commit $$(git rev-parse --short HEAD)"

# The benches' solves over three fresh extractions of the built layout and three net orders of one, outside CI.
solve-study: $(INSTALLED)
	mkdir -p $(BUILD)/solve_study
	pids=""; for run in 1 2 3; do \
		signoff extract signoff/ldo.toml --to $(BUILD)/solve_study/extract_$$run --out $(BUILD)/solve_study/signoff_$$run \
			> $(BUILD)/solve_study/extract_$$run.out 2>&1 & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || exit 1; done
	PYTHONPATH=$(CURDIR) $(PYTHON) studies/solve_study.py $(BUILD)/solve_study/extract_1/ldo.spice \
		$(BUILD)/solve_study/extract_2/ldo.spice $(BUILD)/solve_study/extract_3/ldo.spice --report doc/reports/bench_solves.md \
		--source "three signoff extract runs of the layout at commit $$(git rev-parse --short HEAD)"

clean:
	rm -rf $(BUILD)

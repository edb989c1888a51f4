# urban-sizer: size, render, netlist and lay out the regulator, then check it.
PYTHON ?= python3
BLOCK ?= ldo
BUILD := build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: ldo install kit size emit netlist layout check test signoff rendered clean

ldo: install size emit netlist layout check

install:
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'

kit:
	urban-sizer kit

size:
	urban-sizer size $(BLOCK)

emit:
	urban-sizer emit $(BLOCK)

netlist:
	urban-sizer netlist $(BLOCK)

layout:
	urban-sizer layout $(BLOCK)

check:
	urban-sizer check $(BLOCK)

# Fresh copies of the committed design point and renders, for the sign-off's rebuilt check.
rendered:
	urban-sizer size $(BLOCK) --out $(BUILD)/rendered/design/$(BLOCK).toml
	urban-sizer emit $(BLOCK) --design $(BUILD)/rendered/design/$(BLOCK).toml --out $(BUILD)/rendered

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/$(BLOCK).toml

clean:
	rm -rf $(BUILD)

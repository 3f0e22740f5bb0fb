# islet build and test

TCLSH ?= tclsh
PYTHON_EXE ?= python3
CORNER ?= tt
NOISE_CORNERS ?= tt,ff_hot,ss_low_hot_wcs
SAMPLE ?= 0
LAYERS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
LEAVES = $(sort $(basename $(notdir $(wildcard layout/*.tcl))))

.PHONY: all netlist logic model layout rules pictures cal crossings noise_parts records datasheet flow test signoff clean

all: netlist logic model layout

netlist:
	$(TCLSH) scripts/netlist.tcl

logic:
	$(TCLSH) scripts/logic.tcl

model:
	$(TCLSH) scripts/model_build.tcl

layout:
	$(TCLSH) scripts/layout.tcl

rules: layout
	$(TCLSH) scripts/rules.tcl $(LEAVES:%=build/layout/%.gds)

pictures: layout
	for leaf in $(LEAVES); do \
		$(PYTHON_EXE) scripts/layout_png.py build/layout/$$leaf.gds $(LAYERS) doc/$$leaf.png || exit 1; \
	done

cal: all
	$(TCLSH) scripts/cal.tcl $(CORNER) $(SAMPLE)

crossings: all
	$(TCLSH) scripts/crossings.tcl

noise_parts: all
	signoff sim benches/crossings/crossings.toml noise_parts --corner $(NOISE_CORNERS) -j 2 --out build/signoff/noise_parts
	cat build/signoff/noise_parts/spec/noise_parts/*/parts.txt

records: all
	$(TCLSH) scripts/records.tcl

datasheet: all
	$(TCLSH) scripts/datasheet.tcl

flow:
	$(TCLSH) scripts/flow.tcl

test: all
	$(TCLSH) tests/run.tcl

signoff: all
	signoff run signoff/islet.toml

clean:
	rm -rf build

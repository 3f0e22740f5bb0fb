# islet build and test

TCLSH ?= tclsh

.PHONY: all schematics netlist logic cal test signoff clean

all: netlist logic

schematics:
	$(TCLSH) scripts/schematic.tcl xschem/src/*.tcl

netlist:
	$(TCLSH) scripts/netlist.tcl

logic:
	$(TCLSH) scripts/logic.tcl

cal: all
	$(TCLSH) scripts/cal.tcl

test: all
	$(TCLSH) tests/run.tcl

signoff: all
	signoff run signoff/islet.toml

clean:
	rm -rf build

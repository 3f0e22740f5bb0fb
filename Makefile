# islet build and test

TCLSH ?= tclsh

.PHONY: all netlist logic cal test signoff clean

all: netlist logic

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

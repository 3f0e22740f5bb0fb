# islet build and test

TCLSH ?= tclsh
MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all schematics netlist logic layout picture cal test signoff clean

all: netlist logic

schematics:
	$(TCLSH) scripts/schematic.tcl xschem/src/*.tcl

netlist:
	$(TCLSH) scripts/netlist.tcl

logic:
	$(TCLSH) scripts/logic.tcl

layout:
	rm -f build/layout/*.mag build/layout/*.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/islet_pair.tcl </dev/null
	$(PYTHON_EXE) layout/extblock.py build/layout/islet_pair_magic.gds build/layout/islet_pair.gds

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/islet_pair.gds doc/islet_pair.png

cal: all
	$(TCLSH) scripts/cal.tcl

test: all
	$(TCLSH) tests/run.tcl

signoff: all
	signoff run signoff/islet.toml

clean:
	rm -rf build

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc

CELLS := xcp_pair
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SOURCES := $(wildcard moorlc/*.py moorlc/primitives/*.py)

.PHONY: all gds netlists test signoff clean varactor-study
.DELETE_ON_ERROR:

all: gds netlists

gds: $(GDS)
netlists: $(NETLISTS)

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m moorlc.cells $* --to build/gds

# xschem reads the kit's xschemrc, which picks the kit from PDK.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/xschem/$*
	cd build/xschem/$* && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/netlist $(CURDIR)/$<
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* to $@" >&2; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/vco.toml

clean:
	rm -rf build

# Study outside CI: C and Q of one varactor unit at 20 GHz against VTUNE
varactor-study:
	@mkdir -p build/study
	cp $(KIT)/libs.tech/ngspice/.spiceinit build/study/
	cd build/study && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/varactor_unit.sp | grep '^vtune'

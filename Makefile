SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc

CELLS := xcp_pair mirror_n mirror_p cmim_array varactor_array varactor_coupled spiral_tank spiral_tail
BLOCKS := vco cp
GDS := $(CELLS:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(BLOCKS:%=build/netlist/%.spice)
SOURCES := $(wildcard moorlc/*.py moorlc/primitives/*.py moorlc/blocks/*.py)

.PHONY: all gds netlists test signoff clean varactor-study primitive-benches mirror-study requirements layout-picture cp-study cp-long datasheets schematic-band
.DELETE_ON_ERROR:

all: gds netlists build/models/spiral.lib build/benches/vco_loopgain.sp build/benches/vco_loopgain_extracted.sp build/benches/vco_noise.sp pex

gds: $(GDS)
netlists: $(NETLISTS)

# Python packages of the generators and tests. The stamp is a copy of the requirements they were installed
# from. It is an order-only prerequisite, so installing them rebuilds nothing that is already built.
REQUIREMENTS := build/requirements.installed
requirements: $(REQUIREMENTS)

$(REQUIREMENTS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $<
	cp $< $@

build/gds/%.gds: $(SOURCES) | $(REQUIREMENTS)
	$(PYTHON) -m moorlc.cells $* --to build/gds

build/models/spiral.lib: moorlc/spiral_model.py moorlc/tech.py | $(REQUIREMENTS)
	$(PYTHON) -m moorlc.spiral_model --to $@

# xschem reads the kit's xschemrc, which picks the kit from PDK.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p build/netlist build/xschem/$*
	cd build/xschem/$* && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o $(CURDIR)/build/netlist $(CURDIR)/$<
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* to $@" >&2; exit 1; }

# The loop-gain bench reaches the tank, so it carries the vco's netlist inlined
build/benches/vco_loopgain.sp: benches/vco_loopgain.sp benches/inline_vco.py build/netlist/vco.spice | $(REQUIREMENTS)
	$(PYTHON) benches/inline_vco.py $< build/netlist/vco.spice $@

build/benches/vco_loopgain_extracted.sp: benches/vco_loopgain.sp benches/inline_vco.py build/pex/vco.spice | $(REQUIREMENTS)
	$(PYTHON) benches/inline_vco.py $< build/pex/vco.spice $@

# The noise bench keeps the vco as one instance and reads the pair's gm by the extracted devices' names
build/benches/vco_noise.sp: benches/vco_noise.sp benches/inline_vco.py build/pex/vco.spice | $(REQUIREMENTS)
	$(PYTHON) benches/inline_vco.py $< build/pex/vco.spice $@

# KLayout-PEX installs on Python 3.12 only, so it lives in a virtual environment of its own
# outside the repository. The stamp is a copy of the requirements it was installed from. A checkout whose
# requirements file is only newer than the stamp, as a new checkout's is, touches the stamp and leaves the
# environment alone, since other checkouts share it.
KPEX_VENV ?= $(or $(XDG_CACHE_HOME),$(HOME)/.cache)/moorlc/kpex
PYTHON312 ?= $(or $(firstword $(wildcard $(PYENV_ROOT)/versions/3.12.*/bin/python /root/.pyenv/versions/3.12.*/bin/python)),python3.12)
PEX_CELLS := spiral_tank spiral_tail vco

.PHONY: kpex pex
kpex: $(KPEX_VENV)/installed
pex: $(PEX_CELLS:%=build/pex/%.spice)

$(KPEX_VENV)/installed: requirements-kpex.txt
	@if cmp -s $< $@ && [ -x $(KPEX_VENV)/bin/python ]; then \
	  echo "$(KPEX_VENV) was installed from this $<"; touch $@; \
	else \
	  $(PYTHON312) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null || \
	    { echo "KLayout-PEX needs Python 3.12, and $(PYTHON312) is missing or another version (set PYTHON312)" >&2; exit 1; }; \
	  set -ex; \
	  rm -rf $(KPEX_VENV); \
	  $(PYTHON312) -m venv $(KPEX_VENV); \
	  $(KPEX_VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r $<; \
	  cp $< $@; \
	fi

build/pex/%.spice: build/gds/%.gds build/netlist/%.spice moorlc/extract.py moorlc/spiral_model.py moorlc/wiring.py $(KPEX_VENV)/installed | $(REQUIREMENTS)
	KPEX_VENV=$(KPEX_VENV) $(PYTHON) -m moorlc.extract $*

test: | $(REQUIREMENTS)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/vco.toml

clean:
	rm -rf build

# The pictures of the VCO's and the charge pump's layouts, committed; rewrite them after a layout changes
layout-picture: build/gds/vco.gds build/gds/cp.gds | $(REQUIREMENTS)
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/layout_picture.py build/gds/vco.gds doc/vco_layout.png 420
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/layout_picture.py build/gds/cp.gds doc/cp_layout.png 900

# Study outside CI: C and Q of one varactor unit at 20 GHz against VTUNE
varactor-study:
	@mkdir -p build/study
	cp $(KIT)/libs.tech/ngspice/.spiceinit build/study/
	cd build/study && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/varactor_unit.sp | grep '^vtune'

# Primitive benches on the schematic and the extracted netlist, outside CI
BENCH_CORNERS := tt ss_hot ff_cold
primitive-benches: all
	@mkdir -p build/bench
	@for bench in mirror varactor; do for corner in $(BENCH_CORNERS); do \
	  signoff sim signoff/vco.toml $$bench --corner $$corner --schematic --out build/bench/$$bench-$$corner-schematic \
	    | sed -n "s/^$$bench $$corner: /$$bench $$corner schematic: /p"; \
	  signoff sim signoff/vco.toml $$bench --corner $$corner --out build/bench/$$bench-$$corner-extracted \
	    | sed -n "s/^$$bench $$corner: /$$bench $$corner extracted: /p"; \
	done; done | tee build/bench/summary.txt
	@for corner in ss_hot ff_hot; do \
	  signoff sim signoff/vco.toml varactor_tran --corner $$corner --out build/bench/varactor_tran-$$corner-extracted \
	    | sed -n "s/^varactor_tran $$corner: /varactor_tran $$corner extracted: /p"; \
	done | tee -a build/bench/summary.txt
	@for corner in $(BENCH_CORNERS); do \
	  signoff sim signoff/vco.toml spiral_ac --corner $$corner --out build/bench/spiral_ac-$$corner-extracted \
	    | sed -n "s/^spiral_ac $$corner: /spiral_ac $$corner extracted: /p"; \
	done | tee -a build/bench/summary.txt

# Study outside CI: bias of the tail mirror's output device at 0.3 V over the five corners
MIRROR_CORNERS := tt:27 ss:-40 ss:125 ff:-40 ff:125
mirror-study: build/netlist/mirror_n.spice
	@mkdir -p build/study
	cp $(KIT)/libs.tech/ngspice/.spiceinit build/study/
	@cd build/study && for point in $(MIRROR_CORNERS); do \
	  corner=$${point%%:*}; temp=$${point#*:}; \
	  sed "s/CORNER_TEMP/$$corner $$temp/; s/mos_CORNER/mos_$$corner/; s/^.temp TEMP/.temp $$temp/" $(CURDIR)/benches/mirror_op.sp > mirror_op_$$corner$$temp.sp; \
	  PDK=ihp-sg13g2 ngspice -b mirror_op_$$corner$$temp.sp | grep '^corner' || exit 1; \
	done

# Study outside CI: the charge pump's current devices and switches at OUT = 0.6 V over the five corners
cp-study: build/netlist/cp.spice
	@mkdir -p build/study
	cp $(KIT)/libs.tech/ngspice/.spiceinit build/study/
	@cd build/study && for point in $(MIRROR_CORNERS); do \
	  corner=$${point%%:*}; temp=$${point#*:}; \
	  sed "s/CORNER_TEMP/$$corner $$temp/; s/mos_CORNER/mos_$$corner/; s/^.temp TEMP/.temp $$temp/" $(CURDIR)/benches/cp_op.sp > cp_op_$$corner$$temp.sp; \
	  PDK=ihp-sg13g2 ngspice -b cp_op_$$corner$$temp.sp | grep '^corner' || exit 1; \
	done

# Study outside CI: the charge pump with OUT swept 0.2 to 1.0 V, and the charge of a 100 ps overlap of UP and
# DN, over the five corners, on the schematic netlist and on the extraction that sign-off wrote
CP_EXTRACTED ?= build/signoff/vco/spec/cp/tt_sample_1/cells.spice
cp-long: build/netlist/cp.spice
	@mkdir -p build/study/cp_long
	cp $(KIT)/libs.tech/ngspice/.spiceinit build/study/cp_long/
	cp build/netlist/cp.spice build/study/cp_long/cp_schematic.spice
	cp $(CP_EXTRACTED) build/study/cp_long/cp_extracted.spice
	@cd build/study/cp_long && for netlist in schematic extracted; do \
	  for point in $(MIRROR_CORNERS); do \
	    corner=$${point%%:*}; temp=$${point#*:}; label=$$netlist-$$corner$$temp; \
	    for bench in cp_sweep cp_overlap; do \
	      sed "s/mos_CORNER/mos_$$corner/; s/^.temp TEMP/.temp $$temp/; s/NETLIST/cp_$$netlist.spice/; s/LABEL/$$label/g" \
	        $(CURDIR)/benches/$$bench.sp > $${bench}_$$label.sp; \
	      PDK=ihp-sg13g2 ngspice -b $${bench}_$$label.sp > $${bench}_$$label.log || exit 1; \
	    done; \
	    grep '^overlap' cp_overlap_$$label.log; \
	  done; \
	done | tee overlap.txt
	$(PYTHON) -m moorlc.cp_long build/study/cp_long

# The VCO's and the charge pump's datasheets in doc/, committed, from sign-off's spec run, the VCO's six-point
# long form (python3 benches/vco_study.py whole) and make cp-long, all in build/. Name the commit of the sources
# of each run when it is not HEAD; DATASHEET_TUNING=signoff plots sign-off's three tuning points instead.
DATASHEET_TUNING ?= whole
SIGNOFF_COMMIT ?= $(shell git rev-parse --short HEAD)
STUDY_COMMIT ?= $(SIGNOFF_COMMIT)
CP_COMMIT ?= $(SIGNOFF_COMMIT)
SCHEMATIC_COMMIT ?= $(SIGNOFF_COMMIT)
datasheets: | $(REQUIREMENTS)
	$(PYTHON) -m moorlc.datasheet build --to doc --tuning $(DATASHEET_TUNING) \
	  --signoff-commit $(SIGNOFF_COMMIT) --study-commit $(STUDY_COMMIT) --cp-commit $(CP_COMMIT) \
	  --schematic-commit $(SCHEMATIC_COMMIT)

# Study outside CI: sign-off's tran bench on the VCO's schematic at the five corners, for the datasheet's
# schematic view
schematic-band: all
	signoff sim signoff/vco.toml tran --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
	  --out build/signoff/vco_schematic

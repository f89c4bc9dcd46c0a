# rioloop build and sign-off
#
# Every block of BLOCKS is built and signed off; adding a block is adding its name here. A block NAME has its
# package rioloop/blocks/NAME (with its templates and its layout recipe layout.py), design/NAME.toml and
# signoff/NAME.toml. Each step has a target for one block (netlist-NAME, layout-NAME, ...) and one for all.
# The targets of one block are pattern rules, which make does not look up for a .PHONY target, so they are not listed there.

BLOCKS := pwl_cell

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

STEPS := netlist benches layout layout-checks extract views signoff

.PHONY: all venv lock test clean $(STEPS)

all: benches extract

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# copy the locked specification; signoff/pending is the project's own after the first copy
lock:
	rsync -rl --exclude pending ../shared/lock/ .

$(foreach step,$(STEPS),$(eval $(step): $(addprefix $(step)-,$(BLOCKS))))

netlist-%: venv
	$(PY) -m rioloop netlist --block $*

benches-%: netlist-%
	$(PY) -m rioloop benches --block $*

# give klayout its own TMPDIR, because the kit's pycell library writes fixed names such as
# via_stack_code_pre.py there and deletes them, which races between builds run side by side
layout-%: netlist-%
	mkdir -p build/layout build/layout/tmp
	TMPDIR=$(abspath build/layout/tmp) KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r rioloop/blocks/$*/layout.py \
		-rd netlist=build/netlist/$*.spice -rd design=design/$*.toml -rd output=build/layout/$*.gds

# own checks of the built layout: common centroid, net labels, LU.b and wide-metal spacing
layout-checks-%: layout-%
	$(PY) -m rioloop.checks.centroid build/layout/$*.gds --block $*
	$(PY) -m rioloop.checks.labels build/layout/$*.gds --block $*
	$(PY) -m rioloop.checks.rules build/layout/$*.gds

# wire R and C of the built layout, on the schematic's devices and names
extract-%: layout-%
	$(PY) -m rioloop.extract build/layout/$*.gds --schematic build/netlist/$*.spice --output build/pex/$*.spice

# LEF abstract of the built layout, and the xschem testbench netlisted with the kit's xschemrc
views-%: layout-%
	$(PY) -m rioloop.views --block $* lef build/layout/$*.gds --output build/views/$*.lef
	$(PY) -m rioloop.views --block $* xschem views/$*_tb.sch --output build/views/$*_tb.spice \
		--subckt build/netlist/$*.spice

# BUILT=1 signs off what an earlier make built, without building it again
signoff-%: $(if $(BUILT),,benches-% layout-checks-% extract-% views-%)
	signoff run signoff/$*.toml

test: venv
	$(PY) -m pytest -v

clean:
	rm -rf build

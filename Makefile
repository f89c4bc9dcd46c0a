# rioloop build and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELL := pwl_cell
NETLIST := build/netlist/$(CELL).spice
GDS := build/layout/$(CELL).gds
EXTRACTED := build/pex/$(CELL).spice
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all venv lock netlist benches layout layout-checks extract views signoff test clean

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

netlist: venv
	$(PY) -m rioloop netlist

benches: netlist
	$(PY) -m rioloop benches

layout: netlist
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r rioloop/layout.py \
		-rd netlist=$(NETLIST) -rd design=design/$(CELL).toml -rd output=$(GDS)

# own checks of the built layout: common centroid, net labels, LU.b and wide-metal spacing
layout-checks: layout
	$(PY) -m rioloop.centroid $(GDS)
	$(PY) -m rioloop.labels $(GDS)
	$(PY) -m rioloop.rules $(GDS)

# wire R and C of the built layout, on the schematic's devices and names
extract: layout
	$(PY) -m rioloop.extract $(GDS) --schematic $(NETLIST) --output $(EXTRACTED)

# LEF abstract of the built layout, and the xschem testbench netlisted with the kit's xschemrc
views: layout
	$(PY) -m rioloop.views lef $(GDS) --output build/views/$(CELL).lef
	$(PY) -m rioloop.views xschem views/$(CELL)_tb.sch --output build/views/$(CELL)_tb.spice --subckt $(NETLIST)

signoff: benches layout-checks extract views
	signoff run signoff/$(CELL).toml

test: venv
	$(PY) -m pytest -v

clean:
	rm -rf build

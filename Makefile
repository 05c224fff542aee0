PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/macslew.toml
BENCHES := slew steps merit ac acboost wake reenable supply follow offset noise nobias block_boost boost_zone

CORNERS := tt,ss_cold,sf_cold,fs_hot,ff_hot
CORNER ?= tt
VDD ?= 1.8
T ?= 27

DEV ?= nfet
GMID ?= 14
L ?= 0.5
ID ?= 20e-6

# process and temperature pick the locked corner whose models, resistors and capacitors are used
corner_name = $(strip $(if $(filter tt,$(CORNER)),tt,\
	$(if $(filter ss sf fs ff,$(CORNER)),$(CORNER)_$(if $(filter -%,$(T)),cold,hot),\
	$(error CORNER must be tt, ss, sf, fs or ff))))

.PHONY: all tables size sim op cmsweep crossings offset300 pdtable gds wires picture layout test check model burst classa datasheet clean

all: check

tables:
	$(PYTHON) -m macslew.tables --out build/tables

size:
	$(PYTHON) -m macslew.size --dev $(DEV) --gmid $(GMID) --l $(L) --id $(ID) --corner $(CORNER) --tables build/tables

# every bench runs; the exit status is 1 if any missed a row
sim: gds
	@status=0; for bench in $(BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(corner_name) --at vdd=$(VDD) --at temp=$(T) || status=1; \
	done; exit $$status

# device currents and margins, schematic only because extraction renumbers the devices
op:
	$(SIGNOFF) sim benches/op.toml op --schematic --corner tt,ss_cold,sf_cold,fs_hot,ff_hot --at vicm=0.2,0.9,vdd-0.2 --out build/op

# hand-over of the input pairs, 10 mV common-mode steps at the slow cold corner
cmsweep:
	$(SIGNOFF) sim $(CONFIG) ac --corner ss_cold --samples 0 --at vicm=$$($(PYTHON) -c "print(','.join(f'{0.6 + 0.01*k:.2f}' for k in range(41)))")

# ac, slew and the missing bias at the 32 crossings of process, supply, temperature and passives
crossings:
	$(PYTHON) -m macslew.crossings

# terminal voltages and drain current of every transistor asleep, fast and hot
pdtable:
	$(PYTHON) -m macslew.pdtable

# offset spread against the stretch row, 300 fixed-seed samples
offset300:
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 300 --out build/offset300

test:
	$(PYTHON) -m pytest -q tests

# every drawn block and the assembly, from the layout script
gds:
	$(PYTHON) layout/macslew.py

# capacitance of the assembly's own wires, from Magic, for the top cell's wire loads
wires:
	$(PYTHON) layout/macslew.py --wires

# doc/layout.png from the assembly
picture: gds
	$(PYTHON) layout/picture.py

# drc, lvs and extraction of each block, and each block's own row
layout: gds
	$(SIGNOFF) run signoff/macslew_layout.toml

check: test gds
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		$(SIGNOFF) run $$config; \
	done

# the model fitted at each locked corner, parameters under build/model
model: gds
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS) --out build/model/runs
	$(PYTHON) -m macslew.modelbench --collect build/model/runs --corners $(CORNERS) --out build/model

# the burst record replayed on the model at each corner and on the transistors at tt
burst: model
	$(PYTHON) -m macslew.burst --deck
	$(SIGNOFF) sim benches/burst.toml burst --corner tt --out build/burst/tt
	$(PYTHON) -m macslew.burst

# two class-A Miller amplifiers through the slew, ac and supply benches beside Macslew
classa: gds
	$(PYTHON) -m macslew.classa

# doc/datasheet.md and its plots, from its own signoff sim runs and the model, burst and class-A results
datasheet: model burst classa
	$(PYTHON) -m macslew.datasheet

clean:
	rm -rf build

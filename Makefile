PYTHON := .venv/bin/python
CONFIG := signoff/gimbalclock.toml
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LOOP_RUN := build/signoff/gimbalclock.sim.loop/spec/loop/tt
MODEL_RUN := build/signoff/gimbalclock.sim.model/spec/model/tt

.PHONY: all venv rtl test layout layout-plot loop div bias-startup model phase-noise tuning osc drift drift-sweep pump logic crossings signoff clean

all: rtl

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib cocotb pytest

rtl: venv
	$(PYTHON) tb/cosim.py build

test: rtl
	$(PYTHON) -m pytest tests -q

# the loop at typical, with its lock and step plots
loop: rtl
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) tb/lock_plot.py $(LOOP_RUN) doc/plots/lock_tt.png
	$(PYTHON) tb/step_plot.py $(LOOP_RUN) doc/plots/step_tt.png

div: rtl
	signoff sim $(CONFIG) div --corner tt

bias-startup:
	signoff sim $(CONFIG) bias_startup --corner tt

model: rtl
	signoff sim $(CONFIG) model --corner tt

# phase noise by source and tuning curves, both at typical, from the model bench's run folder
phase-noise: model
	$(PYTHON) tb/phase_noise_plot.py $(MODEL_RUN) doc/plots/phase_noise_tt.png

tuning: model
	$(PYTHON) tb/tuning.py $(MODEL_RUN)/header.spice $(MODEL_RUN)/cells.spice --plot doc/plots/tuning_tt.png

osc: venv
	signoff sim $(CONFIG) osc --corner tt

drift: venv
	signoff sim $(CONFIG) drift --corner tt

# the drift bench and its bias runs over the supply range at every corner, once and outside CI
drift-sweep: venv
	$(PYTHON) tb/drift_sweep.py

pump: venv
	signoff sim $(CONFIG) pump --corner tt

logic: venv
	signoff sim $(CONFIG) logic

# each block's shortest bench at the corner crossings, once and outside CI
crossings: venv
	$(PYTHON) tb/crossings.py

# the drawn ring, and the schematic that its lvs compares: the ring without its wire estimates
layout: build/gds/ring.gds build/lvs/ring.spice

build/gds/ring.gds: layout/ring.py cells/ring.spice
	$(KLAYOUT_PYTHON) layout/ring.py cells/ring.spice $@

build/lvs/ring.spice: cells/ring.spice
	mkdir -p $(@D)
	grep -v '^cwph' $< > $@

layout-plot: build/gds/ring.gds
	$(KLAYOUT_PYTHON) layout/plot_ring.py build/gds/ring.gds doc/plots/ring_layout.png

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build

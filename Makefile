PYTHON := .venv/bin/python
CONFIG := signoff/gimbalclock.toml
LOOP_RUN := build/signoff/gimbalclock.sim.loop/spec/loop/tt

.PHONY: all venv rtl test loop div bias-startup tuning signoff clean

all: rtl

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib cocotb pytest

rtl: venv
	$(PYTHON) tb/cosim.py build

test: rtl
	$(PYTHON) -m pytest tests -q

# the loop at typical, with its lock plot
loop: rtl
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) tb/lock_plot.py $(LOOP_RUN) doc/plots/lock_tt.png

div: rtl
	signoff sim $(CONFIG) div --corner tt

bias-startup:
	signoff sim $(CONFIG) bias_startup --corner tt

tuning: venv
	$(PYTHON) tb/tuning.py

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build

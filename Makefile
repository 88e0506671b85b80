# Inistep build

VENV := build/venv
PYTHON := $(VENV)/bin/python
CONV_RUN := build/signoff/inistep.sim.conv/spec/conv/tt

.PHONY: all clean demo test

all: build/sequencer.vvp cells/caparray.spice

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o build/sequencer.vvp rtl/sequencer.sv

# The array netlist is written by its script; check that the committed one is current
cells/caparray.spice: cells/caparray.py
	python3 cells/caparray.py

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

demo: all $(VENV)/done
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/inistep.toml conv --corner tt
	$(PYTHON) benches/plot.py $(CONV_RUN)/conv.dat build/conversion.png

test: all $(VENV)/done
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

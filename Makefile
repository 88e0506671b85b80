# Inistep build

VENV := build/venv
PYTHON := $(VENV)/bin/python
CONV_RUN := build/signoff/inistep_schematic.sim.conv/spec/conv/tt
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
DRAWN := ota tgate caparray levelshift trackhold nonoverlap
REDUCED := ota tgate nonoverlap levelshift trackhold
CORNERS := tt slow_cold fast_hot

.PHONY: all clean demo test layout reduced core rules pictures crossings steps plots noise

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
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/inistep_schematic.toml conv --corner tt
	$(PYTHON) benches/plot.py $(CONV_RUN)/conv.dat build/conversion.png

# Drawn cells and the core placed from them
layout: $(DRAWN:%=build/gds/%.gds) build/gds/cdac.gds

build/gds/cdac.gds: layout/cdac.py layout/kit.py $(DRAWN:%=build/gds/%.gds)
	$(PYTHON_EXE) layout/cdac.py

build/gds/%.gds: layout/%.py layout/kit.py
	$(PYTHON_EXE) layout/$*.py

# The core netlist with the drawn core's own wiring, which the benches of the extracted core include
core: build/core/cdac.spice

build/core/cdac.spice: build/gds/cdac.gds cells/cdac.spice layout/wiring.py
	$(PYTHON_EXE) layout/wiring.py build/gds/cdac.gds cells/cdac.spice $@ --pdk-root $(PDK_ROOT)

# Extracted drawn cells
.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract signoff/$*.toml $*

# Extracted OTA and switch with their parallel fingers merged, for the core's benches
reduced: $(REDUCED:%=build/reduced/%.spice)

build/reduced/%.spice: build/extracted/%.spice layout/reduce.py
	python3 layout/reduce.py $< $@

# Ratio-trim steps of the extracted array; `make steps` renews the committed table

build/steps/ratio_steps.csv: build/extracted/caparray.spice trim/ratio_steps.py benches/caparray_bench.py $(VENV)/done
	$(PYTHON) trim/ratio_steps.py $@

steps: build/steps/ratio_steps.csv
	cp build/steps/ratio_steps.csv trim/ratio_steps.csv

# Tie distance and wide-metal spacing on every drawn cell and on the core
rules: layout $(VENV)/done
	$(PYTHON) layout/rules.py $(DRAWN:%=build/gds/%.gds) build/gds/cdac.gds

# Pictures of the drawn cells for the datasheet
pictures: layout $(VENV)/done
	for cell in $(DRAWN) cdac; do $(PYTHON) layout/picture.py build/gds/$$cell.gds doc/$$cell.png || exit 1; done

# Datasheet curves from the folders of a whole sign-off run
plots: $(VENV)/done
	$(PYTHON) benches/datasheet_plots.py build/signoff --out doc

# Noise estimate at each corner, outside CI
noise: all $(VENV)/done
	for corner in $(CORNERS); do PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/inistep_schematic.toml noise --corner $$corner || exit 1; done

# Block benches at the crossings of the operating ranges, outside CI
crossings: all layout reduced core $(VENV)/done
	$(PYTHON) benches/crossings.py --jobs 4

test: all $(VENV)/done
	$(PYTHON) -m pytest -q -rx tests

clean:
	rm -rf build

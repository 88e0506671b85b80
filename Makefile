# Inistep build

.PHONY: all clean

all: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o build/sequencer.vvp rtl/sequencer.sv

clean:
	rm -rf build

# Channel build

export TMPDIR := /tmp

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: all clean

all: build/wake_sequencer.spice

# Sequencer netlist
build/wake_sequencer.v: rtl/wake_sequencer.sv synth/wake_sequencer.tcl
	mkdir -p build
	yosys -q -l build/wake_sequencer_synth.log -c synth/wake_sequencer.tcl

build/wake_sequencer.spice: build/wake_sequencer.v tools/verilog_to_spice.tcl
	tclsh tools/verilog_to_spice.tcl $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

clean:
	rm -rf build

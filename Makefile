# Channel build

export TMPDIR := /tmp

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all records test tool-tests sequencer-bench signoff crossed clean

all: build/wake_sequencer.spice build/gds/spad_core.gds records

# Sequencer netlist
build/wake_sequencer.v: rtl/wake_sequencer.sv synth/wake_sequencer.tcl
	mkdir -p build
	yosys -q -l build/wake_sequencer_synth.log -c synth/wake_sequencer.tcl

build/wake_sequencer.spice: build/wake_sequencer.v tools/verilog_to_spice.tcl
	tclsh tools/verilog_to_spice.tcl $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# Core layout and its snapshot
build/gds/spad_core.gds: layout/spad_core.py $(wildcard spice/*.spice)
	$(KLAYOUT) -r layout/spad_core.py

doc/spad_core_layout.png: build/gds/spad_core.gds layout/snapshot.py
	$(KLAYOUT) -r layout/snapshot.py

# Stimulus records, checked against a fresh run of their generator
records:
	tclsh tools/gen_records.tcl --check

# Tool tests, then every sign-off configuration
test: all tool-tests signoff

tool-tests: sequencer-bench
	tclsh tests/test_judge.tcl

# Sequencer RTL bench in Icarus
# Icarus cannot compile the kit's whole cell library, so only the clock-gate cell is taken from it.
build/lgcp.v: $(STDCELL)/verilog/sg13g2_stdcell.v
	mkdir -p build
	(echo '`timescale 1ns/10ps'; sed -n '/^module sg13g2_lgcp_1 /,/^endmodule/p' $<) > $@

sequencer-bench: build/lgcp.v
	iverilog -g2012 -o build/wake_sequencer_tb.vvp tb/wake_sequencer_tb.sv rtl/wake_sequencer.sv build/lgcp.v $(STDCELL)/verilog/sg13g2_udp.v
	vvp -n build/wake_sequencer_tb.vvp

signoff:
	@for config in $(SIGNED); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Crossed corners, outside CI
# Each block's shortest bench at the crossings of the specification's ranges; the results go in the
# design notes, misses too.
crossed: all
	-signoff run signoff/crossed/crossed_channel.toml
	-signoff run signoff/crossed/crossed_core.toml

clean:
	rm -rf build

# Channel build

export TMPDIR := /tmp

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

# Each KLayout run takes a temporary folder of its own: the kit's PCell library writes and then
# deletes fixed file names in it, so two builds at once (the planted faults') raced in /tmp.
KLAYOUT := tmp=$$(mktemp -d) && trap 'rm -rf "$$tmp"' EXIT && TMPDIR=$$tmp \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all records test tool-tests sequencer-bench flow plots signoff crossed candidates clean

all: build/wake_sequencer.spice build/gds/spad_core.gds build/model/Vrate_bench build/model/Vreplay_bench flow \
	records

# Sequencer netlist
build/wake_sequencer.v: rtl/wake_sequencer.sv synth/wake_sequencer.tcl
	mkdir -p build
	yosys -q -l build/wake_sequencer_synth.log -c synth/wake_sequencer.tcl

build/wake_sequencer.spice: build/wake_sequencer.v tools/verilog_to_spice.tcl
	tclsh tools/verilog_to_spice.tcl $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# Channel model
# The model never schedules a zero delay, but Verilator stops on the warning without the option.
build/model/Vrate_bench: model/rate_bench.sv model/spad_channel.sv
	mkdir -p build/model
	verilator --binary --timing --no-sched-zero-delay -O2 -j 2 --top-module rate_bench \
		--Mdir build/model/obj -o ../Vrate_bench model/rate_bench.sv model/spad_channel.sv

build/model/Vreplay_bench: model/replay_bench.sv model/spad_channel.sv
	mkdir -p build/model
	verilator --binary --timing --no-sched-zero-delay -O2 -j 2 --top-module replay_bench \
		--Mdir build/model/replay_obj -o ../Vreplay_bench model/replay_bench.sv model/spad_channel.sv

# Sequencer through the stock flow, timed at both corners
flow:
	flow/run_flow.sh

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

tool-tests: sequencer-bench build/model/Vrate_bench build/model/Vreplay_bench
	tclsh tests/test_judge.tcl
	tclsh tests/test_model.tcl

# Sequencer benches in Icarus, on the RTL and the netlist
sequencer-bench: build/wake_sequencer.v
	bash tools/logic_bench.sh --check

# Datasheet plots from the last sign-off run
plots:
	python3 tools/plot_results.py --run build/signoff/channel --out doc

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

# Comparator candidates, outside CI
# Each candidate runs alone on the channel's reference and bias; the results go in the failure notes.
candidates:
	for candidate in today static switched; do \
		signoff sim signoff/candidates/comparator.toml comparator -D timer=signoff/candidates/$$candidate \
			-D bias=signoff/candidates/$$candidate --out build/signoff/candidates/$$candidate || exit 1; \
	done
	signoff sim signoff/candidates/comparator.toml comparator --out build/signoff/candidates/built

clean:
	rm -rf build

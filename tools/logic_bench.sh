#!/bin/bash
# Sequencer logic benches

set -u -o pipefail

# Read the options
check=0
if [ "${1:-}" = "--check" ]; then
    check=1
elif [ $# -gt 0 ]; then
    echo "usage: tools/logic_bench.sh [--check]" >&2
    exit 2
fi

out=build/logic
rate_hz=20000000
seed=1
time_limit=600

stop() {
    echo "logic bench: cannot run: $*" >&2
    exit 1
}

# Check tools and sources
for tool in iverilog vvp make yosys timeout; do
    command -v $tool > /dev/null || stop "$tool is not on the path"
done
[ -n "${PDK_ROOT:-}" ] || stop "PDK_ROOT is not set"
stdcell=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for file in rtl/wake_sequencer.sv model/spad_channel.sv tb/wake_sequencer_tb.sv \
            tb/wake_sequencer_reset_tb.sv $stdcell/sg13g2_stdcell.v $stdcell/sg13g2_udp.v; do
    [ -f "$file" ] || stop "$file is missing"
done
mkdir -p $out
rm -f $out/*.vvp $out/*.log

# Bring the netlist up to date
echo "logic bench: synthesising build/wake_sequencer.v if the RTL is newer"
make -s build/wake_sequencer.v || stop "synthesis failed"

# Cut the kit cells of the RTL and the netlist
# Icarus rejects the kit's ifnone path lines, so they are dropped; every delay in them is zero
# and no function goes with them.
cells=$(grep -h -o '\bsg13g2_[a-z0-9_]*' rtl/wake_sequencer.sv build/wake_sequencer.v | sort -u)
[ -n "$cells" ] || stop "neither the RTL nor the netlist names a kit cell"
echo '`timescale 1ns / 10ps' > $out/cells.v
for cell in $cells; do
    sed -n "/^module $cell /,/^endmodule/p" $stdcell/sg13g2_stdcell.v > $out/cell.v
    [ -s $out/cell.v ] || stop "$cell is not in the kit's Verilog"
    sed '/^[[:space:]]*ifnone[[:space:]]*$/{N;d}' $out/cell.v >> $out/cells.v
done
rm -f $out/cell.v
echo "logic bench: cells" $cells

# Compile each bench on the RTL and on the netlist
compile() {
    local top=$1 design=$2 name=$3
    shift 3
    echo "logic bench: compiling $name"
    iverilog -g2012 -s $top -o $out/$name.vvp "$@" $design $out/cells.v $stdcell/sg13g2_udp.v \
        || stop "$name did not compile"
}

compile wake_sequencer_tb rtl/wake_sequencer.sv bench_rtl tb/wake_sequencer_tb.sv model/spad_channel.sv
compile wake_sequencer_tb build/wake_sequencer.v bench_netlist tb/wake_sequencer_tb.sv model/spad_channel.sv
compile wake_sequencer_reset_tb rtl/wake_sequencer.sv reset_rtl tb/wake_sequencer_reset_tb.sv
compile wake_sequencer_reset_tb build/wake_sequencer.v reset_netlist tb/wake_sequencer_reset_tb.sv

# Run one simulation and add up its figure
# Each log line is shown with the run's name in front, so that only the totals below read as
# figures.
simulate() {
    local name=$1 figure=$2 status lines
    echo "logic bench: running $name"
    timeout $time_limit vvp -n $out/$name.vvp +rate_hz=$rate_hz +seed=$seed > $out/$name.log 2>&1
    status=$?
    sed "s/^/  $name: /" $out/$name.log
    [ $status -eq 0 ] || stop "$name exited with status $status"
    if grep -q -E '^(ERROR|FATAL|Error|error)' $out/$name.log; then
        stop "$name reported an error"
    fi
    lines=$(grep -c -E "^$figure = [0-9]+\$" $out/$name.log)
    [ "$lines" = 1 ] || stop "$name printed $lines lines of '$figure = N', 1 expected"
    total[$figure]=$((total[$figure] + $(sed -n "s/^$figure = \([0-9]*\)\$/\1/p" $out/$name.log)))
}

declare -A total=([failures]=0 [unknown_outputs]=0)
simulate bench_rtl failures
simulate bench_netlist failures
simulate reset_rtl unknown_outputs
simulate reset_netlist unknown_outputs
failures=${total[failures]}
unknown_outputs=${total[unknown_outputs]}

# Print the figures
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"

# Fail on any failed check under --check
if [ $check -eq 1 ] && [ $failures -ne 0 -o $unknown_outputs -ne 0 ]; then
    exit 1
fi
exit 0

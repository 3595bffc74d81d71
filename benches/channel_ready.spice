* Channel with READY held

* For decks that hold READY high from start to end and judge the analog path: deadtime, counting,
* rearm, after_rearm, gate_glitch, gate_arrival and gate_short. The sequencer's 356 devices cost
* about 70% of every time step while it sits idle, so here the channel's sequencer instance is a kit
* tie-high cell on the switched rail, which holds READY as the sequencer does after READY; the rest
* is spad_channel itself. The sequencer's wake-up, reset and clock gate are judged on transistors in
* the decks that take channel.spice.
.include ../spice/spad_channel.spice

.subckt wake_sequencer clk pd refok ready VDD VSS
xhold ready VDD VSS sg13g2_tiehi
.ends wake_sequencer

xchan vdd vddh 0 anode pd gate clk ready pulse spad_channel

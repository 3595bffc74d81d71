* Whole channel

.include ../spice/spad_channel.spice
.include ../build/wake_sequencer.spice
xchan vdd vddh 0 anode pd gate clk ready pulse spad_channel

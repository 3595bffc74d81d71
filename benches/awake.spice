* Awake start for short decks

* PD is low and the clock stopped from the start, so the operating point is the channel after READY,
* with the reference, bias and rails at their DC levels. A deck whose operating point is not awake
* never opens the gate, so its measures fail. Decks on the whole channel also take
* awake_sequencer.spice.
vpd pd_src 0 0
vclk clk_src 0 0
.include awake_state.spice

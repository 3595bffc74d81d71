* Channel with READY held

* For decks that hold READY high from start to end and judge the analog path: deadtime, counting,
* gate_glitch and gate_arrival. The sequencer's 356 devices cost about 70% of every time step while
* it sits idle, so here a kit tie-high cell on the switched rail holds READY, as the sequencer does
* after READY.
* Its wake-up, reset and clock gate are judged on transistors in the decks that take channel.spice.
.include ../spice/spad_channel.spice
.include ../build/wake_sequencer.spice

.subckt spad_channel_ready vdd vddh vss anode pd gate clk ready pulse
xswitch vdd vddh vss pd vdds pdh supply_switch
xref vdds vss vbp nloop nloop refok pdh reference
xbias vdds vddh vss vbp ir ith icmp vcasc vq pdh bias
xhold ready vdds vss sg13g2_tiehi    $ the sequencer after READY
xcore anode gate ready pulse vdds vddh vss pdh vq vcasc ir ith icmp spad_core

* Switched rail decoupling
* The MOS capacitor holds the counter's roll-over to under 30 mV of droop. It sits on the switched
* rail, so it draws nothing in power-down.
xcdec vdds vss cap_cmim w=36u l=36u    $ about 2 pF
xmdec vss vdds vss vss sg13_lv_nmos w=80u l=16u ng=8 as=27.2p ad=27.2p ps=160.68u pd=160.68u    $ about 16 pF of thin-oxide gate, 1280 um2

* Wire loads
cw1 refok vss 5f
cw2 ready vss 10f
cw3 vdds vss 50f
.ends spad_channel_ready

xchan vdd vddh 0 anode pd gate clk ready pulse spad_channel_ready

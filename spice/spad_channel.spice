* SPAD channel
.include supply_switch.spice
.include reference.spice
.include bias.spice
.include spad_core.spice

.subckt spad_channel vdd vddh vss anode pd gate clk ready pulse
xswitch vdd vddh vss pd vdds pdh supply_switch
xref vdds vss vbp nloop nloop refok pdh reference
xbias vdds vddh vss vbp ir ith icmp vcasc vq pdh bias
xseq clk pd refok ready vdds vss wake_sequencer
xcore anode gate ready pulse vdds vddh vss pdh vq vcasc ir ith icmp spad_core

* Switched rail decoupling
xcdec vdds vss cap_cmim w=36u l=36u    $ about 2 pF, holds vdds through logic edges

* Wire loads
cw1 refok vss 5f
cw2 ready vss 10f
cw3 vdds vss 50f
.ends spad_channel

* Channel test rig

* Solver settings
* The kit's MOS models have no Newton limiting, and ngspice starts a rejected step again from its
* last iterate, so a step taken straight through a full-swing edge turns every node to NaN
* ('timestep too small'). The charge tolerance is set below the charge of a femtofarad logic node,
* and the truncation tolerance tightened, so that the step control itself shortens the step through
* every switching edge. Every deck also limits the step to 0.5 ns, because the comparator's
* regeneration starts too abruptly for the truncation control to see it coming. Gear integration
* keeps the supply currents free of the ringing of the trapezoidal rule. KLU and a 1 Tohm shunt on
* every node help the operating point; the shunts draw at most 3.6 pA a node, under 1 nA in all,
* which the supply currents include. The decks that time no dead-time term raise chgtol to 1e-15
* after this line (untimed.spice).
.option method=gear chgtol=1e-16 trtol=3 klu rshunt=1e12
.include spad_model.spice

* Supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* Pins through their source impedance
rpd pd_src pd 1k
rgate gate_src gate 1k
rclk clk_src clk 1k

* Output loads
* The channel itself, xchan, comes from channel.spice or channel_ready.spice.
xload_pulse pulse_load pulse vdd 0 sg13g2_inv_1
xload_ready ready_load ready vdd 0 sg13g2_inv_1

* SPAD on the bench cathode, with its bond pad and lead on the anode
vcathode cathode 0 {15 + vex}
xspad cathode anode arrival tag release fire afterpulse spad_model vbd=15 vex={vex}
cpad anode 0 80f

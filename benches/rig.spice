* Channel test rig

* Solver settings
* The kit's MOS models have no Newton limiting, and an iterate that flies off at a large switching
* event turns every node to NaN, which ngspice reports as 'timestep too small'. Gear integration
* did so after clock and comparator edges, and the trapezoidal rule with the default truncation
* tolerance did so once in twelve wake-ups. Trapezoidal integration with a looser truncation
* tolerance, under the 0.1 ns step limit that every deck sets, passed most points tried, but
* still stops at ff_hot with VDDH 3.0 V and in the re-arm deck. KLU and a
* 1 Tohm shunt on every node help the operating point; the shunts draw at most 3.6 pA a node, under
* 1 nA in all, which the supply currents include.
.option method=trap trtol=30 klu rshunt=1e12
.include ../spice/spad_channel.spice
.include ../build/wake_sequencer.spice
.include spad_model.spice

* Supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* Pins through their source impedance
rpd pd_src pd 1k
rgate gate_src gate 1k
rclk clk_src clk 1k

* Channel with its output loads
xchan vdd vddh 0 anode pd gate clk ready pulse spad_channel
xload_pulse pulse_load pulse vdd 0 sg13g2_inv_1
xload_ready ready_load ready vdd 0 sg13g2_inv_1

* SPAD on the bench cathode
vcathode cathode 0 {15 + vex}
xspad cathode anode arrival tag release fire afterpulse spad_model vbd=15 vex={vex}

* Channel test rig

* Solver settings
* KLU and a 10 Gohm shunt on every node keep the operating point from diverging where deep-off devices
* at 0 C leave nodes with almost no conductance. The shunts draw at most about 0.1 nA a node.
.option method=gear klu rshunt=1e10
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

Gate opening of the channel, started awake
.include rig.spice
.include channel.spice
.include awake.spice
.include awake_sequencer.spice

* Gate opening at 20 ns
vgate gate_src 0 pwl(0 0 20n 0 20.0001n {vdd})
varrival arrival 0 0
vrelease release 0 0

.save v(vdd) v(vddh) v(cathode) v(gate) v(anode) v(xchan.xcore.gonb) v(xchan.xcore.xfront_rg)

.control
tran 0.1n 60n 0 0.5n
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2
let vex = v(cathode)[0] - 15
let back = vex * 0.1
let mid = vex * 0.5

* Crossing times from the gate edge at its pin
meas tran at_gate when v(gate)=$&half rise=1 td=19n
meas tran at_shifter when v(xchan.xcore.gonb)=$&halfh fall=1 td=19n
meas tran at_recharge when v(xchan.xcore.xfront_rg)=$&halfh rise=1 td=19n
meas tran at_half when v(anode)=$&mid fall=1 td=19n
meas tran at_open when v(anode)=$&back fall=1 td=19n
meas tran anode_closed find v(anode) at=19n
let shifter_ns = (at_shifter - at_gate) * 1e9
let recharge_gate_ns = (at_recharge - at_gate) * 1e9
let anode_half_ns = (at_half - at_gate) * 1e9
let gate_open_ns = (at_open - at_gate) * 1e9
print anode_closed shifter_ns recharge_gate_ns anode_half_ns gate_open_ns
.endc
.end

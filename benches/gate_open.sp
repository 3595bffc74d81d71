Gate opening of the channel, started awake
.include rig.spice
.include awake.spice

* Awake, gate opening at 20 ns
vpd pd_src 0 0
vgate gate_src 0 pwl(0 0 20n 0 20.1n {vdd})
varrival arrival 0 0
vrelease release 0 0

.save v(gate) v(anode) v(xchan.xcore.gonb) v(xchan.xcore.rchhb) v(xchan.xcore.xfront.rg)

* Crossing times from the gate edge at its pin
.meas tran gate_shifter trig v(gate) val={vdd/2} rise=1 targ v(xchan.xcore.gonb) val={vddh/2} fall=1
.meas tran gate_recharge trig v(gate) val={vdd/2} rise=1 targ v(xchan.xcore.xfront.rg) val={vddh/2} rise=1 td=15n
.meas tran gate_anode_half trig v(gate) val={vdd/2} rise=1 targ v(anode) val={0.5*vex} fall=1 td=15n
.meas tran gate_open trig v(gate) val={vdd/2} rise=1 targ v(anode) val={0.1*vex} fall=1 td=15n
.meas tran anode_closed find v(anode) at=19n

.control
tran 0.2n 60n
let shifter_ns = gate_shifter * 1e9
let recharge_gate_ns = gate_recharge * 1e9
let anode_half_ns = gate_anode_half * 1e9
let gate_open_ns = gate_open * 1e9
print anode_closed shifter_ns recharge_gate_ns anode_half_ns gate_open_ns
.endc
.end

Core terms for the channel model
.option method=gear chgtol=1e-16 trtol=3 klu rshunt=1e12

* Supplies
* The switched rail comes through the supply switch's on-resistance with the channel's decoupling.
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
rswitch vdd vdds 100
xcdec vdds 0 cap_cmim w=36u l=36u
cwdds vdds 0 60f

* Bias at the levels that the bias block gives at this corner
* The bias lines carry no wire load here, because the bias run measures the ramp line's capacitance
* with the bias block's wiring on it.
iir vdds ir {ir_ua * 1u}
iith vdds ith {ith_ua * 1u}
iicmp vdds icmp {icmp_ua * 1u}
vvq vq_src 0 {vq_v}
rvq vq_src vq 10k
vvcasc vcasc_src 0 {vcasc_v}
rvcasc vcasc_src vcasc 10k

* Control pins through their source impedance
* The core leaves power-down at 1 ns and opens its gate at 5 ns.
vpdh pdh_src 0 pwl(0 {vddh} 1n {vddh} 1.1n 0)
rpdh pdh_src pdh 1k
vready ready_src 0 {vdd}
rready ready_src ready 1k
vgate gate_src 0 pwl(0 0 5n 0 5.1n {vdd})
rgate gate_src gate 1k

* Core with its output load
xcore anode gate ready pulse vdds vddh 0 pdh vq vcasc ir ith icmp spad_core
xload pulse_load pulse vdd 0 sg13g2_inv_1

* SPAD on the bench cathode
.include spad_model.spice
vcathode cathode 0 {15 + vex}
xspad cathode anode arrival tag release fire afterpulse spad_model vbd=15 vex={vex}
cpad anode 0 80f

* One arrival at 30 ns
vfirst first 0 pwl(0 0 29.95n 0 30n 1 30.1n 1 30.15n 0)

* A second arrival as the recharge re-arms the SPAD
* Between 40 and 64 ns the junction's first pass above 60% of excess bias starts a latched 0.1 ns
* arrival (arrival_timers.spice), so it fires in full while the recharge gate is still on and the
* recharge switch holds it. The first event's anode is back after 48 ns at every corner, and the held
* event re-arms after 67 ns. An arrival held high instead left the SPAD model half fired at its
* arming threshold.
.include arrival_timers.spice
vwindow window 0 pwl(0 0 40n 0 40.1n 1 64n 1 64.1n 0)
bpass pass 0 v = 0.5 * (1 + tanh(max(-20, min(20, (v(xspad.excess) - 0.6 * {vex}) / 0.01)))) * v(window)
xsecond pass window second latched_arrival
barrival arrival 0 v = v(first) + v(second)
vrelease release 0 0

.save v(vdd) v(vddh) v(cathode) v(anode) v(gate) v(fire) v(xspad.excess) v(xcore.detb) v(ir) v(ith)
+ v(xcore.xtimer_cmp) v(xcore.rch) v(xcore.xfront_rg) v(pulse)

.control
tran 10p 80n 0 100p
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2
let back = (v(cathode)[0] - 15) * 0.1
let armed = (v(cathode)[0] - 15) * 0.5

* Gate opening
meas tran at_open when v(gate)=$&half rise=1
meas tran at_open_armed when v(xspad.excess)=$&armed rise=1 td=5n

* Event steps
* The crossing is extrapolated from the ramp 60 and 30 mV below VTH, where it is still straight.
let ramp = v(ir) - v(ith)
meas tran at_onset when v(fire)=0.5 rise=1 td=25n
meas tran at_det when v(xcore.detb)=$&half fall=1 td=25n
meas tran at_low when ramp=-0.06 rise=1 td=35n
meas tran at_near when ramp=-0.03 rise=1 td=35n
let at_cross = 2 * at_near - at_low
meas tran at_trip when v(xcore.xtimer_cmp)=$&half rise=1 td=35n
meas tran at_rchon when v(xcore.rch)=$&half rise=1 td=35n
meas tran at_gate when v(xcore.xfront_rg)=$&halfh rise=1 td=35n
meas tran at_back when v(anode)=$&back fall=1 td=35n
meas tran at_armed when v(xspad.excess)=$&armed rise=1 td=35n
meas tran at_pulse when v(pulse)=$&half rise=1 td=25n
meas tran at_rgoff when v(xcore.xfront_rg)=$&halfh fall=1 td=35n

* Held event
meas tran at_held when v(fire)=0.5 rise=2
meas tran at_held_det when v(xcore.detb)=$&half fall=2

* Threshold
meas tran vth_v find v(ith) at=25n

* Terms
let t_gate_ns = (at_open_armed - at_open) * 1e9
let t_det_ns = (at_det - at_onset) * 1e9
let t_h_ns = (at_cross - at_det) * 1e9
let t_cmp_ns = (at_trip - at_cross) * 1e9
let t_logic_ns = (at_rchon - at_trip) * 1e9
let t_shift_ns = (at_gate - at_rchon) * 1e9
let t_rch_ns = (at_back - at_gate) * 1e9
let t_rearm_ns = (at_armed - at_gate) * 1e9
let t_tail_ns = (at_rgoff - at_back) * 1e9
let t_out_ns = (at_pulse - at_det) * 1e9
let held_ns = (at_rgoff - at_held) * 1e9
let t_release_ns = (at_held_det - at_rgoff) * 1e9
let core_dead_time_ns = (at_back - at_onset) * 1e9
print t_gate_ns t_det_ns t_h_ns t_cmp_ns t_logic_ns t_shift_ns t_rch_ns t_rearm_ns vth_v
print t_tail_ns t_out_ns held_ns t_release_ns
print core_dead_time_ns
.endc
.end

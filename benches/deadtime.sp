Dead time of the channel, started awake
.include rig.spice
.include awake.spice

* Gate opening at 1.8 us, once awake
vgate gate_src 0 pwl(0 0 1.8u 0 1.8001u {vdd})

* Three isolated arrivals
varrival arrival 0 pwl(0 0 1.89995u 0 1.9u 1 1.9001u 1 1.90015u 0 1.99995u 0 2u 1 2.0001u 1 2.00015u 0
+ 2.09995u 0 2.1u 1 2.1001u 1 2.10015u 0)
vrelease release 0 0

.save v(vdd) v(vddh) v(xchan.vdds) v(cathode) v(anode) v(pulse) v(fire) v(xspad.excess) v(xchan.xcore.detb)
+ v(xchan.ir) v(xchan.ith) v(xchan.xcore.xtimer_cmp) v(xchan.xcore.rch)
+ v(xchan.xcore.xfront_rg)

.control
tran 0.1n 2.16u 0 0.5n
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2
let back = (v(cathode)[0] - 15) * 0.1
let armed = (v(cathode)[0] - 15) * 0.5

* Time every step of the first event
meas tran at_onset when v(fire)=0.5 rise=1 td=1.895u
meas tran at_det when v(xchan.xcore.detb)=$&half fall=1 td=1.895u
* The comparator can trip before the ramp reaches VTH under mismatch, so the crossing is extrapolated
* from the ramp 60 mV and 30 mV below VTH, where it is still straight.
let ramp = v(xchan.ir) - v(xchan.ith)
meas tran at_low when ramp=-0.06 rise=1 td=1.905u
meas tran at_near when ramp=-0.03 rise=1 td=1.905u
let at_cross = 2 * at_near - at_low
meas tran at_trip when v(xchan.xcore.xtimer_cmp)=$&half rise=1 td=1.905u
meas tran at_rchon when v(xchan.xcore.rch)=$&half rise=1 td=1.905u
meas tran at_gate when v(xchan.xcore.xfront_rg)=$&halfh rise=1 td=1.905u
meas tran at_back when v(anode)=$&back fall=1 td=1.905u
meas tran at_armed when v(xspad.excess)=$&armed rise=1 td=1.905u

* Time the later events
meas tran at_onset2 when v(fire)=0.5 rise=1 td=1.995u
meas tran at_back2 when v(anode)=$&back fall=1 td=2.005u
meas tran at_onset3 when v(fire)=0.5 rise=1 td=2.095u
meas tran at_back3 when v(anode)=$&back fall=1 td=2.105u

* Split the first event into its terms
let t_det_ns = (at_det - at_onset) * 1e9
let t_logic_ns = (at_rchon - at_trip) * 1e9
let t_h_ns = (at_cross - at_det) * 1e9
let t_cmp_ns = (at_trip - at_cross) * 1e9
let t_shift_ns = (at_gate - at_rchon) * 1e9
let t_rch_ns = (at_back - at_gate) * 1e9
let fixed_ns = t_det_ns + t_logic_ns + t_shift_ns + t_rch_ns
let t_arm_ns = (at_armed - at_onset) * 1e9
let dead_minus_arm_ns = (at_back - at_onset) * 1e9 - t_arm_ns
print t_det_ns t_logic_ns t_h_ns t_cmp_ns t_shift_ns t_rch_ns fixed_ns t_arm_ns dead_minus_arm_ns

* Ramp slope at its start against mid-ramp, where a kick on IR would show
let t_start1 = at_det + 1n
let t_start2 = at_det + 3n
let t_mid1 = at_det + 8n
let t_mid2 = at_det + 10n
meas tran ramp_start1 find v(xchan.ir) at=$&t_start1
meas tran ramp_start2 find v(xchan.ir) at=$&t_start2
meas tran ramp_mid1 find v(xchan.ir) at=$&t_mid1
meas tran ramp_mid2 find v(xchan.ir) at=$&t_mid2
let ir_start_ratio = (ramp_start2 - ramp_start1) / (ramp_mid2 - ramp_mid1)
print ir_start_ratio

* Deepest dip of the switched rail below VDD, from the wake-up to the end
meas tran vdds_lowest min v(xchan.vdds) from=0.2u to=2.16u
let vdds_droop_mv = (v(vdd)[0] - vdds_lowest) * 1e3
print vdds_droop_mv

* Report every event
let dead_time_ns = (at_back - at_onset) * 1e9
print dead_time_ns
let dead_time_ns = (at_back2 - at_onset2) * 1e9
print dead_time_ns
let dead_time_ns = (at_back3 - at_onset3) * 1e9
print dead_time_ns
.endc
.end

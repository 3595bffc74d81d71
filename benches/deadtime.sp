Dead time of the channel, started awake
.include rig.spice
.include channel_ready.spice
.include awake.spice

* Gate opening at 10 ns
vgate gate_src 0 pwl(0 0 10n 0 10.1n {vdd})

* One arrival, 50 ns after the gate opening
varrival arrival 0 pwl(0 0 59.95n 0 60n 1 60.1n 1 60.15n 0)
vrelease release 0 0

.save v(vdd) v(vddh) v(xchan.vdds) v(cathode) v(anode) v(pulse) v(fire) v(xspad.excess) v(xchan.xcore.detb)
+ v(xchan.ir) v(xchan.ith) v(xchan.xcore.xtimer_cmp) v(xchan.xcore.rch)
+ v(xchan.xcore.xfront_rg)

.control
tran 0.1n 100n 0 0.5n
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2
let back = (v(cathode)[0] - 15) * 0.1
let armed = (v(cathode)[0] - 15) * 0.5

* Time every step of the event
meas tran at_onset when v(fire)=0.5 rise=1 td=55n
meas tran at_det when v(xchan.xcore.detb)=$&half fall=1 td=55n
* The comparator can trip before the ramp reaches VTH under mismatch, so the crossing is extrapolated
* from the ramp 60 mV and 30 mV below VTH, where it is still straight.
let ramp = v(xchan.ir) - v(xchan.ith)
meas tran at_low when ramp=-0.06 rise=1 td=65n
meas tran at_near when ramp=-0.03 rise=1 td=65n
let at_cross = 2 * at_near - at_low
meas tran at_trip when v(xchan.xcore.xtimer_cmp)=$&half rise=1 td=65n
meas tran at_rchon when v(xchan.xcore.rch)=$&half rise=1 td=65n
meas tran at_gate when v(xchan.xcore.xfront_rg)=$&halfh rise=1 td=65n
meas tran at_back when v(anode)=$&back fall=1 td=65n
meas tran at_armed when v(xspad.excess)=$&armed rise=1 td=65n

* Split the dead time into its terms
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

* Recharge gate release against the anode's return
meas tran at_release when v(xchan.xcore.xfront_rg)=$&halfh fall=1 td=65n
let recharge_tail_ns = (at_release - at_back) * 1e9
print recharge_tail_ns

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

* Deepest dip of the switched rail below VDD, through the gate opening and the event
meas tran vdds_lowest min v(xchan.vdds) from=0 to=100n
let vdds_droop_mv = (v(vdd)[0] - vdds_lowest) * 1e3
print vdds_droop_mv

* Report the dead time
let dead_time_ns = (at_back - at_onset) * 1e9
print dead_time_ns

* Analysis time of the run
rusage time
.endc
.end

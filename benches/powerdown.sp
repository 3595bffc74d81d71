Power-down entered during a hold-off, then released
.include rig.spice
.include awake.spice

* Power-down from 30 ns, in the hold-off of the arrival at 20 ns, released at 1.53 us
vpd pd_src 0 pwl(0 0 30n 0 30.1n {vdd} 1.53u {vdd} 1.5301u 0)
vgate gate_src 0 {vdd}
varrival arrival 0 pwl(0 0 19.95n 0 20n 1 20.1n 1 20.15n 0)
vrelease release 0 0

.save v(pd) v(ready) v(pulse) v(xchan.vdds) i(vdd) i(vddh)

* Current from both supplies once settled
.meas tran vdd_pd avg i(vdd) from=0.5u to=1.5u
.meas tran vddh_pd avg i(vddh) from=0.5u to=1.5u

* Power-down cycle
.meas tran vdds_pd find v(xchan.vdds) at=1.5u
.meas tran ready_fall trig v(pd) val={vdd/2} rise=1 targ v(ready) val={vdd/2} fall=1
.meas tran pulse_in_hold when v(pulse)={vdd/2} rise=1
.meas tran wake_again trig v(pd) val={vdd/2} fall=1 targ v(ready) val={vdd/2} rise=1

.control
tran 0.5n 3.8u
let supply_current_na = -(vdd_pd + vddh_pd) * 1e9
let vdd_current_na = -vdd_pd * 1e9
let vddh_current_na = -vddh_pd * 1e9
let vdds_pd_mv = vdds_pd * 1e3
let ready_fall_ns = ready_fall * 1e9
let wake_after_pd_us = wake_again * 1e6
print supply_current_na vdd_current_na vddh_current_na vdds_pd_mv ready_fall_ns wake_after_pd_us
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat v(pulse) v(ready) v(pd)
.endc
.end

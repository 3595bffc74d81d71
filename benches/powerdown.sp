Power-down entered during a hold-off, then released
.include rig.spice

* Wake at 5 ns, power-down from 2.01 us in the hold-off of the arrival at 2 us, release at 3.51 us
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 2.01u 0 2.0101u {vdd} 3.51u {vdd} 3.5101u 0)
* The clock runs in two bursts, one for each wake-up, because each of its edges costs the
* simulator more than the rest of the deck.
vclk1 clk_first 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 75)
vclk2 clk_src clk_first pulse(0 {vdd} 3.52u 100p 100p 9.9n 20n 80)
vgate gate_src 0 pwl(0 0 1.9u 0 1.9001u {vdd})
varrival arrival 0 pwl(0 0 1.99995u 0 2u 1 2.0001u 1 2.00015u 0)
vrelease release 0 0

.save v(vdd) v(pd) v(ready) v(pulse) v(xchan.vdds) i(vdd) i(vddh)

.control
tran 0.1n 5.6u 0 0.5n
let half = v(vdd)[0] / 2

* Prove the hold-off was running
meas tran at_pulse when v(pulse)=$&half rise=1 td=1.99u

* Current from both supplies once settled
meas tran vdd_pd avg i(vdd) from=2.5u to=3.5u
meas tran vddh_pd avg i(vddh) from=2.5u to=3.5u
let vdd_current_na = -vdd_pd * 1e9
let vddh_current_na = -vddh_pd * 1e9
let supply_current_na = vdd_current_na + vddh_current_na
print vdd_current_na vddh_current_na supply_current_na

* Power-down cycle
meas tran vdds_pd find v(xchan.vdds) at=3.5u
meas tran at_pd when v(pd)=$&half rise=1 td=2u
meas tran at_ready_low when v(ready)=$&half fall=1 td=2u
meas tran at_release when v(pd)=$&half fall=1 td=3.5u
meas tran at_ready_again when v(ready)=$&half rise=1 td=3.5u
meas tran pulse_peak_before_ready_v max v(pulse) from=3.511u to=$&at_ready_again
let vdds_pd_mv = vdds_pd * 1e3
let ready_fall_ns = (at_ready_low - at_pd) * 1e9
let wake_after_pd_us = (at_ready_again - at_release) * 1e6
print vdds_pd_mv ready_fall_ns wake_after_pd_us
.endc
.end

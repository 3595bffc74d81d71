Power-down entered during a hold-off, then released
.include rig.spice
* The rig's charge tolerance: with the untimed decks' 1e-15 the run at ff_hot took 0.5 ns steps
* through the reference-good edge and stopped there ('timestep too small').
.include channel.spice
.include awake_state.spice
.include awake_sequencer.spice

* Awake at the start, power-down from 0.21 us in the hold-off of the arrival at 0.2 us, release at 1.71 us
vpd pd_src 0 pwl(0 0 0.21u 0 0.2101u {vdd} 1.71u {vdd} 1.7101u 0)
* The clock starts 0.3 us after the release, before the reference is good at every corner, so the
* sequencer still waits for REFOK; each clock edge costs the simulator more than the rest of the deck.
vclk clk_src 0 pulse(0 {vdd} 2.01u 100p 100p 9.9n 20n 60)
vgate gate_src 0 pwl(0 0 0.1u 0 0.1001u {vdd})
varrival arrival 0 pwl(0 0 0.19995u 0 0.2u 1 0.2001u 1 0.20015u 0)
vrelease release 0 0

.save v(vdd) v(pd) v(ready) v(pulse) v(xchan.vdds) i(vdd) i(vddh)

.control
tran 0.1n 3.3u 0 0.5n
let half = v(vdd)[0] / 2

* Prove the hold-off was running
meas tran at_pulse when v(pulse)=$&half rise=1 td=0.19u

* Current from both supplies once settled
meas tran vdd_pd avg i(vdd) from=0.7u to=1.7u
meas tran vddh_pd avg i(vddh) from=0.7u to=1.7u
let vdd_current_na = -vdd_pd * 1e9
let vddh_current_na = -vddh_pd * 1e9
let supply_current_na = vdd_current_na + vddh_current_na
print vdd_current_na vddh_current_na supply_current_na

* Power-down cycle
meas tran vdds_pd find v(xchan.vdds) at=1.7u
meas tran at_pd when v(pd)=$&half rise=1 td=0.2u
meas tran at_ready_low when v(ready)=$&half fall=1 td=0.2u
meas tran at_release when v(pd)=$&half fall=1 td=1.7u
meas tran at_ready_again when v(ready)=$&half rise=1 td=1.7u
meas tran pulse_peak_before_ready_v max v(pulse) from=1.711u to=$&at_ready_again
let vdds_pd_mv = vdds_pd * 1e3
let ready_fall_ns = (at_ready_low - at_pd) * 1e9
let wake_after_pd_us = (at_ready_again - at_release) * 1e6
print vdds_pd_mv ready_fall_ns wake_after_pd_us
.endc
.end

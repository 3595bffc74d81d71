Active current at a 10 MHz count rate, gate open, clock stopped and running
.include rig.spice
.include channel.spice
.include awake_state.spice
.include awake_sequencer.spice

* Awake start, the clock restarted at 1.25 us
* PD is low and the clock stopped at the operating point, as in awake.spice; from 1.25 us CLK runs
* on at 50 MHz, as the datasheet allows after READY.
vpd pd_src 0 0
vclk clk_src 0 pulse(0 {vdd} 1.25u 0.1n 0.1n 9.9n 20n)

* Gate open at 0.1 us, an arrival every 100 ns from 0.2 us
vgate gate_src 0 pwl(0 0 0.1u 0 0.1001u {vdd})
varrival arrival 0 pulse(0 1 0.2u 50p 50p 100p 100n)
vrelease release 0 0

.save v(vdd) v(pulse) i(vdd) i(vddh)

.control
tran 0.1n 2.25u 0 0.5n
let half = v(vdd)[0] / 2

* Prove that it counted in both windows
* READY low would close the gate and stop the counts.
meas tran at_tenth when v(pulse)=$&half rise=10 td=0.15u
meas tran at_twentieth when v(pulse)=$&half rise=20 td=0.15u

* Average over ten whole periods in each window
meas tran vdd_active avg i(vdd) from=0.25u to=1.25u
meas tran vddh_active avg i(vddh) from=0.25u to=1.25u
meas tran vdd_clocked avg i(vdd) from=1.25u to=2.25u
meas tran vddh_clocked avg i(vddh) from=1.25u to=2.25u
let vdd_current_ua = -vdd_active * 1e6
let vddh_current_ua = -vddh_active * 1e6
let supply_current_ua = vdd_current_ua + vddh_current_ua
let vdd_clocked_ua = -vdd_clocked * 1e6
let vddh_clocked_ua = -vddh_clocked * 1e6
let supply_clocked_ua = vdd_clocked_ua + vddh_clocked_ua
print vdd_current_ua vddh_current_ua supply_current_ua
print vdd_clocked_ua vddh_clocked_ua supply_clocked_ua
.endc
.end

Active current at a 10 MHz count rate, gate open
.include rig.spice
.include channel.spice
.include awake.spice
.include awake_sequencer.spice

* Gate open at 0.1 us, an arrival every 100 ns from 0.2 us
vgate gate_src 0 pwl(0 0 0.1u 0 0.1001u {vdd})
varrival arrival 0 pulse(0 1 0.2u 50p 50p 100p 100n)
vrelease release 0 0

.save v(vdd) v(pulse) i(vdd) i(vddh)

.control
tran 0.1n 1.25u 0 0.5n
let half = v(vdd)[0] / 2

* Prove that it counted
meas tran at_tenth when v(pulse)=$&half rise=10 td=0.15u

* Average over 1 us of counting, ten whole periods
meas tran vdd_active avg i(vdd) from=0.25u to=1.25u
meas tran vddh_active avg i(vddh) from=0.25u to=1.25u
let vdd_current_ua = -vdd_active * 1e6
let vddh_current_ua = -vddh_active * 1e6
let supply_current_ua = vdd_current_ua + vddh_current_ua
print vdd_current_ua vddh_current_ua supply_current_ua
.endc
.end

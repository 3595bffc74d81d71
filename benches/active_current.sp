Active current at a 10 MHz count rate, gate open
.include rig.spice
.include awake.spice

* Gate open at 1.9 us, an arrival every 100 ns from 2 us
vgate gate_src 0 pwl(0 0 1.9u 0 1.9001u {vdd})
varrival arrival 0 pulse(0 1 2u 50p 50p 100p 100n)
vrelease release 0 0

.save v(vdd) v(pulse) i(vdd) i(vddh)

.control
tran 0.1n 4.05u 0 0.5n
let half = v(vdd)[0] / 2

* Prove that it counted
meas tran at_twentieth when v(pulse)=$&half rise=20 td=1.95u

* Average over 2 us of counting
meas tran vdd_active avg i(vdd) from=2.05u to=4.05u
meas tran vddh_active avg i(vddh) from=2.05u to=4.05u
let vdd_current_ua = -vdd_active * 1e6
let vddh_current_ua = -vddh_active * 1e6
let supply_current_ua = vdd_current_ua + vddh_current_ua
print vdd_current_ua vddh_current_ua supply_current_ua
.endc
.end

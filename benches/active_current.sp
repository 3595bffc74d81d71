Active current at a 10 MHz count rate, gate open
.include rig.spice
.include awake.spice

* Awake, gate open, an arrival every 100 ns
vpd pd_src 0 0
vgate gate_src 0 pwl(0 0 5n 0 5.1n {vdd})
varrival arrival 0 pulse(0 1 50n 50p 50p 100p 100n)
vrelease release 0 0

.save v(pulse) i(vdd) i(vddh)

.meas tran vdd_active avg i(vdd) from=0.5u to=2.5u
.meas tran vddh_active avg i(vddh) from=0.5u to=2.5u
.meas tran counted when v(pulse)={vdd/2} rise=20

.control
tran 0.5n 2.5u
let vdd_current_ua = -vdd_active * 1e6
let vddh_current_ua = -vddh_active * 1e6
let supply_current_ua = vdd_current_ua + vddh_current_ua
print vdd_current_ua vddh_current_ua supply_current_ua
.endc
.end

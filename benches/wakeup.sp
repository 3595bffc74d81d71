Wake-up from power-down, the switched rail and reference from 0 V
.include rig.spice
.include untimed.spice
.include channel.spice

* Power-down released at 50 ns, 50 MHz clock, gate held open throughout
* The clock starts 0.25 us after the release, before REFOK at every corner (0.38 us at the earliest),
* so READY comes as with a clock that runs throughout; each edge costs the simulator more than the
* rest of the deck.
vpd pd_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vclk clk_src 0 pulse(0 {vdd} 0.3u 100p 100p 9.9n 20n)
vgate gate_src 0 {vdd}
varrival arrival 0 0
vrelease release 0 0

.save v(vdd) v(xchan.vdds) v(pd) v(ready) v(pulse) v(anode) v(fire) v(afterpulse) i(vdd)

.control
tran 0.1n 1.8u 0 0.5n
let half = v(vdd)[0] / 2

* Time the wake-up
meas tran at_release when v(pd)=$&half fall=1
meas tran at_ready when v(ready)=$&half rise=1
let wakeup_us = (at_ready - at_release) * 1e6
print wakeup_us

* VDD current of the whole channel across the clock stop
* The first window lies after REFOK and before READY at every corner.
meas tran vdd_before avg i(vdd) from=0.8u to=0.95u
meas tran vdd_after avg i(vdd) from=1.65u to=1.8u
let vdd_current_before_ready_ua = -vdd_before * 1e6
let vdd_current_after_ready_ua = -vdd_after * 1e6
print vdd_current_before_ready_ua vdd_current_after_ready_ua

* Deepest dip of the switched rail below VDD after the rail is up
meas tran vdds_lowest min v(xchan.vdds) from=0.25u to=1.8u
let vdds_droop_mv = (v(vdd)[0] - vdds_lowest) * 1e3
print vdds_droop_mv

* Waveform for the count judge
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(pulse) v(anode) v(fire) v(afterpulse) v(ready)
.endc
.end

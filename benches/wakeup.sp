Wake-up from power-down, the switched rail and reference from 0 V
.include rig.spice
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

* Power-down released at 200 ns, gate held open throughout
vpd pd_src 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
vgate gate_src 0 {vdd}
varrival arrival 0 0
vrelease release 0 0

.save v(pd) v(ready) v(pulse) v(xchan.vdds) i(vdd)

.meas tran wakeup trig v(pd) val={vdd/2} fall=1 targ v(ready) val={vdd/2} rise=1
.meas tran ready_at when v(ready)={vdd/2} rise=1

* VDD current, whole channel, across the clock stop
.meas tran vdd_before avg i(vdd) from=1.2u to=1.6u
.meas tran vdd_after avg i(vdd) from=2.1u to=2.5u

.control
tran 0.1n 2.5u
let wakeup_us = wakeup * 1e6
let vdd_current_before_ready_ua = -vdd_before * 1e6
let vdd_current_after_ready_ua = -vdd_after * 1e6
print wakeup_us vdd_current_before_ready_ua vdd_current_after_ready_ua

set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(pulse) v(ready)
.endc
.end

Wake-up from power-down, the switched rail and reference from 0 V
.include rig.spice
.include channel.spice

* Power-down released at 50 ns, 50 MHz clock, gate held open throughout
* The clock starts 0.25 us after the release, before REFOK at every corner (0.38 us at the earliest),
* so READY comes as with a clock that runs throughout; each edge costs the simulator more than the
* rest of the deck.
vpd pd_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vclk clk_src 0 pulse(0 {vdd} 0.3u 100p 100p 9.9n 20n)
vgate gate_src 0 {vdd}

* An arrival every 100 ns, as in tests/cases/wakeup.record.txt
* Arrivals before READY find the anode at VDDH and do not fire.
varrival arrival 0 pulse(0 1 0.1u 50p 50p 100p 100n)
vrelease release 0 0

.save v(vdd) v(cathode) v(xchan.vdds) v(pd) v(ready) v(pulse) v(anode) v(fire) v(afterpulse) i(vdd)

.control
tran 0.1n 2.5u 0 0.5n
let half = v(vdd)[0] / 2
let back = (v(cathode)[0] - 15) * 0.1

* Time the wake-up
meas tran at_release when v(pd)=$&half fall=1
meas tran at_ready when v(ready)=$&half rise=1
let wakeup_us = (at_ready - at_release) * 1e6
print wakeup_us

* VDD current of the whole channel across the clock stop
* The first window lies after REFOK and before READY at every corner. The second covers three clock
* periods after READY, between the counts of the arrivals at 1.6 and 1.7 us.
meas tran vdd_before avg i(vdd) from=0.8u to=0.95u
meas tran vdd_after avg i(vdd) from=1.635u to=1.695u
let vdd_current_before_ready_ua = -vdd_before * 1e6
let vdd_current_after_ready_ua = -vdd_after * 1e6
print vdd_current_before_ready_ua vdd_current_after_ready_ua

* Deepest dip of the switched rail below VDD after the rail is up
meas tran vdds_lowest min v(xchan.vdds) from=0.25u to=1.8u
let vdds_droop_mv = (v(vdd)[0] - vdds_lowest) * 1e3
print vdds_droop_mv

* Dead time of each firing in the first microsecond after READY
* Ten arrivals fall in that microsecond. Each dead time runs from the firing to the anode's first
* fall through 10% of the excess bias, as in the deadtime deck.
let event = 1
dowhile event <= 10
  meas tran at_onset when v(fire)=0.5 rise=$&event td=$&at_ready
  let from = at_onset + 5n
  meas tran at_back when v(anode)=$&back fall=1 td=$&from
  let after_ready_ns = (at_onset - at_ready) * 1e9
  let dead_time_after_ready_ns = (at_back - at_onset) * 1e9
  print after_ready_ns dead_time_after_ready_ns
  let event = event + 1
end

* Waveform for the count judge
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(pulse) v(anode) v(fire) v(afterpulse) v(ready)
.endc
.end

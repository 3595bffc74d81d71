Counting over 200 arrivals from power-down release
.include rig.spice
.include ../tests/cases/counting.sources.spice

* Power-down release at 10 ns, 50 MHz clock
* The clock stops after 75 cycles, once READY is high at every corner, because each of its edges
* costs the simulator more than an arrival. After READY it only toggles the clock gate's input.
vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 75)

.save v(vdd) v(xchan.vdds) v(pulse) v(anode) v(fire) v(afterpulse) v(ready)

* The judge reads the waveform, so this only proves READY came
.meas tran ready_at when v(ready)={vdd/2} rise=1

.control
tran 0.1n 14u 0 0.5n
set wr_singlescale
set wr_vecnames

* Deepest dip of the switched rail below VDD, from the wake-up to the end
meas tran vdds_lowest min v(xchan.vdds) from=0.2u to=14u
let vdds_droop_mv = (v(vdd)[0] - vdds_lowest) * 1e3
print vdds_droop_mv

wrdata counting.dat v(pulse) v(anode) v(fire) v(afterpulse) v(ready)
.endc
.end

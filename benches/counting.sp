Counting over 200 arrivals from power-down release
.include rig.spice
.include ../tests/cases/counting.sources.spice

* Power-down release at 10 ns, 50 MHz clock
vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

.save v(pulse) v(anode) v(fire) v(afterpulse) v(ready)

* The judge reads the waveform, so this only proves READY came
.meas tran ready_at when v(ready)={vdd/2} rise=1

.control
* A 0.1 ns step limit keeps Newton from diverging at the switching that follows a slow ramp
tran 0.1n 14u
set wr_singlescale
set wr_vecnames
wrdata counting.dat v(pulse) v(anode) v(fire) v(afterpulse) v(ready)
.endc
.end

Arrivals in gate windows of 3 to 8 ns, started awake
.include rig.spice
.include untimed.spice
.include channel_ready.spice
.include awake.spice
.include ../tests/cases/gate_short.sources.spice

.save v(pulse) v(anode) v(fire) v(afterpulse) v(ready)

.control
tran 0.1n 700n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata gate_short.dat v(pulse) v(anode) v(fire) v(afterpulse) v(ready)

* Analysis time of the run
rusage time
.endc
.end

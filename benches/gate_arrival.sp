Arrivals from 1 to 4 ns after gate opening, started awake
.include rig.spice
.include untimed.spice
.include channel_ready.spice
.include awake.spice
.include ../tests/cases/gate_arrival.sources.spice

.save v(pulse) v(anode) v(fire) v(afterpulse) v(ready)

.control
tran 0.1n 1.25u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata gate_arrival.dat v(pulse) v(anode) v(fire) v(afterpulse) v(ready)
.endc
.end

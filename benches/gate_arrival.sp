Arrivals from 1 to 4 ns after gate opening, started awake
.include rig.spice
.include awake.spice
.include ../tests/cases/gate_arrival.sources.spice

vpd pd_src 0 0

.save v(pulse) v(anode) v(fire) v(afterpulse) v(ready)

.control
tran 0.2n 1.2u
set wr_singlescale
set wr_vecnames
wrdata gate_arrival.dat v(pulse) v(anode) v(fire) v(afterpulse) v(ready)
.endc
.end

Counting over 200 arrivals, started awake
.include rig.spice
.include untimed.spice
.include channel_ready.spice
.include awake.spice
.include ../tests/cases/counting.sources.spice

.save v(vdd) v(xchan.vdds) v(pulse) v(anode) v(fire) v(afterpulse) v(ready)

.control
tran 0.1n 12u 0 0.5n
set wr_singlescale
set wr_vecnames

* Deepest dip of the switched rail below VDD while counting
meas tran vdds_lowest min v(xchan.vdds) from=0 to=12u
let vdds_droop_mv = (v(vdd)[0] - vdds_lowest) * 1e3
print vdds_droop_mv

wrdata counting.dat v(pulse) v(anode) v(fire) v(afterpulse) v(ready)
.endc
.end

Arrival replay for the channel model, started awake
.include rig.spice
.include untimed.spice
.include channel_ready.spice
.include awake.spice
.include ../tests/cases/replay.sources.spice

.save v(vdd) v(pulse) v(anode) v(fire) v(afterpulse)

.control
tran 0.1n 2.2u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata replay.dat v(pulse) v(anode) v(fire) v(afterpulse)

* Time points, the run's cost
let replay_points = length(time)
print replay_points
.endc
.end

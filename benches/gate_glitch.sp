Short gate closings from 0.5 to 4 ns with no arrival, started awake
.include rig.spice
.include untimed.spice
.include channel_ready.spice
.include awake.spice
.include ../tests/cases/gate_glitch.sources.spice

.save v(pulse) v(anode) v(fire) v(afterpulse) v(ready)

.control
tran 0.1n 1.05u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata gate_glitch.dat v(pulse) v(anode) v(fire) v(afterpulse) v(ready)
.endc
.end

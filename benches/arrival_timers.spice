* Arrival timers

* The benches make their later arrivals with capacitor timers, not delay lines. A delay line sets a
* breakpoint at each delayed corner, and at ff_hot the rearm deck's corners, every 0.1 ns through an
* avalanche, cut the time step to 1e-18 s until the run stalled. The timers' capacitors let the step
* control find each edge without breakpoints.

* One 0.1 ns arrival as trig first rises while enable is high
* The avalanche that an arrival starts can pull trig back down, so its first rise sets a latch, go,
* that holds until enable falls. gt follows go with a 0.144 ns time constant, and the arrival is go
* until gt reaches half of it.
.subckt latched_arrival trig enable arrival
bgo 0 go i = 1m * (v(enable) * max(v(trig), 0.5 * (1 + tanh(max(-20, min(20, (v(go) - 0.3) / 0.05))))) - v(go))
cgo go 0 10f
rgo go 0 1g
bgt 0 gt i = 1m * (v(go) - v(gt))
cgt gt 0 144f
rgt gt 0 1g
barrival arrival 0 v = v(go) * 0.5 * (1 - tanh(max(-20, min(20, (v(gt) - 0.5) / 0.02))))
.ends latched_arrival

* One 0.1 ns arrival a set delay after trig first rises while enable is high
* The first rise sets a latch, and a ramp then rises 1 V in the delay and stops at 2 V, so each
* enable window has one arrival; its crossing of 1 V starts the arrival.
.subckt delayed_arrival trig enable arrival params: delay=1n
bset 0 set i = 1m * (v(enable) * max(v(trig), 0.5 * (1 + tanh(max(-20, min(20, (v(set) - 0.3) / 0.05))))) - v(set))
cset set 0 10f
rset set 0 1g
bramp 0 ramp i = {1e-14 / delay} * v(set) * 0.5 * (1 - tanh(max(-20, min(20, (v(ramp) - 2) / 0.05)))) - 1m * (1 - v(enable)) * v(ramp)
cramp ramp 0 10f
rramp ramp 0 1g
bstart start 0 v = 0.5 * (1 + tanh(max(-20, min(20, (v(ramp) - 1) / 0.01))))
xpulse start enable arrival latched_arrival
.ends delayed_arrival

Dead times of an isolated avalanche and of avalanches fired at the re-arm, started awake
.include rig.spice
.include channel_ready.spice
.include awake.spice

* Gate opening at 10 ns
vgate gate_src 0 pwl(0 0 10n 0 10.1n {vdd})

* One isolated arrival, 50 ns after the gate opening
viso isolated 0 pwl(0 0 59.95n 0 60n 1 60.1n 1 60.15n 0)

* Burst from 65 to 155 ns
* Each arrival comes a set time after the SPAD is armed again (past half its excess bias), so every
* avalanche after the isolated one fires at the re-arm of the one before. The time is 0.05 ns up to
* 95 ns, then grows to 1 ns at 155 ns, because a firing at once moves the dead time most at the slow
* corner and one some tenths of a nanosecond later at the fast corner. The timer go follows armed at
* the rate speed and resets as the avalanche drops the junction.
vburst burst 0 pwl(0 0 65n 0 65.1n 1 155n 1 155.1n 0)
bspeed speed 0 v = 1 / (1 + 19 * max(0, min(1, (time - 95n) / 60n)))
bgo 0 go i = 1m * v(speed) * (v(burst) * v(xspad.armed) - v(go))
cgo go 0 0.072p
rgo go 0 1g
barrival arrival 0 v = max(v(isolated), 0.5 * (1 + tanh(max(-20, min(20, (v(go) - 0.5) / 0.02)))))
vrelease release 0 0

.save v(cathode) v(anode) v(fire) v(xchan.ith) v(xchan.icmp)

.control
* SPAD model alone on ANODE: the rig's 80 fF of pad and lead taken out
* The step limit is 0.1 ns, not the rig's 0.5 ns: with 0.5 ns one sample at ff with 0 C stopped
* ('timestep too small') as an avalanche fired while the front end's release latch was switching.
* The device that stopped it was not found; any small change to the netlist moved the stop.
alter cpad 0
tran 0.1n 190n 0 0.1n
let back = (v(cathode)[0] - 15) * 0.1

* Time the isolated avalanche and the three after it
* Each dead time runs from the firing to the anode's first fall through 10% of excess bias, looked
* for from 5 ns after the firing, once the avalanche has lifted the anode.
foreach event 1 2 3 4
  meas tran onset when v(fire)=0.5 rise=$event td=55n
  let lifted = onset + 5n
  meas tran back_at when v(anode)=$&back fall=1 td=$&lifted
  meas tran vth find v(xchan.ith) at=$&onset
  meas tran vcmp find v(xchan.icmp) at=$&onset
  let threshold_mv = vth * 1e3
  let tail_line_mv = vcmp * 1e3
  let event_dead_time_ns = (back_at - onset) * 1e9
  print threshold_mv tail_line_mv event_dead_time_ns
  if $event = 1
    let isolated_dead_time_ns = event_dead_time_ns
    print isolated_dead_time_ns
  else
    let rearm_dead_time_ns = event_dead_time_ns
    print rearm_dead_time_ns
  end
end

* Analysis time of the run
rusage time
.endc
.end

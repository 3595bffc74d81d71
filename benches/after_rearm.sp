Second arrivals just after the dead-time end, started awake
.include rig.spice
.include channel_ready.spice
.include awake.spice

.include arrival_timers.spice

* Second arrival a set delay after the anode is back
* The window opens once the first arrival has lifted the anode, so the first crossing of 10% of
* excess bias inside it is the dead-time end, and each window has one arrival.
bbelow below 0 v = 0.5 * (1 + tanh(max(-20, min(20, (0.1 * {vex} - v(anode)) / 0.01))))

* Gate open at 20 ns, first arrivals at 60, 160 and 260 ns
vgate gate_src 0 pwl(0 0 20n 0 20.1n {vdd})
vfirst first 0 pwl(0 0 59.95n 0 60n 1 60.1n 1 60.15n 0 159.95n 0 160n 1 160.1n 1 160.15n 0
+ 259.95n 0 260n 1 260.1n 1 260.15n 0)
vrelease release 0 0

* Second arrivals 0.5, 1 and 3 ns after each first dead-time end
vwindow1 window1 0 pwl(0 0 65n 0 65.1n 1 120n 1 120.1n 0)
vwindow2 window2 0 pwl(0 0 165n 0 165.1n 1 220n 1 220.1n 0)
vwindow3 window3 0 pwl(0 0 265n 0 265.1n 1 320n 1 320.1n 0)
xafter1 below window1 second1 delayed_arrival delay=0.5n
xafter2 below window2 second2 delayed_arrival delay=1n
xafter3 below window3 second3 delayed_arrival delay=3n

* All arrivals
barrival arrival 0 v = v(first) + v(second1) + v(second2) + v(second3)

.save v(vdd) v(vddh) v(cathode) v(anode) v(fire) v(pulse) v(xchan.xcore.xfront_rg)
+ v(second1) v(second2) v(second3)

.control
tran 0.1n 350n 0 0.5n
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2
let back = (v(cathode)[0] - 15) * 0.1
let lifted = (v(cathode)[0] - 15) * 0.5

* Time each window
* A measure that fails keeps its old value, so each window's are removed first. A second arrival
* that does not fire within 1 ns fails its measure, and the run with it.
foreach window 1 2 3
  unlet first_onset first_back first_gate first_release
  unlet second_arrival second_onset second_lifted second_back second_pulse
  let start = $window * 100n - 40n
  let early = start - 1n
  let late = start + 1n
  let opened = start + 5n
  let closed = start + 45n
  meas tran first_onset when v(fire)=0.5 rise=1 from=$&early to=$&late
  meas tran first_back when v(anode)=$&back fall=1 from=$&opened to=$&closed
  meas tran first_gate when v(xchan.xcore.xfront_rg)=$&halfh rise=1 td=$&opened
  meas tran first_release when v(xchan.xcore.xfront_rg)=$&halfh fall=1 td=$&first_gate
  meas tran second_arrival when v(second$window)=0.5 rise=1
  let fired_by = second_arrival + 1n
  meas tran second_onset when v(fire)=0.5 rise=1 from=$&second_arrival to=$&fired_by
  meas tran second_lifted when v(anode)=$&lifted rise=1 td=$&second_onset
  meas tran second_back when v(anode)=$&back fall=1 td=$&second_lifted
  let pulse_by = second_onset + 20n
  meas tran second_pulse when v(pulse)=$&half rise=1 from=$&second_onset to=$&pulse_by

  * Report the window
  let first_dead_time_ns = (first_back - first_onset) * 1e9
  let recharge_tail_ns = (first_release - first_back) * 1e9
  let arrival_after_back_ns = (second_arrival - first_back) * 1e9
  let dead_time_after_rearm_ns = (second_back - second_onset) * 1e9
  let pulse_delay_after_rearm_ns = (second_pulse - second_onset) * 1e9
  print first_dead_time_ns recharge_tail_ns arrival_after_back_ns
  print dead_time_after_rearm_ns pulse_delay_after_rearm_ns
end

* Analysis time of the run
rusage time
.endc
.end

# Failure notes

Each note gives what failed, its cause and the fix. Figures name the run that made them.

## Hold-off timer

**Two pulses a count.** In the first scratch run of the core at tt (ideal bias currents), the timer
gave a second PULSE 2 ns after the first one ended. Recharge had been capped by four kit delay cells,
which turned out to give about 0.3 ns each, so Recharge ended while DET was still high, and DET fell
5.6 ns after the anode because the Schmitt pull-up (0.3/4 um hv PMOS) was too weak. Fix: the opening
delay, the DET-low delay and the cap are starved inverters on cap_cmim (about 3 ns, 0.5 ns and 8 ns),
and the pull-up is now 0.3/1.2 um in series with 0.3/0.6 um, which still keeps the hold-off current
near 1 uA.

**Comparator delay of 5.5 ns.** The same run had 5.5 ns from the ramp crossing VTH to the comparator
output, because the skewed output inverter tripped well above the pair's balance level. Fix: the
second stage is a copy of the mirror load against a 2.7 uA PMOS, so it trips just past balance; the
input pair was widened for weak inversion. In the channel at tt the delay is now 3.4 ns with the
bias block's 3.9 uA tail, which is still large and is counted with t_h.

**Threshold kick-back.** VTH dipped by 40 mV when CH was reset, through the input device's gate and
well capacitance, and recovered with a time constant of 8.6 ns on 160 kohm and 54 fF. An arrival soon
after a dead time would have seen a lower threshold. Fix: 1 pF of cap_cmim on VTH, which holds the
dip to about 4 mV.

## Simulation of the whole channel

**SPAD model stalled the operating point.** The first SPAD bench model used a chain of smooth
tanh-based state nodes with positive feedback. In the channel it made every operating point of the
deadtime deck fail. Fix: a shorter model with one avalanche state, one trap and one afterpulse mark,
each a first-order relaxation toward a clamped tanh condition.

**Awake start by .ic and .nodeset.** Forcing the sequencer's flops to terminal count with .ic, and
the reference with .nodeset, made the operating point diverge (node voltages of 1e8 V, then NaN) at
3 to 5 of the 12 tt points of the deadtime bench, whatever subset of nodes was forced. Fix: every
short deck starts in power-down and wakes as in use, which costs about 2 us of simulated time a run.

**Timestep too small after switching.** With a 0.5 ns step limit, 4 to 7 of the 12 tt points of the
deadtime bench stopped with 'timestep too small' at the VDDS ramp, the gate opening or the comparator
trip, after a slow ramp had let the step grow. A 0.1 ns limit removed these, but the counting bench
with Gear integration still stopped 760 ns into the wake-up, after a clock edge, and trapezoidal
integration passed the same point. Fix: trapezoidal integration, KLU, a 0.1 ns step limit, and a
1 Tohm shunt on every node for the operating point.

**Partial firings in the SPAD model.** In the first rearm run at tt, second and third arrivals made by
the bench raised the avalanche state only to 0.4, and the anode rose to 1.5 V without a count. The
avalanche branch conducted in proportion to the state, so a short trigger discharged the junction
before the state could latch. Fix: the branch conducts only once the state passes one half, so each
trigger fires in full or not at all.

**Re-arm stimulus fired more than once a window.** The first rearm deck made a second arrival each
time the junction passed the set share of excess bias, and the junction passes it again after every
firing, so window one made three arrivals and the record named the wrong ones. Fix: each window keeps
a mark of its first arrival, and each arrival time is measured inside its own window.

## Dead time over the corners

**Attempt 1: CH centred at tt.** CH was cut from 120 fF to 108 fF so that the dead time is 24.5 to
25.2 ns at tt (deadtime bench in the CI run of the first cut). ss_cold then gives 30.0 to 30.8 ns,
over the specification's 30 ns, and ff_hot gives 20.1 to 20.7 ns. Cause: the comparator delay t_cmp
(2.7, 3.7 and 5.0 ns at ff_hot, tt and ss_cold) follows the tail current rather than R times C, which
widens the spread to 1.53 against the 1.5 that a 20 to 30 ns window allows. The row stays pending;
the next attempt raises the comparator tail current.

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

**Comparator that never regenerated.** A comparator-only scratch bench (ramp of 12.8 mV/ns, 4 uA
tail, tt) gave 3.5 to 3.7 ns from the crossing to the output with a cross-coupled load and an equal
input pair, about as slow as the first cut. The idle side of the load sat near 0 V and had to charge by
about 0.25 V on some 10 fF of pair drain before the cross-coupled device conducted, so the fold came
some 30 mV above the crossing. Fix: PMOS cascodes with their gates at vss hide the pair drains from the
load, and a threshold device 2.75 times the ramp device moves the fold to the crossing.

**Cascodes in triode at ss_cold.** With VTH at 0.3 V the tail node sat near 0.8 V at ss_cold, the
load diodes near 0.6 V, and the cascodes had 50 to 70 mV across them, so t_cmp was 1.2 ns there
against 0.3 ns at tt (core bench, scratch runs). Fix: RTH grew from 12 to 18 strips, which lifts VTH to
about 0.45 V and the whole comparator with it, and halves the share of the comparator delay in the
dead time because the ramp is 1.5 times steeper.

**Operating point lost to NaN.** The core bench's operating point failed at one or two of the twenty
corner points, each time at a different point when an unrelated element changed (a 1 % change of the
switch resistance, a removed load inverter, KLU on or off). A workaround of no KLU, 1 Tohm shunts, gmin
stepping first and the SPAD model's state nodes set idle passed all twenty points, but failures came
back whenever the comparator changed. With `set ngdebug` the gmin stepping of a failing case stalled at
a gmin of 5.1e-8 S, which marks a fold of the solution branch, so a latch was changing state along the
path. Solutions at 10 Mohm shunts and at the final operating point differed in both level shifters:
vcasc sat at 0.5 V instead of 1.7 V, the shifters' cascoded pull-downs were off, and their
cross-coupled PMOS latches held the opposite state, which left the time-gate switch off and the anode
at 0 V. Cause: the bench held pdh low from the start, so each shifter latch was defined only through
cascodes whose gate (vcasc, 0.5 uA into two diodes) every continuation method starts near 0 V. Fix:
the bench starts in power-down as the channel does, with pdh high through 1 kohm until 1 ns, so the
shifters' power-down devices define both latches at the operating point. The workaround options and
the nodesets were removed. Operating-point runs at nine switch resistances (97 to 103 ohm) at tt,
ss_cold, ff_hot, ss at 70 C and ff at 0 C gave 45 of 45 converged, against 4 failures in 27 at tt,
ss_cold and ff_hot with pdh held low (scratch runs, plain options).

**Steps across the latch edges.** With a 0.5 ns step limit the first event of a core run differed by
0.18 ns from the two later ones, because the step covered c1, cmp and the latch in one 0.36 ns
interval. Fix: a 50 ps limit, which agrees with a 20 ps limit within 7 ps and keeps a run near 26 s
of CPU.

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

**Second arrivals that never fired.** The rearm deck's second arrival was the crossing of the set share
of excess bias less its 0.1 ns delayed copy. As the arrival rose, the avalanche it started pulled the
junction back under the level, so the crossing, the arrival and the avalanche state settled half-way
(0.49 V and 0.39, a run at ff_hot), and the SPAD never fired. In the CI run of commit df7e7ff the
second arrivals at 75 and 95% fired at no corner and the one at 55% only at ff_hot and ss_cold, so the
row judged the third arrivals after a plain hold-off. Fix: the crossing sets a latch that holds until
the window closes, and the arrival is the latch less its delayed copy. Every second arrival now fires
at tt, ss_cold and ff_hot, each gives its pulse, and the count errors stay 0 (scratch runs, 9 firings
and 9 pulses at each corner). The third arrival's window opened 45 ns after each first arrival, after
the anode was back at ff_hot, so there the third came 3 ns after the window opened rather than after
the dead-time end; the window now opens at 35 ns, while the second arrival's hold-off still holds the
anode high at every corner (scratch runs: third arrivals 46.9, 56.3 and 69.2 ns after the first at
ff_hot, tt and ss_cold, 0 count errors).

## The rig: stops and run time

Every figure below comes from scratch runs of the deadtime deck at tt, VDDH 3.0 V and vex 2.0 V, unless
another point is named, with the number of accepted time points and Newton iterations from `rusage`.
A tight reference run (Gear, reltol 1e-4, 10 ps step limit) of the first-cut channel gave 24.661,
24.647 and 24.643 ns for the three events in 227,295 points and 3,611 s.

**Why a NaN ends the run.** The kit's PSP devices have no Newton limiting, and ngspice starts a
rejected step again from its last iterate, because the OSDI devices do not take the predicted start
that the built-in devices use. One Newton sequence that flies off therefore leaves every node NaN, and
each retry at an eighth of the step fails the same way until 'timestep too small'. The stops came
from four kinds of event:
- A clock edge with no breakpoint: a smooth clock made by a behavioural source stopped at its second
  edge (40 ns) and at REFOK, because the step covered a whole edge.
- REFOK releasing the flops' asynchronous reset: with a 1 ns step limit, every run stopped at REFOK
  (0.498 us), with the old sequencer and with only the two synchroniser flops released, while a run
  with PD as the only reset passed.
- The comparator trip: with the truncation tolerance at its default, the step stayed at the 0.5 or
  1 ns limit while the comparator's output node fell 0.23 V a step, and the next step took the trip,
  the recharge latch, the shifter and the recharge at once (2.123 us).
- The power-up at PD release, when no clock edge was near to cut the step (default chgtol).

**Attempt 1: looser step control, larger step limit.** Gear with the default tolerances and a 2 ns
limit took 4,852 points but stopped at the second trip; a 1 ns limit with chgtol 1e-16 stopped at
REFOK. Trapezoidal integration with trtol 30 and a 0.1 ns limit, the first cut's rig, finished in
23,775 points but was 0.072 ns long against the reference.

**Attempt 2: step control that follows the switching.** chgtol 1e-16, below the charge of a 1 fF
node, makes the truncation error control see the logic nodes, and trtol 3 makes it shorten the step
before a trip. Gear, chgtol 1e-16, trtol 3 and a 1 ns limit finished every event of the twelve tt
points and ss_cold, VDDH 3.0 V, with the first event within 0.004 ns of the reference (12,589 points,
52,682 iterations). It still stopped once, at ss_cold, VDDH 3.6 V, vex 2.5 V, at the clock edge of
1.040 us, where even the first 10 ps step after the breakpoint went NaN.

**Attempt 3: trapezoidal rule with damping.** Trapezoidal integration with xmu 0.45, chgtol 1e-16 and
the default trtol passed that point with a 0.5 ns limit (9,014 points, 34,137 iterations) and with a
0.2 ns limit (15,127 points, 46,506 iterations).

**Run time.** None of these reaches 60 s for a deadtime run. A Newton iteration costs 4 to 7 ms,
almost all of it in evaluating 562 PSP devices, 366 of them in the sequencer, so a run needs under
about 10,000 iterations. The clock edges take most of them: with chgtol 1e-16 one counting cycle of
the sequencer costs 190 to 235 points, because the step follows every flop node through the edge (one
kit flop alone takes 110 to 144 points a cycle, against 50 at the default chgtol). Shorter decks help
in proportion: the short decks now clock only the 45 cycles that the wake-up needs, from 0.6 us, and
their events start at 1.9 us. A larger switched-rail decoupling did not change the point count, nor
did gating the sequencer's clock during reset.

**CI past its time limit.** The CI run of commit 4238b1b did not finish within the 120 minutes of a
2-core machine: it took 687 CPU-minutes, 301 of them in the 54 deadtime runs, each of which woke the
channel through 45 clock cycles before its three events. Cause: the wake-up in every short deck.
Fix: the short decks start from the awake operating point (next note), and the counting, powerdown and
wakeup decks clock only the cycles that their wake-up needs.

**Awake operating point, second attempt.** With .ic on the synchroniser and READY flops only, 13 of
the 46 tt points of the deadtime bench failed to converge (dynamic gmin, true gmin and source stepping
all failed). The first Newton solve goes NaN at every point, so ngspice always falls back on gmin
stepping, which drops every .nodeset. Runs of one failing sample converged without the sequencer or
without the core, and `set ngdebug` showed dynamic gmin stepping stalling near a gmin of 7e-7 S, a
fold of the solution branch. Setting all eight flops still failed there. Cause: under that gmin the
level shifters' cascode gate (vcasc, 0.5 uA into two diodes) collapses, which leaves the shifters'
cross-coupled latches free to flip along the path, the trouble that the core bench had with pdh held
low. Fix: .ic also sets the four shifter outputs, so every latch of the awake state is set. The 13
failing points converged at once, and all 54 deadtime points of the three corners gave their figures
(`signoff sim`, scratch). A deadtime run fell from 7.2 minutes to about 75 s with 8 workers loaded.

**Looser step control for the counting deck.** The awake counting deck with chgtol 1e-15, the
default trtol and a 1 ns step limit stopped with 'timestep too small' at tt (0.411 us) and ff_hot
(0.328 us), at the first arrivals, and passed at ss_cold. With the rig's 0.5 ns limit and the same
tolerances it passed at tt with 0 count errors in 52,000 accepted time points (92,800 with the rig's
tolerances), but stopped at ff_hot at 7.519 us. The rig's tolerances with a 2 ns limit stopped at
ss_cold at 0.336 us. A counting run with chgtol 1e-15 and the rig's trtol and limit was still
running at ff_hot after 45 minutes. Fix: none of these; the counting deck keeps the rig and drops the
idle sequencer instead (next note). Only the wakeup and powerdown decks, whose clock edges dominate,
take chgtol 1e-15 with the rig's trtol and limit, which passed at every corner.

**The idle sequencer in every step.** A deadtime run of the whole channel spent 57.9 s of its 74 s in
evaluating devices; with the sequencer replaced by a 1 kohm tie to VDDS the same run spent 17.3 s, in the
same 2,229 time points, and gave the same dead time (24.694 ns at tt). The sequencer's 356 kit
devices are two thirds of the channel's, and each is evaluated at every iteration while READY sits
high. Fix: the decks that hold READY high from start to end and judge the analog path (deadtime,
counting, gate_glitch, gate_arrival) take benches/channel_ready.spice, the channel with a kit tie-high
cell on VDDS in the sequencer's place. The wakeup, powerdown, gate_open and active_current decks keep
the whole channel, and so does rearm: with the tie cell its run at ff_hot stopped with 'timestep too
small' at 0.648 us, in the third re-arm window, while the whole channel runs through at every corner.
That stop was not traced to a node; it stays open.

**Counting with looser step control, on the channel with the tie cell.** Scratch runs of the whole
counting deck (12 us, 200 arrivals) on a loaded machine. Gear with the default chgtol and trtol and
the 0.5 ns limit gave 0 count errors at tt and ss_cold in 7.7 and 7.3 minutes but stopped with
'timestep too small' at ff_hot at 6.254 us, at a comparator trip. With a 1 ns limit it stopped at the
first trips (0.378 us at ff_hot, 0.338 us at ss_cold) and at tt at 5.77 us. A behavioural source
across the ramp and VTH, a steep tanh on a 1 pF capacitor that reads both nodes and loads neither,
made the truncation control see each crossing coming and passed those trips, but the runs then
stopped after the trip at tt (0.411 us) and at the trips near 5.78 us at ff_hot and ss_cold. With the
rig, chgtol 1e-15, that source and a 2 ns limit, no corner had finished after 11 minutes, when the
runs were stopped; the source was not kept. The rig with chgtol 1e-15 gave 0 count errors at all three corners in 12.0 to 12.8 minutes
against 20 minutes with the rig alone, and the same VDDS droop within 0.02 mV. Fix: the decks that
time no dead-time term (counting, rearm, gate_glitch, gate_arrival, wakeup, powerdown) include
benches/untimed.spice, which sets chgtol 1e-15. The 7 minutes asked of a counting run are still not
met.

**The re-arm stop with the tie cell, traced.** The rearm run at ff_hot stopped at 0.648 us because the
bench's third arrival comes out of a 3 ns delay line, and ngspice's lossless line sets a breakpoint
at a delayed corner only when the slope changes by more than rel times the larger slope. At the
default rel of 1 a corner that starts from a flat input never qualifies, so one 0.5 ns step took the
whole 0.1 ns arrival and the avalanche it starts, and the Newton iteration went NaN. The whole channel
ran through only because its step sequence differed. rel 0.1 set so many breakpoints that the run was
still going after 6 minutes; rel 0.5 stopped at 0.478 us. Fix: rel 0.99 on the bench's delay lines,
which marks the corners of its edges and no gradual change. rearm now takes the channel with the tie
cell and ran through at every corner in 60 to 75 s (scratch runs).

**Operating point of one mismatch sample.** Sample 9 of the deadtime deck at tt failed dynamic gmin,
true gmin and source stepping, and converged only through ngspice's transient fallback (CI runs of
commits 67a501e and df7e7ff). Runs with a fixed gshunt showed the fold: between 6e-7 and 5e-7 S the
reference's settling-timer node tm, charged only by a half-unit current, is dragged below the
threshold of t1's inverter by the shunt, so refok falls and turns the start-up on again; dynamic gmin
stepping stalled at 6.1e-7 S. Fix: benches/awake_state.spice also sets t1 low, its awake value. Gmin
stepping then completed, and the sample gave 25.019 ns, as through the fallback.

## Dead time over the corners

**Attempt 1: CH centred at tt.** CH was cut from 120 fF to 108 fF so that the dead time is 24.5 to
25.2 ns at tt (deadtime bench in the CI run of the first cut). ss_cold then gives 30.0 to 30.8 ns,
over the specification's 30 ns, and ff_hot gives 20.1 to 20.7 ns. Cause: the comparator delay t_cmp
(2.7, 3.7 and 5.0 ns at ff_hot, tt and ss_cold) follows the tail current rather than R times C, which
widens the spread to 1.53 against the 1.5 that a 20 to 30 ns window allows. The row stays pending;
the next attempt raises the comparator tail current.

**Attempt 2: regenerative comparator on a 6 uA tail.** DET released the ramp directly, the comparator
set the recharge latch with no gate in between, and the Schmitt feedback came from VDDS (core bench,
all twenty points, scratch runs). r_lo was 0.8293 (ff_hot), r_hi 1.1848 (ss_cold), g_fast 1.06 ns and
g_slow 2.24 ns, so the rule gave 22.774 ns against 22.797 ns and missed by 0.02 ns. Cause: t_cmp was
1.18 ns at ss_cold against 0.24 ns at ff_hot, because the tail follows the reference current, which
is 0.70 and 1.43 of typical there. Fix: the tail was raised to about 8 uA at tt (attempt 3).

**Attempt 3: 8 uA tail.** The rule holds with 0.19 ns to spare, and the dead time is 20.42 to 29.67 ns
over the twenty points (core bench, see the design notes). Under mismatch the spread grew to 23.15 to
28.07 ns over 30 samples at tt, against 23.6 to 25.7 ns for the first cut. Cause: the load diodes and
cross-coupled devices are 0.3 and 0.45 um wide at 0.13 um, so their threshold mismatch moves the fold
by several millivolts, and the comparator tripped from 1.0 ns before to 3.4 ns after the crossing.

**Attempt 4: load devices at four times the area.** Doubling W and L of every load and mirror device of
the comparator should halve that spread, but t_cmp became 0.80, 1.54 and 0.32 ns at tt, ss_cold and
ff_hot (core bench, one VDDH point each, scratch runs), which puts the rule at about 22.67 ns against
22.72 ns. It was not kept. The comparator has to become faster and better matched at once, for example
with a larger tail only during Hold on its own bias line, or with an offset-cancelled stage.

**Attempt 5: wiring estimates on the attempt-3 comparator.** With the first drawing's wiring in the
core bench (11 fF on the ramp, 6 fF on each of o1, o2 and c1), t_cmp became 1.22, 2.11 and 0.63 ns at
tt, ss_cold and ff_hot, and the rule held by 0.013 ns over all twenty points (core bench, every point,
before CH was centred again). The output stage adds 0.6 to 0.7 ns after the load nodes cross, because
c1 now carries 6 fF.

**Attempt 6: preamplifier ahead of the regenerative stage.** A PMOS pair (5/0.5 um) on a 4 uA tail
with triode NMOS loads (0.2/5 um, gates at vdds, about 100 kohm) drove the regenerative stage through
its own 4 uA tail, and both tails were copies of a PMOS gate line on icmp, with the bias block sinking
0.5 uA. Each preamplifier output carried 6 fF of estimated wiring. t_cmp was 4.92, 6.53 and 3.89 ns at
tt, ss_cold and ff_hot (core bench, one point each, scratch runs). The preamplifier outputs sat at 0.1
to 0.2 V, so the regenerative stage's tail left only 50 to 80 mV across its input pair.

**Attempt 7: the same without cascodes, longer loads.** Removing the preamplifier cascodes and
lengthening the loads to 6.5 um raised the outputs to about 0.25 V, but the preamplifier's own lag grew
to 1.5 to 2.7 ns (about 160 kohm on 16 fF), and t_cmp was 5.51, 7.16 and 4.51 ns.

**Attempt 8: wider regenerative load.** Loads of 0.15/3.5 um and regenerative devices twice as wide
(0.6 and 0.9 um) gave t_cmp of 5.31, 7.43 and 4.03 ns. The regenerative stage's input pair still had
under 0.1 V.

**Attempt 9: preamplifier outputs lifted to VTH.** A shared NMOS diode under both triode loads lifted
the outputs to about 0.5 V, so the regenerative stage could be the cascoded stage of attempt 3. t_cmp
was 5.31 ns at tt and 3.92 ns at ff_hot, and the operating point failed at ss_cold (before the fix
above). Conclusion of attempts 6 to 9: a gain of 4 to 8 ahead of the regenerative stage divides its
offset, but with 6 fF on each node and 2 uA a side the preamplifier's time constant is 1 to 2 ns, and
the stage behind it, on the other half of the 10 uA, regenerates in 1.5 to 2.5 ns. None was kept, and
the core keeps the comparator of attempt 3.

**Attempt 10: CH centred on the extracted core.** The drawn comparator carries more wiring than the
estimates (o2 8.2 fF, d2 14.0 fF), and t_cmp on the extracted core grew to 2.30, 3.56 and 1.42 ns at
tt, ss_cold and ff_hot (core configuration, CH at 2.61 um). The dead time ran from 20.43 to 30.30 ns,
and the rule gave r_lo (29.7 - g_slow) = 20.85 ns against r_hi (20.3 - g_fast) = 21.20 ns, so no CH
keeps 0.3 ns at both ends; without margins it gives 21.10 against 20.85 ns, so a centring inside 20 to
30 ns still exists. CH at 2.58 um gave 20.32 to 30.10 ns on the core bench. On the channel, whose bias
is the real one, CH at 2.54 um gave 20.12 to 20.26 ns at ff_hot and 29.50 to 29.63 ns at ss_cold
(channel deadtime, scratch runs with --at), so CH went to 2.55 um, which leaves about 0.2 ns at each
end. The 0.3 ns margin of the plan is not met on the extracted core; it needs the comparator's inner
nodes back near 1 fF each, or a comparator that is fast with 6 to 14 fF on them.

## Switched rail

**Droop at the reference's start-up.** With 2 pF of cap_cmim and 16 pF of MOS capacitance on VDDS, the
rail still dipped 38 mV at ff_hot with VDDH 3.0 V (26 mV at 3.6 V), at 0.2 to 0.3 us after PD release
(deadtime deck, extracted core, scratch run). The dip lasts about 0.2 us and is the bias lines' burst
while the reference starts, through the switch's on-resistance, which is highest with VDDH at 3.0 V.
Fix: the switch is three times as wide (60 um).

## Late re-arm

**Count errors after the core was drawn.** The CI run of commit a21e14e (extracted core) gave 2
count errors in counting_typical at tt, 23 in counting at ss_cold, 3 in rearm and 10 in gate_arrival
at ss_cold. The gate_arrival errors were pulses 15 to 17 ns after their firing, which the judge
cannot give to any arrival, and arrivals 2.5 to 4 ns after the gate opened that gave their pulse
only then. Cause: the recharge stayed on long after the anode was back. An arrival in that time
fires the SPAD into the recharge switch, which holds it at about 0.2 V until the recharge ends, so
its pulse comes late. On the core bench with an arrival 2.4 ns after the gate opened (scratch deck,
extracted core), the recharge gate fell 15.7 ns after the anode was back at ss_cold, 9.7 ns at tt
and 7.7 ns at ff_hot. Three slow edges made it: DET's release through an hv PMOS with 1.08 V of gate
drive (a ramp of 8 ns at ss_cold), the Schmitt's 1 uA pull-up, and the three-device reset stack of
0.5 um PMOS against the latch's keeper (3.7 ns). Fix: detb is pulled up by an hv NMOS follower from
vdds whose gate is the Schmitt's vddh node; a second pull-up on that node is switched on by the
recharge only, so the hold-off current stays at the narrow limit (now 1.0 uA at tt and 5.1 uA at
ff_hot with VDDH 3.6 V and vex 2.0 V, against 0.6 and 3.2 uA before; DC runs of the discriminator
alone); the reset stack is 2 um wide; the recharge NAND's stack is 1 um; the opening delay is about
2 ns. The recharge gate now falls 6.3, 4.1 and 3.3 ns after the anode is back at ss_cold, tt and
ff_hot, and most of what is left is the comparator's return to idle (about 3 ns at ss_cold), which
the reset waits for (core bench with the arrival after opening, on the extracted netlist edited by
hand before the layout was redrawn). The CI run of commit df3c462 gave no count error in any
counting, rearm, gate_glitch or gate_arrival run at any corner, and the dead time moved by under 0.1
ns.

## Channel model

**Ramp capacitance from the slope.** The first model bench took CH as IR over the core's ramp slope
through the middle of the ramp, from a core run whose bias lines were ideal sources with the
channel's 3 fF wire loads. The model's dead time then agreed with the channel's within 0.8% at tt
and ss_cold but was 3.5% short at ff_hot (19.55 against 20.26 ns; `signoff sim` of that first bench in
the working tree). A 0 V probe between the bias and the core in a
scratch copy of the channel deck at tt showed why: of the 1.975 uA that the bias gives, only 1.823
uA reached the core while the ramp rose at 19.9 mV/ns, so about 7.6 fF of the ramp line's
capacitance sits in the bias block (its wire load and the output cascode's drain), and the core's
own share is 91.5 fF, not the 94.2 fF that the slope gave with the wire load counted twice. The
ramp also starts about 17 mV up and speeds up near VTH, which the slope misses. Fix: the bias run
measures the ramp line's capacitance with a 100 mV step (7.8 fF at every corner), the core run
carries no wire loads on the bias lines, and CH is the core's charge from DET to the crossing over
VTH plus the bias block's share. The agreement is now 0.32%, 0.23% and 0.43% at tt, ss_cold and
ff_hot (`signoff sim` of the model bench at each corner on the tree of commit d905e97).

**A planted fault that the model learnt to see.** The first planted fault for the model's agreement
wired the quench line's decoupling capacitor in the bias block to the ramp line. With CH from the
core alone the channel's dead time came out 33% longer than the model's. Once the bias run measured
the ramp line's own capacitance, that capacitor is part of the model's CH and the agreement holds,
so the fault tested nothing. The next one, the core's vq and vcasc pins swapped in the channel's
netlist, gave 14.5% at tt, but at ss_cold the recharge gate never rose,
the channel's deadtime deck lost its measure and the bench stopped, and signoff counts a run with no
value as an error, not as a caught fault (CI run of commit d905e97). The fault is now the channel's
READY wire load written on the ramp line, which no block run includes: 7.7%, 7.0% and 8.3% at tt,
ss_cold and ff_hot (`signoff sim` in a patched copy).

**Test cases that never reached CI.** The first deck-log cases of the model's tests were named
*.log, which the repository ignores, so the clone of commit 9aa83d7 lacked them and its CI run
stopped in the tool tests after 115 s. They are text files now (commit 7a112cb).

## Second version of the hold-off timer

**Comparator candidates.** The comparator-alone bench (benches/comparator.sp, `make candidates`)
runs each candidate of signoff/candidates/ with the channel's reference and bias, a ramp on CH
against VTH on RTH and the real recharge latch, and a second detection 0.5 ns after the request
falls. Figures from `signoff sim` of that configuration on the final tree, schematics without
wiring, 30 samples at ss_cold and ff_hot:

| Candidate | t_cmp, tt / ss_cold / ff_hot | Sigma of t_cmp, ss_cold / ff_hot | Sigma of t_h, ss_cold / ff_hot | Outcome |
|---|---|---|---|---|
| First version: PMOS pair on a regenerative load of 0.3 and 0.45 by 0.13 um, tail always on | 0.35 / 0.59 / 0.10 ns | 1.33 / 0.53 ns | 0.22 / 0.13 ns | offset about 20 mV |
| Same, load devices at four times the area, pair 8 and 16 um, tail 1.5 times | 2.25 / 3.39 / 1.38 ns | 0.84 / 0.30 ns | 0.32 / 0.16 ns | slower, offset still about 13 mV |
| First stage's tail switched on at Hold | trips at once | | | the tail's step of about 0.3 V lifts the ramp through the input device's gate |
| Resistor-loaded first stage always on, regenerative second stage on only during Hold (built) | 1.06 / 1.40 / 0.84 ns | 0.36 / 0.13 ns | 0.10 / 0.11 ns | drawn |

The tail device keeps 0.087 V above its saturation voltage at the crossing at ss_cold in the built
comparator (VDS 0.243 V, VDSsat 0.156 V from the device's operating point), against 0.103 V for
the first version's tail. Two schemes that store the offset were weighed and not built. Storage
while disarmed droops for as long as the gate stays open, by up to about 10 mV a microsecond from an
lv switch's leakage at 70 C, and two comparators that take turns need two storage capacitors in
series with the ramp or the threshold, whose switching kicks the 1 pF threshold at every hold-off.

**Attempt 1 on the core's sigma at every corner: first stage in triode at rest.** The built
comparator with 57 kohm loads and cascodes on VDDS wells gave a channel sigma of 0.39 ns at ss_cold
(CI-like runs of the working tree, 30 samples), but a second arrival 0.5 ns after the dead-time end
came 0.7 to 0.9 ns short at ff_hot. Cause: with the ramp at rest the whole tail current crosses one
load, which lifts the cascode's source and leaves the input pair with 45 mV across it. The pair's
channel then ties the ramp's gate to its drain, and after each reset the first stage takes some 4 ns
to settle, lifting the next ramp through the input device as it does. A stiffer tail line (600 fF)
and a preset of the tail to a replica during the recharge changed nothing, because the coupling is
the triode channel, not the tail current.

**Attempt 2: loads that keep the first stage out of triode.** 40 kohm loads, cascodes in wells on
their own sources and 4 um wide, keep the pair saturated at rest at every corner. The second arrival
now comes within 0.1 ns of the first at ff_hot and 0.2 ns at ss_cold (comparator bench), t_cmp spans
1.04 to 0.56 ns instead of 1.40 to 0.84, but the first stage's gain falls to about 4, and the sigma
of t_cmp at ss_cold rises to 0.40 ns. A separate line for the switched second stage, through an
NMOS mirror, raised it to 0.42 ns by adding four small mirror devices to the second stage's current.

**Attempt 3: 53 kohm loads at 6 uA.** The final first stage runs at 6 uA with 53 kohm, the same
voltage at rest. On the extracted core the channel's sigma is 0.41 ns at ss_cold and 0.16 ns at
ff_hot. The core's sigma row (0.35 ns at every corner) is not met at ss_cold and stays open. The
layout's inner nodes carry 8 to 14 fF each, against the 2 to 3 fF that the schematic estimate took,
and they slow the second stage at ss_cold, where t_cmp is 3.3 ns on the extracted core against 1.4 ns
on the schematic.
The sign-off run of commit a266735 (the opening and release fixes below, which redraw the samples)
gives a core sigma of 0.30 ns at tt, 0.52 ns at ss_cold and 0.19 ns at ff_hot, and a channel sigma of
0.29, 0.50 and 0.17 ns; one core sample at ss_cold reaches 30.08 ns. Both core rows at the process
extremes stay open.

**Idle ramp 5 mV up.** The DET switch of 0.15 um held the idle ramp at IR times its on-resistance,
5 to 8 mV, but the ramp right after a recharge starts from 0 V, so second arrivals ran 0.25 ns long
at ss_cold. The switch is 0.45 um now, 2 mV.

**Recharge release against the active current.** Releasing the recharge gate within 0.5 ns of the
anode's return needs the discriminator's output, a live-request gate and a driver that switch at
every count. With the release logic sized for 0.43 ns at ss_cold, the extracted channel drew 53.1 uA
at 10 MHz against 40.5 uA before (VDDH 20.4 uA), while the schematic drew 40.8 uA: the wiring of the
release's nets across two long rows of the front end was most of it. Smaller devices brought the
tail to 0.76 ns and saved only 2.6 uA. Fix: the front end is drawn in four rows, so the recharge
driver and its release logic keep short nets, the recharge NMOS is 16 um (0.15 ns to 90% of excess
bias), and the first stage runs at 6 uA. The active current is 49.5 uA (scratch run), inside 50 uA
with little to spare.

**Timed release that came late.** A release timed from the request, through a delay chain, was
meant to cap the tail whatever the discriminator did. The request's slow falling edge at the level
shifter's output (0.8 ns, heavily loaded) and the chain's own edges put it 0.6 to 1.0 ns after the
recharge gate rose, later than the discriminator. It was taken out.

**Anode left 8% low after the release.** Ending the recharge 0.4 ns after the anode's return leaves
the junction some 8% short, and the 1 uA quench device took about 100 ns to finish it, so the rearm
bench's 95% window never saw the junction pass 95%. Fix: while the discriminator sees the anode down,
a copy of the quench device 60 times wider (about 20 uA, a fifth of the SPAD's latching current)
finishes the charge in a few nanoseconds, and turns off as soon as an avalanche lifts the anode.

**Shared tail line kicked the first stage.** With both stages on one line, a second stage switching
on at Hold kicked the line by about 5 mV. The line's decoupling is 600 fF; separating the lines cost
matching (attempt 2).

**Tap rings with touching contacts.** Some heights of an n-well ring put the side strips' end
contacts 0.14 um from the corner strips' contacts (Cnt.b), because the kit's tap PCell centres its
contact array. Fix: the ring shortens each side strip until its end contacts clear the corner rows
and draws the full side in Activ underneath.

**Load resistors shorted to the tail line.** The first drawing of the load serpentines placed their
ring corner, with its via stack, inside a channel, where a track of another net ran over it (LVS).
Fix: both ends of each chain sit at its foot, level with the second stage's devices, where no track
runs.

**Benches of the recharge.** The after_rearm deck's rusage line gives wall time, not CPU time, so
two runs sharing one core each logged 41 s against 19.6 s of user time; its CPU time was taken from
reruns. In the gate_short record's 3 and 4 ns windows the arrival lies within 2 ns of the closing,
so the specification's guard leaves it unjudged. The model bench's held arrival first stuck
half-fired at the SPAD model's arming level; it is now a 0.1 ns arrival latched from the junction's
first pass above 60%, like the rearm bench's.

**A firing before ARM left without a recharge.** The opening request was held from the opening until
ARM. When the SPAD fired in that time, the 3.3 V side released the recharge as the anode came back,
and a second firing before ARM found the request still set and the release latched, so nothing
recharged it. Fix: before ARM the opening request follows DET, so each firing gets a request of its
own, and the reset no longer waits for ARM.

**Opening pulse over the first arrivals.** The opening one-shot held the recharge gate on for 1.6 to
2.1 ns, to 1.9 to 2.4 ns after the opening edge (the front end alone with 0.68 pF on the anode, ff_hot
to ss_cold, scratch runs), so the gate_short deck's arrivals 2 ns after the opening fired against the
recharge switch and outlived the release. Fix: four plain 0.5/0.45 um inverters without their 4 fF
capacitors give a pulse of 0.2 to 0.4 ns that ends 0.5 to 0.7 ns after the edge; the recharge
switch brings the anode down in about 0.15 ns. gate_short gave 0 errors at every corner after it.

**Jitter deck stopped at ff_hot.** The CI run of the last submission stopped the jitter deck at
ff_hot after 30 minutes. The deck holds the timer's hold line awake through a resistor; through 1
kohm the comparator's gate pulled hold to 0.9 V, and once the DC sweep tripped the comparator the
recharge request pulled it to mid-rail, where the sweep stopped. Fix: 100 ohm, which holds hold
within a few mV; the ff_hot run took 26 s (scratch run).

**Re-arm deck stalled at ff_hot.** With the new recharge the rearm deck at ff_hot ran for more than 7
minutes of CPU time against about a minute at the other corners. Steps of 1e-18 s came in clusters
0.1 ns apart from 628.04 ns on, after the 95% window's second arrival: the bench's 0.1 ns delay line
set a breakpoint at each delayed corner, and each cut the step inside the avalanche. Attempt 1:
every delay line on a 1 V offset, since the copy resting near zero had decayed to denormal values
(1e-236); the run still stalled. Fix: the second and third arrivals come from capacitor timers (a
latch, then an RC or a ramp to the edge), whose capacitors let the step control find each edge
with no breakpoint. The deck then ran at tt and ff_hot in 1.5 minutes on two cores and at ss_cold
in about a minute, with 0 errors (scratch runs). The after_rearm and model_core decks kept their
delay lines with the 1 V offset of attempt 1, which had not fixed anything; all three decks now take the same two
timers from benches/arrival_timers.spice. Against the sign-off run of commit a266735 (scratch runs at
tt, ss_cold and ff_hot) the rearm arrivals moved by at most 0.01 ns, the after_rearm arrivals come
15 ps later after the anode's return (0.515 to 3.006 ns), its dead times moved by at most 0.016 ns
(20.662 to 29.205 ns), and the model rows by at most 0.004% (the CI run of commit d7ecfa6 gave the
same figures).

**CI past its CPU aim.** The sign-off run of commit a266735 took 245 CPU-minutes and about 41
minutes on 8 cores against 150 and 30, and the CI run of commit 08308d4 256 CPU-minutes and 44
minutes. The 120 mismatch runs at ss_cold and ff_hot account for about
45 of them, and every run of the second version costs about twice its first-version figure (a
deadtime run 21.6 s alone against about 12 s, a counting run 19 minutes against 10). Tried on the
core bench at tt, whose time points are 70% steps of 0.1 ns at rest: the rig's Gear with trtol 3 and
a 0.5 ns limit took 36.8 s, Gear with the default trtol 31.8 s and trapezoidal with trtol 3 29.6 s,
against 25.7 s for the bench's own trapezoidal run at 0.1 ns, each within 0.03 ns of its dead times
(scratch runs). The larger steps cost more in the events than they save at rest, so the bench stays
as it is. Not yet tried: starting the short decks with the gate open, which the deadtime deck cannot
do while it also judges the rail's dip through the opening.

**Layout fault build raced in /tmp.** The CI run of commit 35780a4 failed the core's faults: the
layout_crossed_inputs build stopped with FileNotFoundError on /tmp/NoFillerStack_code_pre.py. The
kit's PCell library writes each preprocessed PCell to a fixed name in the temporary folder, imports
it and deletes it, and the two planted faults build their layouts at once, both in /tmp (the
Makefile sets TMPDIR). Three earlier CI runs passed by timing alone. Fix: each KLayout run in the
Makefile takes a temporary folder of its own.

## Dead time after READY and at ff with 0 C

**First events after READY short by up to 0.94 ns.** The dead-time decks start from the awake
operating point, where every bias line and VTH have settled, so none of them saw a wake-up. The
wakeup deck with an arrival every 100 ns through the wake-up (gate open) gave these first and settled
dead times on the circuit of commit 61f3263: tt 23.34 against 23.97 ns, ss_cold 27.79 against 28.73
ns, ff_hot 20.58 against 20.87 ns and ff at 0 C 19.79 against 20.08 ns, the first event 80 to 100 ns
after READY (scratch runs). Cause: VTH followed ITH through RTH and its 1 pF filter, a time constant
of 0.19 to 0.28 us, and READY came 0.3 to 0.4 us before VTH was within 0.2% of its final value. At ff
with 0 C the settled dead time itself kept only 0.08 ns above 20 ns, and under mismatch one sample of
30 came to 19.86 ns (below). Fix: a 250 fF filter (60 ns at tt). The first events then came within
0.04 ns of the settled ones at tt and ff with 0 C, and 0.04 ns short at ss_cold (scratch runs, 0.25 pF
in the extracted netlist); 0.5 pF left tt 0.075 ns short. The comparator's input pair lifts the
smaller filter further while the ramp runs, which lengthened the ramp by 0.24 to 0.27 ns at every
corner, so RTH was recentred from 50.5 to 49.9 um strips. CH was left at its 2.52 um units, because
units of 2.49 to 2.51 um broke MIM.e and TM1.b in the array's TopMetal1 frame, which is drawn for 2.52
um and above.

**Attempt 1 at mismatch at ff with 0 C: the filter alone.** With the new filter and RTH, 30 samples at
ff with 0 C gave 19.86 to 20.79 ns (sigma 0.21 ns, one sample below 20 ns), while the slowest of 30 at
ss_cold reached 29.96 ns, so no recentring could meet both (channel deadtime, scratch run of the
working tree).

**Attempt 2: a stiffer comparator tail from the bias block.** The comparator's tail line at 1.2 times
its current moved both ends inward: 20.27 ns at the least at ff with 0 C, 29.64 ns at the most at
ss_cold (sigma 0.45 against 0.51 ns there), because the comparator's delay and its spread shrink at
ss_cold and the larger tail loads the ramp more at ff with 0 C. The active current rose to 52.50 uA
against 50 uA (scratch runs), so it was not kept as it was.

**Attempt 3: one stage at a time.** The first stage's tail at 1.2 times gave 20.00 ns at ff with 0 C
but 30.22 ns at ss_cold and 50.81 uA; the second stage's at 1.4 times shortened both ends by 0.3 to
0.7 ns (19.55 ns at ff with 0 C, 29.29 ns at ss_cold) and drew 51.28 uA (channel, scratch runs; both
redraw the core's samples).

**Fix: the tail line at 1.15 times, paid for by the bias lines.** The bias block's three lines (vbn,
vbm, vpc) now run on half their first-version currents, which saves about 2.3 uA. With the tail line at
1.2 times this gave 50.21 uA, and at 1.15 times 49.39 uA, with 20.30 to 21.13 ns under mismatch at ff
with 0 C and at most 29.67 ns at ss_cold (scratch runs). The slower lines leave the first event after
READY 0.08 ns short at ss_cold; the others stay within 0.04 ns of the settled dead time.

**Jitter deck's operating point at ss_cold.** With the tail line at its new current the jitter deck's
two operating points at ss_cold failed gmin and source stepping and came from ngspice's transient
fallback (sign-off run of commit 65f8fad); with the first-version tail line they converged. The
estimate agrees within 1% (81.8 against 81.9 ps) and the fallback's solution differs from the
converged one only in nodes off the noise path (the discriminator's inner nodes and the reference's
start-up pull-up), so the estimate stands. The node whose continuation fails was not found. The jitter
row is a stretch row and gates nothing.

## Clock running after READY

**Clock gate switching inside.** The datasheet lets CLK run on after READY, but the active-current
deck held it at 0. The kit's latch clock gate (sg13g2_lgcp_1) kept its output low after READY, yet
its two inner clock inverters switched at every CLK edge. A whole-channel measurement after a real
wake-up, with buffer-cell drivers on the pins (not repeated here), read 50.41 uA at tt with CLK
running at 50 MHz against 49.66 uA with it stopped. The active-current deck, given a second window
with CLK running, read 49.955 against 49.390 uA on that gate (signoff sim at tt of commit 9930fec's
deck on the sequencer of commit 7375c7d): 0.57 uA for the clock, just under the limit with the rig's
1 kohm pin sources. Fix: an and2 of clk and the inverse of a stop flop, which takes READY on the
fall of the gated clock, and an or2 of clk and the second synchroniser stage that clears stop in
reset only while clk is low. After READY clk reaches only the first inputs of the two gates, and no
node inside them moves: 49.383 uA running against 49.391 uA stopped (same deck at tt, commit
9930fec). The stock flow first buffered clk into an H-tree to both gates and hung dummy loads on the
trees, which would switch with CLK and left two drivers without parasitics; it now builds its tree
on gated_clk alone, with no dummy loads.

## Avalanches fired at the re-arm

**The fault.** The mismatch rows timed one isolated avalanche, and the second-arrival deck ran without
mismatch, so neither saw that the dead time moves with the time since the last avalanche. A burst
deck (benches/rearm_burst.sp: an isolated avalanche, then three, each fired 0.05 to 1 ns after the
SPAD is armed again, SPAD model alone on ANODE) shows it. Before any change, with every arrival 0.05
ns after the re-arm, nominal runs gave 20.39 ns isolated and 20.22 to 20.33 ns re-armed at ff with
0 C, and 28.52 against 29.19 to 29.25 ns at ss_cold; with 30 samples the re-armed ones reached 19.91
ns at ff with 0 C (2 of 90 below 20 ns) and 30.32 ns at ss_cold (12 above 30 ns) (signoff sim of the
working tree). Arrivals 0.5 to 1 ns after the re-arm shorten the dead time most at ff with 0 C (19.95
to 19.96 ns on the third, nominal, scratch runs), which is why the deck spreads the arrivals.

**Causes.** At ss_cold the recharge switch on the ramp (xzr) stayed on until the recharge request
fell, 0.95 ns after DET fell, which came after the next avalanche's DET at the re-arm: that ramp
started up to 0.13 ns late, and from xzr's turn-off kick (-2.7 mV) instead of the DET switch's level
(a few millivolts above 0 V), some 0.5 ns in all. At ff with 0 C the comparator's first stage sits at the edge
of triode with the ramp at rest (about 58 mV across the pair) and needs nanoseconds to settle after
each reset. Until it has, its cascode node stands lower and the input device's channel draws less
charge from the ramp (2.04 against 2.54 fC over the first 8 ns, threshold and tail lines held ideal),
so the ramp runs faster, by 0.30 ns on the dead time. The threshold and tail lines, each kicked by the
comparator on every ramp and settling over tens of nanoseconds, add about 0.13 ns more after three
avalanches in a row.

**Attempt 1, kept: the recharge switch lets go as DET falls.** xzr's gate is now a NOR of the request
latch's inverse and detb, so it holds the ramp only while the request and DET are both high, and
every ramp starts from the DET switch's level. Nominal at ss_cold the re-armed dead times are 28.32 to
28.65 ns against 28.50 ns isolated, and at ff with 0 C 19.93 to 20.15 ns against 20.39 ns. With 30
samples ss_cold stays inside (at most 29.87 ns), but ff with 0 C reaches 19.56 ns (31 of 90 below 20
ns) (signoff sim of the working tree, with the deck's spread arrivals). The active current rises by
0.25 uA to 49.64 uA (signoff sim at tt).

**Attempt 2: the first stage settled before each ramp.** Two ways, in scratch runs of the extracted
netlist with attempt 1: an NMOS across the lower half of each load while DET is low, so the stage
rests at half its load and settles before every ramp alike; or 14 um load strips with cascodes of 1
um length, which keep the cascode saturated, with RTH at 48.6 um to recentre. The shift at ff with 0 C
fell from -0.46 to -0.11 and -0.22 ns, but the channel's extra charge at the ramp's start also went,
which had lengthened the fast end more than the slow one. The switch gave 19.33 ns at ff with 0 C and
29.81 ns at ss_cold under mismatch; the loads and cascodes gave 19.88 and 30.30 ns, with the
isolated spread at ss_cold up from +1.19 to +1.42 ns over the nominal point. Neither fits 20 to 30 ns,
so neither is kept.

**Attempt 3: stiffer threshold and tail lines.** With attempt 1, CTH and the tail line's capacitor at
twice their area: the shift after three avalanches fell from -0.46 to -0.36 ns, and 30 samples gave
19.55 ns at ff with 0 C and 29.77 ns at ss_cold (scratch runs). The spread, 10.22 ns against 10.31,
still does not fit 20 to 30 ns by any RTH, and one ss_cold sample stopped ('timestep too small'), so
this is not kept either.

The row dead_time_rearm_mismatch stays in signoff/pending with attempt 1's figure. Each attempt that
settles the first stage faster costs the fast end the charge that now lengthens it, and the spread
at ss_cold (the core's sigma there was a listed miss at 0.49 ns) leaves no room for a wider slow end.

**Core sigma row met on a new draw.** In the CI run of commit 08e3a1c the core's sigma at ss_cold
came to 0.34 ns against 0.35 ns (0.20 ns at tt, 0.16 ns at ff_hot), so signoff failed the core's spec
check on its pending row, which no longer covered a miss. The new gate changes the draws of every
sample but neither the comparator nor the ramp of the core bench's two isolated events, so the
figure moved with the draw, not the design; the row was taken out of signoff/pending and stands met
while the draws hold it.

**Burst deck stopped at ff with 0 C.** With the rig's 0.5 ns step limit, one of 30 samples at ff with
0 C stopped ('timestep too small') at 123 ns, as an avalanche fired while the front end's release
latch was switching. At that point its two nodes stood 0.45 V outside the rails (kb at 4.05 V, kbb at
-0.44 V), driven by the anode's edges through 2.8 fF of wiring and by each other through 3.8 fF, and
they go as far at every recharge at ff. Any small change to the netlist (one device 1% shorter, the
anode's coupling taken out, a slower avalanche) let the run pass, so the device that stopped it was
not found. The deck runs with a 0.1 ns step limit, where all 60 samples finish; this moves the stop
and is not a fix. The release latch's excursions are not mended here.

**Power-down deck stopped at ff_hot.** The CI run of commit 15bf469 stopped the powerdown deck at
ff_hot at 2.077 us ('timestep too small'), as REFOK rose after the release: the untimed decks'
chgtol of 1e-15 let the step stay at the 0.5 ns limit through that edge (0.12 to 0.52 V in three
steps), and every node was NaN at the next step. With the new gate in the core the
steps had moved, and the run of commit 9930fec had passed. Fix: the deck keeps the rig's 1e-16,
which ran it through in 248 s of CPU (scratch run of the same deck), about its time before.


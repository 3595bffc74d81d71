Design review
=============

The plan was reviewed before any circuit work, by readers who had no part in writing it and who were
given only the requirements and the plan. They worked concrete cases through it by calculation and
reported only faults they could show. A second reading of the plan added the two rows on the gate,
and readings of the plan after the first cut and of the first cut itself added the rows after them.
The reading of the first version and of the plan for its second version added the nine after them, a
check of the first events after READY the next, a run with CLK running after READY the next, a
reading of the datasheet's conditions the next, and a burst of avalanches at the re-arm the last.
The table keeps each failing case, its severity, the fix built into the first-cut schematic, and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A closed gate pulls the anode to VDDH, which reads as a detection; PULSE then sticks high, and
       only the 1 uA quench recharges the anode at reopening (about 24 ns against 2 ns).
     - Blocking
     - ARM (GATE, READY and DET seen low since the opening) qualifies the latch set, the latch and CH
       are held reset while disarmed, and an hv one-shot turns the gate shifter's opening edge into a
       recharge pulse.
     - gate_open at every corner and VDDH point; counting record with two closings, one during a
       hold-off, and a 3 ns closing; pulses_before_ready in wakeup.
   * - The latch sets again when CH is released at the end of a hold-off while DET is still high, so
       every avalanche gives two pulses.
     - Blocking
     - Four-state sequence: no set during Recharge, Recharge ends a fixed delay after DET falls (or
       after a capped width), and the latch then takes DET's level. The recharge NMOS is sized below
       190 ohm at ss_cold and 3.0 V.
     - rearm bench at every corner, with second arrivals at 55, 75 and 95% of excess bias during the
       recharge and a third 3 ns after the dead-time end.
   * - The fast terms spread too much for any centring of the ramp
       (0.8165 f_ss - 1.2048 f_ff reached 0.54 ns with thick-oxide inputs).
     - Blocking
     - t_cmp is counted with t_h; fast stages driven from 1.2 V use thin-oxide inputs under hv
       cascodes; the discriminator's output pulls down a thin-oxide node from the 3.3 V side.
     - deadtime prints every term at every corner, VEX and VDDH point; the figure is kept in the
       design notes.
   * - Power-down leaves VDDS floating near 0.6 V for about 100 us, READY stays high, and the
       shifters' force fights their set path.
     - Failure in use
     - VDDS is clamped in power-down, PD resets the sequencer and the latch, and the shifters' PD
       force beats the set path at 1.32 V.
     - powerdown: PD during a hold-off, VDDS below 50 mV, READY low within 20 ns, no PULSE before
       READY, READY within 2 us of release, at every corner.
   * - The SPAD re-arms before the dead time ends (half excess bias at 0.28 ns against 0.53 ns for
       the anode), which biases the corrected rate.
     - Risk
     - t_arm is measured beside t_dead and the recharge is sized to keep them within 0.15 ns.
     - deadtime prints t_arm and dead_minus_arm; the model re-arms at its own t_rearm from the core
       run, and its bench prints the model's and the channel's re-arm and the 30 MHz error at every
       corner. The transistor counting record at 30 MHz against the model has not been run.
   * - A 300 ns short deck that starts at power-down release never sees READY.
     - Blocking
     - Short decks start from the awake operating point, with PD low from the start and every latch
       of the awake state (the sequencer's slave latches and the level shifters) set by .ic; without
       the shifters the operating point failed at 13 of 46 tt points. A deck whose operating point
       is not awake never opens the gate.
     - Every deadtime and gate_open run measures a PULSE or an opening, and fails when it does not.
   * - The gate-opening path through the timer logic and the RCH shifter takes 1.82 ns at ss_cold.
     - Risk
     - The opening pulse is made in the 3.3 V domain from the gate shifter's output, with thin-oxide
       shifter inputs.
     - gate_open prints the shifter, recharge gate and anode crossing times.
   * - Sequencer clock (12.5 uA) and a Schmitt trigger conducting during hold-off were missing from
       the active-current budget.
     - Risk
     - The sequencer gates its own clock after READY; the Schmitt pull-up is sized to about 1 uA at
       the excess bias; a bias-overhead line was budgeted.
     - active_current prints VDD and VDDH apart; wakeup prints the VDD current before and after READY.
   * - CI time left out the serial stages.
     - Minor
     - Faults aim at short rows, only judged nodes are saved, and the clock stops after READY.
     - The run time of each bench is kept in the design notes.
   * - An avalanche just after gate opening, after the open-loop one-shot ends but before DET falls,
       leaves the channel blind for about 1 us.
     - Blocking
     - RCH is held on from the opening until ARM sets (EN and not ARM), so a SPAD that fires then is
       held by the recharge NMOS and starts one hold-off when ARM sets.
     - gate_arrival: arrivals 1 to 4 ns after each opening and a second one 40 ns later.
   * - A gate closing shorter than about 2 ns re-arms at once on a stale DET low, then the closing
       lifts the anode and gives a false PULSE.
     - Blocking
     - DET low is accepted for ARM only about 3 ns after the enable rises, while the opening recharge
       holds the anode low.
     - gate_glitch: closings of 0.5 to 4 ns with no arrival, each followed by an arrival that must
       count.
   * - The plan's centring figure allowed a 2 ns spread of the fixed terms, yet a faster comparator
       raises CH and with it the spread of t_h, so both ends of 20 to 30 ns can miss by 0.25 ns.
     - Blocking
     - A design is centred by r_lo (29.7 - g_slow) >= r_hi (20.3 - g_fast), over the measured ratio
       of t_h and the sum outside it at every point.
     - The design notes keep every term at every point, locked and crossed, and the rule's two sides.
   * - rppd's +170 ppm/K puts R times C at 1.2188 of typical for ss at 70 C and 0.8063 for ff at 0 C,
       beyond the locked corners.
     - Failure in use
     - The rule runs over the crossed temperatures too, and they are own dead-time rows.
     - dead_time_ss_hot and dead_time_ff_cold at ss_cold with 70 C and ff_hot with 0 C.
   * - 90 s a dead-time run and 10 minutes a counting run do not fit 150 CPU-minutes.
     - Blocking for a 2-core machine
     - Decks that start awake and clock only the wake-ups that they judge, looser step control
       where only the count judge reads the run, and faults aimed at the core's short bench.
     - The run time of each bench and the CPU-minutes of CI, in the design notes.
   * - Stray capacitance on the ramp node moves the dead time by 0.15 to 0.23 ns per fF, and the
       drawn net joins the comparator gate, the CH array and the reset drains.
     - Risk
     - CH is centred again on the extracted core at every point.
     - dead_time and core_dead_time on the extracted core; the ramp's extracted capacitance in the
       design notes.
   * - A comparator tail switched on at Hold on the line shared with IR and ITH kicks IR by about 7%
       for about 17 ns.
     - Risk
     - The tail is never switched.
     - deadtime prints ir_start_ratio, the ramp's slope over its first nanoseconds against mid-ramp.
   * - ngspice stopped with 'timestep too small' at logic switching, because the step doubled through
       the switching of femtofarad nodes that the charge tolerance did not see.
     - Blocking
     - The rig's charge tolerance sits below a femtofarad node's charge, and REFOK releases only the
       sequencer's synchroniser, which releases the counter on a clock edge.
     - Every run of every bench at every corner and point gives its figure in CI.
   * - Trapezoidal integration rang from step to step by 13 to 18 uA in the switched-rail decoupling
       current.
     - Risk
     - Supply currents are averaged over whole microseconds and compared with a Gear reference run.
     - active_current and powerdown against the reference runs in the design notes.
   * - The comparator needed about 50 mV of overdrive on a 0.3 V threshold, so t_cmp followed its
       tail current (2.7 to 5.0 ns) and the dead time reached 30.8 ns at ss_cold.
     - Blocking
     - A faster, regenerative comparator on a larger tail and a 0.45 V threshold, and no gate
       between DET and the ramp or between the trip and the recharge latch.
     - deadtime prints t_cmp at every point.
   * - The low end had under 0.1 ns of margin at ff (20.03 ns at 0 C).
     - Risk
     - CH centred by the rule with 0.3 ns at both ends.
     - dead_time at every point and the crossed-temperature rows.
   * - VDDS drooped by 94 mV when the counter rolled over as READY rose (ff, 70 C, VDDH 3.0 V).
     - Risk
     - A thin-oxide MOS capacitor of about 16 pF on the switched rail, which draws nothing in
       power-down.
     - vdds_droop (deadtime, every corner and point) and vdds_droop_counting, at most 30 mV.
   * - The anode ended each recharge 53 mV below ground at tt and crept back over about 100 ns, so
       the SPAD started its next window 2% over its set excess bias.
     - Minor
     - The recharge gate falls through a narrow NMOS stack, which leaves about 30 mV.
     - The later events of each deadtime run agree with the first within 0.03 ns.
   * - On the drawn core the recharge stayed on 8 to 16 ns after the anode was back, so an arrival
       in that time fired into the recharge switch and gave its pulse up to 17 ns late (count
       errors at tt and ss_cold in the CI run of commit a21e14e).
     - Blocking
     - DET is released by an NMOS follower from VDDS and a recharge-time boost of the Schmitt, and
       the latch's reset stack and the recharge NAND's stack are wider, so the recharge ends 3 to
       6 ns after the anode is back.
     - counting_typical, counting, rearm and gate_arrival at every corner.
   * - Thirty samples with another seed put 10 of 30 dead times above 30 ns at ss_cold and 13 of
       30 below 20 ns at ff_hot: the comparator's offset of about 20 mV, mostly its small load
       devices, over a ramp of 13 to 32 mV/ns. Mismatch was held only at tt.
     - Blocking
     - A resistor-loaded first stage that always runs, with a regenerative second stage behind it
       that runs only during Hold and whose offset the first stage divides, and IR and ITH mirrors of
       81 um2 each.
     - dead_time_mismatch_corners (channel) and core_dead_time_mismatch_corners (core), 30 samples
       at ss_cold and ff_hot; core_dead_time_sigma_corners at every corner.
   * - An arrival just after the dead-time end fired into the recharge switch, which stayed on 3.3
       to 6.5 ns while the comparator went idle, so its dead time reached 35.3 ns at ss_cold.
     - Blocking
     - The recharge gate is released in the 3.3 V domain as soon as the discriminator sees the anode
       down, whatever the 1.2 V side is doing, and a latch keeps it released until the request ends;
       the request itself ends as DET falls.
     - recharge_tail (deadtime, every corner and point, at most 0.5 ns) and dead_time_after_rearm
       (after_rearm, second arrivals 0.5, 1 and 3 ns after the end, every corner).
   * - An arrival 2.4 ns after a gate opening was held by the opening recharge and gave its pulse 3.8
       to 5.5 ns later, after a short gate window had closed, so the count was lost.
     - Failure in use
     - The release of the finding above, and an opening pulse of 0.2 to 0.4 ns in place of 1.6 to
       2.1 ns.
     - gate_short: windows of 3 to 8 ns, each with an arrival 2.2 to 2.95 ns after its opening, at
       every corner.
   * - The model was compared with the transistors on one isolated event, and the count judge
       accepts a pulse up to 10 ns late, so a held arrival passed both.
     - Risk
     - The model bench replays a 60-arrival record at a 35 MHz mean on the transistors and in the
       model, and the model holds a firing that comes while the recharge gate is on.
     - model_arrival_agreement, at most 2 disagreements at every corner, each listed with its time.
   * - The dead-time budget did not close once mismatch, extraction and a held arrival's wait were
       counted, and a faster comparator lengthens t_h, which widens its span by 0.339 ns a ns.
     - Blocking
     - The acceptance rule with those terms, evaluated at the resulting t_h; the recharge ends at
       most 0.5 ns after the anode is back.
     - The rule's terms in the design notes; recharge_tail and the rows above.
   * - Thirty fixed-seed samples reach past 2.2 sigma at one end one time in three, and the first
       targets summed to 0.354 ns against a 0.35 ns row.
     - Blocking
     - Sized for 3 sigma: offset target 3.6 mV, mirrors of two to seven times the area.
     - The comparator-alone bench (make candidates) and the mismatch rows; the offset target is
       not met on the extracted core (failure notes).
   * - An offset stored while the channel is armed has no time to settle before an arrival 0.5 ns
       after re-arm.
     - Blocking if chosen
     - No storage while armed; the built comparator is static.
     - The comparator-alone bench times a second detection 0.5 ns after the request falls.
   * - 120 more short runs and a routed sequencer in every deck would take CI past the 120 minutes of
       a 2-core machine.
     - Blocking
     - The analog decks keep the tie cell in the sequencer's place, and the new decks are costed
       before they land.
     - CPU-minutes of CI from its log, in the design notes: 140 CPU-minutes and 25 minutes on 8
       cores in the CI run of commit 9930fec, within the aims on this machine; 51 minutes for the
       CI that landed commit 7375c7d.
   * - The comparator's tail keeps only 0.17 to 0.24 V at ss_cold, so a steeper ramp from a larger
       RTH puts it in triode.
     - Risk
     - RTH stays at about its first value, and the tail's margin is measured.
     - The comparator-alone bench: 0.087 V above saturation at the crossing at ss_cold.
   * - First events after READY ran up to 0.9 ns short, VTH lagging its 1 pF filter; ff at 0 C kept
       0.08 ns.
     - Failure in use
     - 250 fF filter; tail line 1.15 times; bias lines halved.
     - dead_time_after_ready rows; mismatch at ff, 0 C.
   * - With CLK running after READY the kit's clock gate still switched inside, 0.57 uA at tt,
       leaving 0.05 uA to the active-current limit.
     - Failure in use
     - An and2 with a stop flop on the gated clock's fall.
     - active_current_clock_running.
   * - The datasheet did not say which anode return ends the dead time, what loads ANODE, or that
       PD must stay high while the supplies ramp.
     - Risk
     - Sentences under Operation, Electrical characteristics and Dead time.
     - Datasheet text.
   * - Avalanches fired at the re-arm reached 19.56 ns at ff, 0 C, under mismatch, and 30.32 ns at
       ss_cold.
     - Failure in use
     - Recharge switch released as DET falls; fast end still open.
     - dead_time_rearm_mismatch, pending.
   * - The summaries gave the re-arm miss at ff, 0 C, as one of mismatch alone, though a nominal die
       gives 19.94 ns, and an isolated 20.01 ns as inside for every die.
     - Risk
     - Datasheet, README, pending reason.
     - Datasheet text.

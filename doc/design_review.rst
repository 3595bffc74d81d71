Design review
=============

The plan was reviewed before any circuit work, by readers who had no part in writing it and who were
given only the requirements and the plan. They worked concrete cases through it by calculation and
reported only faults they could show. A second reading of the plan added the last two rows. The table
keeps each failing case, its severity, the fix built into the first-cut schematic, and the run that
covers it. Rows marked *later* are covered by work that is not built yet.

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
     - deadtime prints t_arm and dead_minus_arm; the model's use of t_arm is *later*.
   * - A 300 ns short deck that starts at power-down release never sees READY.
     - Blocking
     - Short decks wake first. Forcing the sequencer with .ic and the reference with .nodeset was
       tried and made the operating point fail at several corners, so each short deck releases PD,
       reaches READY and lets the bias settle before its events.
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

* Charge tolerance of the untimed decks

* The decks that judge counts and levels, and time no dead-time term, take chgtol 1e-15 in place of
* the rig's 1e-16. The step still follows every full-swing edge, with about a third fewer time points
* at the clock edges and the arrivals, and every corner ran through. The decks that time the dead
* time, the wakeup deck among them, and the gate opening keep the rig's 1e-16.
.option chgtol=1e-15

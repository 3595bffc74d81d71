# Design notes

## Dead time

The dead time is the sum of a part that scales with R times C and a part that does not:

t_dead = t_rc + f, with t_rc = t_h + t_cmp and f = t_det + t_logic + t_shift + t_rch.

IR charges CH (108 fF of cap_cmim plus about 15 fF of switch junction and comparator gate) from 0 V.
The comparator trips where the ramp crosses VTH, which ITH makes across RTH (twelve 48 um strips of
rppd, about 150 kohm). IR and ITH are equal cascoded copies of one PMOS line, so t_h = CH x RTH x
ITH / IR follows R times C alone. The comparator's own delay t_cmp grows as the ramp slows and is
counted with t_h. The fixed part runs from the avalanche onset to DET (t_det), through the latch and
the Recharge logic (t_logic), through the RCH level shifter and recharge driver (t_shift), and from
the recharge gate to the anode at 90% of excess bias (t_rch).

The kit's corners move rppd and cap_cmim by 10% each in the same direction, and rppd has
+170 ppm/K, so t_rc spans 0.8165 (ff_hot) to 1.2048 (ss_cold) of typical. A centring of t_rc within
20 to 30 ns exists only where 0.8165 f_ss - 1.2048 f_ff is below 0.40 ns, and the design is accepted
for centring only where it is at most 0.25 ns.

TERMS_TABLE

## Run times

RUN_TIMES

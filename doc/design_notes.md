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

The deadtime bench prints every term of its first event. The table below is from the run of
`signoff run signoff/channel.toml` in CI of the first-cut schematic (all times in ns).

| Corner and point | t_det | t_logic | t_h | t_cmp | t_shift | t_rch | f | t_dead | t_dead - t_arm |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot, VDDH 3.0, vex 2.0 | ngspice stopped during the wake-up, no value | | | | | | | | |
| ff_hot, VDDH 3.0, vex 2.5 | ngspice stopped during the wake-up, no value | | | | | | | | |
| ff_hot, VDDH 3.6, vex 2.0 | 0.93 | 0.57 | 15.80 | 2.74 | 0.53 | 0.12 | 2.14 | 20.69 | -0.08 |
| ff_hot, VDDH 3.6, vex 2.5 | 0.39 | 0.62 | 15.77 | 2.74 | 0.51 | 0.11 | 1.62 | 20.13 | -0.09 |
| ss_cold, VDDH 3.0, vex 2.0 | 0.60 | 1.31 | 22.56 | 5.01 | 0.60 | 0.14 | 2.65 | 30.22 | -0.09 |
| ss_cold, VDDH 3.0, vex 2.5 | 0.38 | 1.30 | 22.56 | 5.01 | 0.62 | 0.15 | 2.44 | 30.01 | -0.09 |
| ss_cold, VDDH 3.6, vex 2.0 | 1.22 | 1.34 | 22.56 | 5.01 | 0.61 | 0.10 | 3.27 | 30.84 | -0.10 |
| ss_cold, VDDH 3.6, vex 2.5 | 0.43 | 1.34 | 22.57 | 5.01 | 0.60 | 0.12 | 2.48 | 30.06 | -0.10 |
| tt, VDDH 3.0, vex 2.0 | 0.54 | 0.85 | 19.00 | 3.68 | 0.54 | 0.13 | 2.05 | 24.73 | -0.09 |
| tt, VDDH 3.0, vex 2.5 | 0.35 | 0.83 | 19.00 | 3.68 | 0.54 | 0.14 | 1.85 | 24.53 | -0.09 |
| tt, VDDH 3.6, vex 2.0 | 1.00 | 0.87 | 18.99 | 3.68 | 0.54 | 0.12 | 2.52 | 25.20 | -0.08 |
| tt, VDDH 3.6, vex 2.5 | 0.40 | 0.86 | 18.99 | 3.68 | 0.54 | 0.12 | 1.92 | 24.59 | -0.09 |

The centring figure 0.8165 f_ss - 1.2048 f_ff is 0.091 ns at VDDH 3.6 V and vex 2.0 V and 0.077 ns at
VDDH 3.6 V and vex 2.5 V. It could not be formed at VDDH 3.0 V, where both ff_hot runs stopped. The
fixed part therefore leaves room for a centring, but t_cmp does not follow R times C: it is 2.74,
3.68 and 5.01 ns at ff_hot, tt and ss_cold, because the comparator's tail current comes from the
reference and falls at ss_cold. With it, t_rc spans 1.216 (ss_cold) to 0.817 (ff_hot) of typical,
and the dead time runs from 20.1 to 30.8 ns, so no shift of CH alone brings both ends inside 20 to
30 ns. A larger comparator tail current, which shortens t_cmp, is the next step.

t_dead - t_arm stays between -0.10 and -0.08 ns, inside the 0.15 ns bound, because the recharge
NMOS is strong enough that the anode reaches its 90% point just before the junction regains half the
excess bias. t_det is longest at vex 2.0 V and VDDH 3.6 V (1.0 to 1.2 ns), where the anode rises least
above the Schmitt trigger's rising threshold.

## The core after the first cut

The core now keeps logic out of both timing paths. DET is active low at the discriminator output
(detb), and it drives the ramp's smallest reset switch directly, so the ramp starts as soon as DET
rises. The ramp also stays reset while the recharge request is high or the channel is disarmed, so
Hold is no longer a latch: it is DET high, armed and no recharge pending, and PULSE is that state.
The comparator is a PMOS pair with PMOS cascodes into a cross-coupled NMOS load. The threshold device
is 2.75 times the ramp device, which puts the fold of the load at the crossing, and the output stage
sets the recharge latch whose strong output drives the RCH shifter. The latch is reset a fixed delay
after DET falls (or after the 8 ns cap) once the comparator is idle again, and the opening request
sets it while the channel is enabled and not yet armed, so the control sequence of the plan is kept.
The recharge gate is driven by a single NAND in the 3.3 V domain. The Schmitt trigger's feedback now
lifts its source node from VDDS, so its rising threshold stays near 1.1 V at every VDDH.

VTH is ITH across eighteen 48 um rppd strips, about 0.45 V at tt, because the comparator's cascodes
ran out of headroom at ss_cold with 0.3 V. CH is six cap_cmim units of 2.61 um by 2.61 um, centred
for the wiring estimates of the core bench (below). The dead time moves by about 0.22 ns per fF on
the ramp, so CH has to be centred again on the extracted netlist.

## Core dead-time bench

The core_deadtime bench simulates spad_core alone. It starts in power-down (pdh high) with the gate
closed, leaves power-down at 1 ns, opens the gate at 5 ns and sends three arrivals at 40, 140 and
240 ns. Starting in power-down is what gives the operating point a single solution, because the level
shifters' latches are otherwise set only through cascodes on vcasc (see the failure notes). The bench
runs with chgtol=1e-16 and ngspice's default operating-point options, with no shunts, no nodesets and
no gmin stepping. IR, ITH and ICMP come from copies of the channel's PMOS mirrors, and VQ and VCASC
from diode-connected copies, all fed from a unit current that goes as absolute temperature over rppd
with a process factor of 0.85 (slow) and 1.15 (fast). That law matches the channel's IR within about
3 % at tt, ss_cold, ff_hot, ss at 70 C and ff at 0 C (bias-only runs of the reference and bias
blocks). VDDS comes through 100 ohm with the channel's 2 pF. t_logic is zero by construction, and
t_cmp runs from the crossing to the latched recharge request, so it includes the latch. The crossing
is extrapolated from the ramp 60 mV and 30 mV below VTH, because under mismatch the comparator can
trip before the ramp reaches VTH.

The drawn blocks carry no wire loads, so the bench adds the wiring of the first drawing: 11 fF on the
ramp and 6 fF on each of o1, o2 and c1. The centring of CH assumes exactly these, and a redrawn core
must be checked against them.

| Wiring estimate | Node | Capacitance |
|---|---|---|
| ramp | ir | 11 fF |
| regenerative load | o1, o2 | 6 fF each |
| output stage | c1 | 6 fF |

The table comes from `signoff sim signoff/core.toml core_deadtime --corner C --schematic` with CH at
2.62 um, with `--at temp=70` on ss_cold and `--at temp=0` on ff_hot for the crossed points. Times are
in ns, and the dead time is the first of the three events, which agree within 0.1 ns. The rows of each
corner differ by VDDH and vex only in t_det, t_shift and t_rch, so each corner shows its extremes.

| Corner and point | t_det | t_h | t_cmp | t_shift | t_rch | g | t_dead | t_dead - t_arm |
|---|---|---|---|---|---|---|---|---|
| tt, VDDH 3.0, vex 2.5 | 0.21 | 22.83 | 1.34 | 0.27 | 0.10 | 1.93 | 24.74 | -0.10 |
| tt, VDDH 3.6, vex 2.0 | 0.28 | 22.83 | 1.34 | 0.30 | 0.07 | 2.00 | 24.81 | -0.10 |
| ss_cold, VDDH 3.0, vex 2.5 | 0.21 | 26.80 | 2.24 | 0.31 | 0.11 | 2.87 | 29.66 | -0.10 |
| ss_cold, VDDH 3.6, vex 2.0 | 0.29 | 26.80 | 2.24 | 0.34 | 0.07 | 2.95 | 29.73 | -0.11 |
| ff_hot, VDDH 3.0, vex 2.5 | 0.21 | 19.10 | 0.74 | 0.27 | 0.11 | 1.33 | 20.42 | -0.08 |
| ff_hot, VDDH 3.6, vex 2.0 | 0.29 | 19.10 | 0.74 | 0.30 | 0.08 | 1.41 | 20.49 | -0.09 |
| ss, 70 C, VDDH 3.0, vex 2.5 | 0.25 | 26.68 | 1.69 | 0.35 | 0.16 | 2.45 | 29.10 | -0.06 |
| ss, 70 C, VDDH 3.6, vex 2.0 | 0.35 | 26.68 | 1.70 | 0.39 | 0.11 | 2.54 | 29.18 | -0.07 |
| ff, 0 C, VDDH 3.0, vex 2.5 | 0.18 | 19.29 | 1.13 | 0.23 | 0.07 | 1.61 | 20.89 | -0.12 |
| ff, 0 C, VDDH 3.6, vex 2.0 | 0.24 | 19.29 | 1.13 | 0.26 | 0.05 | 1.67 | 20.95 | -0.12 |

Every one of the twenty points gave its figures. Over them r_lo is 0.8368 (ff_hot) and r_hi 1.1743
(ss_cold), and g runs from 1.33 ns (ff_hot) to 2.95 ns (ss_cold), so r_lo (29.7 - g_slow) is
22.39 ns against r_hi (20.3 - g_fast) 22.27 ns, and the rule holds with 0.12 ns to spare. The 0.3 ns
margins hold for t_h at tt between 22.67 and 22.78 ns. These runs gave 22.83 ns, so ss_cold reached
29.73 ns, and CH was then trimmed to 2.61 um. With it the same command gave t_h of 22.72 ns at tt and
dead times of 20.33 to 20.43 ns at ff_hot, 24.63 to 24.72 ns at tt and 29.54 to 29.62 ns at ss_cold
(the crossed points were not run again). IR at the start of the ramp is 1.91 to 1.93 uA at tt,
1.36 to 1.37 uA at ss_cold and 2.76 to 2.78 uA at ff_hot.

Under mismatch (30 samples at tt, VDDH 3.3 V, vex 2.25 V, same runs) the first event's dead time runs
from 23.21 to 27.95 ns with a sigma of 1.09 ns (row core_dead_time_sigma), against 23.6 to 25.7 ns for the first cut and a
budget of 0.5 ns for sigma. t_cmp ranges from 0.08 ns before to 4.32 ns after the crossing. The
comparator's load devices are small, and their threshold mismatch moves the fold by tens of
millivolts. This is the open item of the core (attempts 5 to 9 in the failure notes).

The anode undershoots by 23 mV at tt at the end of each recharge (53 mV in the first cut), because the
recharge gate now falls through a narrow NMOS stack and most of the channel charge drains to vss. It
is still 11 mV some 95 ns later, and the later events' dead times differ from the first by less than
0.1 ns.

## Bias for the core

The core needs from the bias block the same IR and ITH as before (1.99 uA at tt, equal cascoded copies
of one line), and a comparator tail on ICMP of 7.7 uA at tt, 5.3 uA at ss_cold and 11.0 uA at ff_hot, from the
bias's PMOS of 12 um by 3 um on the shared line (bias-only runs with the tail node held at 0.85 V). The tail is never switched, so it needs no line of its own. The comparator draws about
1 uA more in its output stage, so it stays near 8.7 uA at tt against its 10 uA budget.

## Run times

The CI run of the first cut (`bash .ci/run` on a clean clone, 8 cores) took 71 minutes of wall
time and 474 minutes of CPU time. signoff runs eight simulations at a time. Under that load one
deadtime run took about 6 minutes, because every short deck first wakes the channel from power-down
(about 2 us of simulated time at a 0.1 ns step limit), and one counting run took 34 minutes at each
corner. Both are over their targets: the counting run is aimed at 10 minutes and the whole run at
30 minutes. The step limit, set by the solver faults in the failure notes, is the main cost.

## Currents

The active current at tt is 25.3 uA (VDD 14.8 uA, VDDH 10.5 uA) against 50 uA. The VDD current of
the whole channel falls from 24.8 to 12.5 uA at tt when the sequencer stops its clock after READY
(19.7 to 8.9 uA at ss_cold, 28.0 to 17.9 uA at ff_hot). The wakeup bench cannot separate the
sequencer's own share, because the sequencer shares VDDS with the rest of the lv circuits.

## Reference-good flag

REFOK comes from a settling timer rather than from a comparison of the unit current with a fraction
of itself. Once the start-up branch has faded, a copy of the unit current charges a cap_cmim, and
REFOK rises at a fixed charge, so the delay scales with the loop's own settling time. A comparator
built first tripped at 86 to 88% of the final current at the corners, but its spread under mismatch
put 11 of 30 samples outside 80 to 100%, and in 4 of 30 REFOK never rose, which would hold the
sequencer in reset. The ref_startup bench prints the current at REFOK as current_at_refok_pct: 94 to
99% at the three corners and 97.0 to 97.4% over 30 samples at tt (block runs before the first CI run).
The flag does not fall again if the current later drops; power-down resets it.

The ramp, threshold and comparator mirrors hang on their own PMOS line (vbm) instead of the
reference's vbp, because their 1 pF of gate on vbp slowed the reference's start-up and let the unit
current overshoot by 30% after REFOK. IR settles to 99% 0.9 to 1.4 us after PD release, which is why
the short decks start their events at 2 us.

## Core layout

layout/spad_core.py draws spad_core from the kit's PCells and places the kit gates of the hold-off
timer from the kit's GDS. Every device, size and net comes from the SPICE netlist. Each block has its
own placement function (level_shifter, anode_frontend, discriminator and holdoff_timer), which names
the block's devices in guard-ringed groups and stacks the groups in rows. Rows lie between channels of
Metal3 tracks, Metal2 stubs join the devices to the tracks, and Metal4 jumpers join the tracks of a net.

Each group has its own ring: a p+ ring on VSS around NMOS, or an n-well with its own n+ ring around
PMOS, tied to VDDH, VDDS or, for the comparator's input pair, ICMP. The hv groups sit under their own
thick-oxide region, so hv and lv devices never share a well or a ring. Port pins are on Metal3 at the
left edge, except ir and ith, which are labelled beside the comparator where they lie.

### Matching in the timer

| Part | Drawing |
|---|---|
| Input pair | BAB in one n-well on ICMP: xcp1 whole in the middle (four 1 um fingers), xcp2 in two halves of five 1.1 um fingers, a shorted dummy at each end |
| Cascodes and loads | xcc1 and xcc2 side by side beside the pair, the loads in mirror order (xcn3 xcn1 xcn2 xcn4) in the row below them, followed by the output stage |
| CH | the six 2.84 um units in a 3 by 2 block under one TopMetal1 plate, ringed by 13 shorted dummies whose plates are joined in a TopMetal1 frame |
| RTH | the 18 strips in chain order, each between two shorted dummy strips (19 dummies), in the free corner right of the front end |
| ir and ith | both enter on Metal3 in the comparator's gate channel, ith with one empty track on each side and ir with two |

The units of CH are 0.6 um apart and the dummies 2.0 um from them. The plate leaves through the gap
of the left-out middle dummy of the lower row, to a Metal5 island just under the units, and a Metal4
riser drops from there to the ir track right above the pair. The strips of RTH are 1.6 um apart,
closer than the spacing rules of pSD, EXTBlock and SalBlock allow, so those layers are filled across
the whole array. The ramp's reset switches (xzd, xzr, xza) are turned so that their drains face the
ir track, and their sources go to their ring in Metal1. The comparator's loads and output stage
have a row of their own between the logic row and the input row, and the logic devices of both types
share the logic row. That keeps the gate channel of the comparator down to ir, ith, ICMP and VSS.

### Extracted figures

| Figure | Drawn core | Schematic estimate |
|---|---|---|
| Size | 112.1 x 185.6 um (20,812 um2) | |
| Wiring capacitance, whole core | 869 fF | |
| ir, the ramp node | 9.3 fF | 3 fF |
| ith | 25.2 fF | 3 fF |
| o1, o2 | 7.1, 8.2 fF | 0, 1 fF |
| c1, p1 | 6.2, 7.2 fF | |
| d1, d2 | 8.0, 14.0 fF | |
| anode | 24.1 fF | 80 fF |

Of the 9.3 fF on ir, about 5.2 fF comes from CH itself. The kit's extraction counts the TopMetal1
plate over the units as TopMetal1 over Metal5, so the plate adds about 2.4 fF of area and 2.0 fF of
fringe, and the lead, the island and the dummy frame add about 0.8 fF. The wiring to the pair and the
reset switches adds about 4.1 fF, of which 1.1 fF is to ICMP. The long Metal4 riser from RTH adds most
of the 24 fF on ith, which is harmless beside its 1 pF.

The deadtime deck of the core configuration gives these terms over its four points at each corner:

| Corner | Netlist | Dead time | t_h | t_cmp |
|---|---|---|---|---|
| tt | Schematic | 23.61 to 23.69 ns | 22.83 ns | 0.21 ns |
| tt | Extracted core | 27.34 to 27.50 ns | 24.28 ns | 2.19 ns |
| ss_cold | Schematic | 28.31 to 28.39 ns | 27.07 ns | 0.62 ns |
| ss_cold | Extracted core | 33.06 to 33.23 ns | 28.62 ns | 3.45 ns |

The extracted core therefore misses the 30 ns bound at ss_cold.

The ramp's 9.3 fF accounts for the longer t_h, at about 0.16 ns per fF. Most of the rest is the
comparator, whose inner nodes carry 6 to 14 fF each against at most 1 fF in the schematic. Moving o1
and o2 from 8.0 and 9.0 fF to 7.1 and 8.2 fF cut t_cmp by 0.13 ns, so the comparator needs its own
wiring, or a design that tolerates these loads, before t_cmp comes back near the schematic's.

### Making a netlist change

A change of size needs no edit of the script. A device added to a block must be named in one of its
function's groups, and a removed one taken out. Otherwise the script stops with "not drawn" or "the
netlist has no device", and names the device. The comparator pair in holdoff_timer is split by hand
(finger counts and halves), so check those counts when either input device changes width. A group's
order is its left-to-right order in the row, so a device belongs next to the devices that share its
nets.

`make` writes build/gds/spad_core.gds in about 4 s. `signoff run signoff/core.toml --only
drc,lvs,pex` takes about 25 s on an idle machine: DRC 17 s, LVS 4 s and extraction 4 s. The
planted fault takes 11 s more.

### Probing the drawn core

The drawn blocks lost their wire-load capacitors, because LVS refuses ideal elements, and the
one-shot's two 4 fF capacitors are cap_cmim of 1.58 um (4.0 fF). The extracted netlist is flat, so
an inner net x1/n of spad_core is named x1_n there. How a deck's probe fares depends on where the
core sits in the deck:

| Probe in the deck | Schematic | Extracted, core at the deck's top | Extracted, core inside another subcircuit |
|---|---|---|---|
| Port net, v(xcore.rch) | works | works | works |
| Inner net as in the schematic, v(xcore.xtimer.cmp) | works | works, renamed to xcore.xtimer_cmp | no such vector, the run is voided |
| Inner net by its flat name, v(xcore.xtimer_cmp) | no such vector, the run is voided | works | works |

In the core configuration, write inner nets as in the schematic. The channel's decks probe
xchan.xcore.xtimer.hold and similar nets, where no single form works on both the schematic and the
extracted core, so they need one of the two forms chosen for the netlist they run on.

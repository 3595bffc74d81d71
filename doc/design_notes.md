# Design notes

## Dead time

The dead time runs from the avalanche onset to the anode back at 90% of excess bias:

t_dead = t_det + t_h + t_cmp + t_logic + t_shift + t_rch

DET (active low, detb) releases the ramp directly, so t_h runs from DET to the ramp's crossing of
VTH. IR charges CH, six cap_cmim units of 2.55 um, from 0 V, and VTH is ITH across eighteen 48 um
rppd strips (about 0.45 V at tt). IR and ITH are equal cascoded copies of one PMOS line, so
t_h = CH x RTH x ITH / IR follows R times C alone. t_cmp runs from the crossing to the comparator's
output, t_logic from there through the recharge latch to RCH, t_shift through the RCH shifter to the
recharge gate, and t_rch from the recharge gate to the anode at 90% of excess bias. The crossing is
extrapolated from the ramp 60 mV and 30 mV below VTH, because under mismatch the comparator can trip
before the ramp reaches VTH.

The kit's corners move rppd and cap_cmim by 10% each in the same direction, and rppd has +170 ppm/K,
so t_h spans about 0.82 to 1.18 of typical. With r_lo and r_hi the lowest and highest ratio of t_h to
its tt value over every point, and g_fast and g_slow the smallest and largest sum of everything
outside t_h, a CH that keeps 0.3 ns of margin at both ends of 20 to 30 ns exists only if
r_lo (29.7 - g_slow) >= r_hi (20.3 - g_fast).

@@CHANNEL_TERMS@@

## The core

The core keeps logic out of both timing paths. DET drives the ramp's smallest reset switch directly,
and the ramp also stays reset while the recharge request is high or the channel is disarmed, so Hold
is not a latch: it is DET high, armed and no recharge pending, and PULSE is that state. The
comparator is a PMOS pair with PMOS cascodes into a cross-coupled NMOS load on a tail of about 7.7 uA
at tt that is never switched. The threshold device is 2.75 times the ramp device, which puts the fold
of the load at the crossing, and the output stage sets the recharge latch whose strong output drives
the RCH shifter. The latch is reset a fixed delay after DET falls (or after the 8 ns cap) once the
comparator is idle again, and the opening request sets it while the channel is enabled and not yet
armed, so the control sequence of the plan is kept. The recharge gate is driven by a single NAND in
the 3.3 V domain. The Schmitt trigger's feedback lifts its source node from VDDS, so its rising
threshold stays near 1.1 V at every VDDH.

The anode undershoots by 23 mV at tt at the end of each recharge (53 mV in the first cut), because the
recharge gate falls through a narrow NMOS stack and most of the channel charge drains to vss. It is
still 11 mV some 95 ns later, and the later events' dead times differ from the first by under 0.1 ns.

## Core dead-time bench

The core_deadtime bench simulates spad_core alone, as drawn and extracted. It starts in power-down
(pdh high) with the gate closed, leaves power-down at 1 ns, opens the gate at 5 ns and sends three
arrivals at 40, 140 and 240 ns. Starting in power-down gives the operating point a single solution,
because the level shifters' latches are otherwise set only through cascodes on vcasc (see the failure
notes). IR, ITH and ICMP come from copies of the channel's PMOS mirrors, and VQ and VCASC from
diode-connected copies, all fed from a unit current that goes as absolute temperature over rppd with
a process factor of 0.85 (slow) and 1.15 (fast). That law matches the channel's IR within about 3% at
tt, ss_cold, ff_hot, ss at 70 C and ff at 0 C (bias-only runs of the reference and bias blocks). It
runs with a 50 ps step limit, because a 0.5 ns limit with the default truncation tolerance moved single
events by 0.2 ns, and a run takes about 26 s of CPU.

@@CORE_TERMS@@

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
| CH | the six 2.55 um units in a 3 by 2 block under one TopMetal1 plate, ringed by 13 shorted dummies whose plates are joined in a TopMetal1 frame |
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

`signoff extract signoff/core.toml spad_core` on the core as committed (CH at 2.55 um) gives these
wiring capacitances, summed over every extracted capacitor on the net:

| Figure | Drawn core | Schematic estimate of the first cut |
|---|---|---|
| Size | 112.1 x 185.6 um (20,812 um2) | |
| Wiring capacitance, whole core | 870 fF | |
| ir, the ramp node | 10.0 fF | 3 fF |
| ith | 25.2 fF | 3 fF |
| o1, o2 (comparator load) | 7.1, 8.2 fF | 0, 1 fF |
| c1 (output stage) | 6.2 fF | |
| d1, d2 (input pair drains) | 8.0, 14.0 fF | |
| anode | 24.1 fF | 80 fF |

About 5.9 fF of the ramp's 10.0 fF is CH's own top plate, which the extraction counts as TopMetal1
over Metal5, and the rest is the wiring to the pair and the reset switches. The long Metal4 riser from
RTH adds most of the 25 fF on ith, which is harmless beside its 1 pF. The comparator's inner nodes
carry 6 to 14 fF each against at most 1 fF in the schematic, and they add about 2 ns to t_cmp at tt
(see the failure notes).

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

The extracted netlist is flat, so an inner net x1/n of spad_core is named x1_n there. signoff renames
a probe written as in the schematic (v(xcore.xtimer.cmp)) only where the core sits at the deck's top,
as in the core bench. The channel's decks place the core two levels down (xchan.xcore), so they probe
its inner nets by their flat names (v(xchan.xcore.xtimer_cmp)), and a `--schematic` run of those decks
does not find them. Nets of spad_core itself (detb, rch, gonb) keep their names in both.

## The rig

Every channel bench includes benches/rig.spice, which runs Gear integration with chgtol 1e-16 and
trtol 3, KLU and a 1 Tohm shunt on every node, and every deck sets a 0.5 ns step limit. The kit's PSP
devices have no Newton limiting, and ngspice starts a rejected step again from its last iterate, so
one step taken through a full-swing edge or a regeneration leaves every node NaN. The charge tolerance
below a femtofarad node's charge and the tighter truncation tolerance make the step control follow
logic switching, and the step limit keeps the step short of the comparator's regeneration. The
failure notes keep the settings that stopped and why.

Short decks wake the channel as in use. PD is released at 5 ns, the clock runs 45 cycles from 0.6 us
(the sequencer counts only once REFOK is high, and its edges cost most of a deck's run time), READY
comes by 1.4 us and the dead-time events start at 1.9 us.

@@REFERENCE@@

@@RUNTIMES@@

## Wake-up and bias

The bias lines carry four times their first-cut current (vbn 2.2 uA, vbm 3.6 uA, vpc 1.1 uA at tt),
because 1 uA slewed their gate capacitance (about 1.5 pF on vbm) too slowly for IR to settle with the
reference. IR now settles to 0.2% of its final value 1.15 us after PD release at tt, against 1.33 us
before, and follows the reference's unit current, which itself settles to 0.2% at 1.12 us (tt),
1.40 us (ss_cold) and 0.91 us (ff_hot). VTH follows through its 1 pF filter and settles to 0.2% at
1.46, 1.72 and 1.32 us (ref_startup deck with the ramp held at 0 V and RTH's filter as its load,
scratch runs). The dead-time events at 1.9 to 2.1 us are therefore settled to 0.2%, and at ss_cold the
three events still differ by about 0.1 ns.

REFOK releases the asynchronous reset of the sequencer's two synchroniser flops only, and their output
releases the counter and READY flops on a clock edge. With REFOK releasing all eight flops, every run
with a step limit of 1 ns stopped at the REFOK edge. The sequencer bench in Icarus passes its 20
checks with the new reset.

## Switched rail

VDDS carries 2 pF of cap_cmim and about 16 pF of thin-oxide MOS capacitance, and the switch is a 60 um
hv NMOS whose gate sees VDDH. The bias lines draw a burst while the reference starts, which pulled VDDS
38 mV low at ff_hot with VDDH 3.0 V through a 20 um switch. The rows vdds_droop (deadtime, every corner
and point, from 0.2 us to the end) and vdds_droop_counting hold the dip below VDD to 30 mV.

@@DROOP@@

@@CURRENTS@@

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
current overshoot by 30% after REFOK.


## Crossed corners

`make crossed` runs each block's shortest bench once at the crossings of the specification's ranges,
outside CI: ss at 70 C and ff at 0 C, each with VDD 1.08 and 1.32 V against VDDH 3.0 and 3.6 V, and
the passives against the transistors (tt and ss MOS with rppd and cap_cmim bcs, tt and ff MOS with
them wcs). signoff/crossed/ holds its corners and two configurations: the reference, bias and switch
with ref_startup and ref_loop, and the extracted core with core_deadtime at vex 2.0 and 2.5 V.

| Crossing | Core dead time | Reference start-up | Reference loop gain |
|---|---|---|---|
| tt | 24.44 to 24.59 ns | 0.49 us | 0.43 |
| ss, 70 C, 1.08 V, 3.0 V | 28.96 to 29.15 ns | 0.61 us | 0.44 |
| ss, 70 C, 1.08 V, 3.6 V | 28.96 to 29.19 ns | 0.61 us | 0.44 |
| ss, 70 C, 1.32 V, 3.0 V | 28.69 to 28.87 ns | 0.56 us | 0.43 |
| ss, 70 C, 1.32 V, 3.6 V | 28.68 to 28.91 ns | 0.55 us | 0.43 |
| ff, 0 C, 1.08 V, 3.0 V | 20.66 to 20.77 ns | 0.42 us | 0.43 |
| ff, 0 C, 1.08 V, 3.6 V | 20.67 to 20.80 ns | 0.42 us | 0.43 |
| ff, 0 C, 1.32 V, 3.0 V | 20.54 to 20.64 ns | 0.40 us | 0.42 |
| ff, 0 C, 1.32 V, 3.6 V | 20.54 to 20.67 ns | 0.40 us | 0.42 |
| tt MOS, passives bcs | 20.71 to 20.86 ns | 0.44 us | 0.43 |
| ss MOS, passives bcs, 0 C | 21.89 to 22.06 ns | 0.55 us | 0.45 |
| tt MOS, passives wcs | 28.57 to 28.72 ns | 0.56 us | 0.42 |
| ff MOS, passives wcs, 70 C | 27.73 to 27.92 ns | 0.48 us | 0.41 |

Every crossing stays inside its rows: the core's dead time inside 20 to 30 ns, the start-up under
1.2 us and the loop gain under 0.9, so no block stopped working and none needed an own row. The core
figures come from `signoff run signoff/crossed/crossed_core.toml` on the core as committed, and the
reference figures from `signoff run signoff/crossed/crossed_channel.toml` after the bias change; the
channel's long benches (wake-up, counting) were not run at the crossings.

# Design notes

## Dead time

The dead time runs from the avalanche onset to the anode back at 90% of excess bias:

t_dead = t_det + t_h + t_cmp + t_logic + t_shift + t_rch

DET (active low, detb) releases the ramp directly, so t_h runs from DET to the ramp's crossing of
VTH. IR charges CH, six cap_cmim units of 2.52 um, from 0 V, and VTH is ITH across eighteen 49.9 um
rppd strips (0.46 V at tt, 0.35 V at ss_cold, 0.59 V at ff_hot). IR and ITH are equal cascoded copies of one PMOS line, so
t_h = CH x RTH x ITH / IR follows R times C alone. t_cmp runs from the crossing to the comparator's
output, t_logic from there through the recharge latch to RCH, t_shift through the RCH shifter to the
recharge gate, and t_rch from the recharge gate to the anode at 90% of excess bias. The crossing is
extrapolated from the ramp 60 mV and 30 mV below VTH, because under mismatch the comparator can trip
before the ramp reaches VTH.

The kit's corners move rppd and cap_cmim by 10% each in the same direction, and rppd has +170 ppm/K,
so t_h spans about 0.84 to 1.19 of typical. With r_lo and r_hi the lowest and highest ratio of t_h to
its tt value over every point, and g_fast and g_slow the smallest and largest sum of everything
outside t_h, a CH that keeps 0.3 ns of margin at both ends of 20 to 30 ns exists only if
r_lo (29.7 - g_slow) >= r_hi (20.3 - g_fast).

The sign-off run of commit 65f8fad (`make test` on this machine, extracted core, the rest of the
channel from its schematic, every deck started awake) gives these terms at every point, in ns. g is
everything outside t_h, and the recharge tail is the recharge gate's fall less the anode's return to
90%. The ss rows at 70 C and the ff rows at 0 C are the own rows dead_time_ss_hot and
dead_time_ff_cold; the tt rows at 0 and 70 C belong to the stretch row of supply and temperature (its
other four points lie inside the range of these).

| Point | t_det | t_logic | t_h | t_cmp | t_shift | t_rch | g | Recharge tail | Dead time |
|---|---|---|---|---|---|---|---|---|---|
| tt, VDDH 3.0, vex 2.0 | 0.85 | 0.25 | 19.85 | 2.34 | 0.79 | 0.20 | 4.43 | 0.36 | 24.28 |
| tt, VDDH 3.0, vex 2.5 | 0.62 | 0.25 | 19.86 | 2.33 | 0.79 | 0.22 | 4.22 | 0.40 | 24.07 |
| tt, VDDH 3.6, vex 2.0 | 0.95 | 0.25 | 19.85 | 2.33 | 0.79 | 0.16 | 4.49 | 0.26 | 24.34 |
| tt, VDDH 3.6, vex 2.5 | 0.66 | 0.25 | 19.86 | 2.33 | 0.79 | 0.17 | 4.21 | 0.30 | 24.07 |
| ss_cold, VDDH 3.0, vex 2.0 | 0.89 | 0.40 | 23.24 | 2.98 | 0.91 | 0.21 | 5.39 | 0.43 | 28.62 |
| ss_cold, VDDH 3.0, vex 2.5 | 0.64 | 0.40 | 23.24 | 2.98 | 0.91 | 0.23 | 5.16 | 0.46 | 28.40 |
| ss_cold, VDDH 3.6, vex 2.0 | 0.99 | 0.40 | 23.24 | 2.97 | 0.92 | 0.16 | 5.45 | 0.32 | 28.69 |
| ss_cold, VDDH 3.6, vex 2.5 | 0.68 | 0.40 | 23.24 | 2.97 | 0.92 | 0.18 | 5.15 | 0.36 | 28.39 |
| ff_hot, VDDH 3.0, vex 2.0 | 0.86 | 0.18 | 17.68 | 2.07 | 0.77 | 0.21 | 4.08 | 0.32 | 21.76 |
| ff_hot, VDDH 3.0, vex 2.5 | 0.62 | 0.18 | 17.68 | 2.07 | 0.77 | 0.23 | 3.87 | 0.36 | 21.55 |
| ff_hot, VDDH 3.6, vex 2.0 | 0.96 | 0.18 | 17.68 | 2.07 | 0.77 | 0.16 | 4.14 | 0.19 | 21.82 |
| ff_hot, VDDH 3.6, vex 2.5 | 0.66 | 0.18 | 17.68 | 2.07 | 0.77 | 0.18 | 3.86 | 0.27 | 21.54 |
| ss, 70 C, VDDH 3.0 | 1.05 | 0.40 | 23.42 | 2.60 | 1.04 | 0.28 | 5.37 | 0.44 | 28.79 |
| ss, 70 C, VDDH 3.6 | 1.18 | 0.40 | 23.42 | 2.60 | 1.05 | 0.22 | 5.45 | 0.31 | 28.87 |
| ff, 0 C, VDDH 3.0 | 0.54 | 0.17 | 16.87 | 2.09 | 0.65 | 0.16 | 3.61 | 0.34 | 20.48 |
| ff, 0 C, VDDH 3.6 | 0.57 | 0.17 | 16.87 | 2.09 | 0.66 | 0.13 | 3.61 | 0.26 | 20.48 |
| tt, 0 C, VDD 1.08, VDDH 3.0 | 0.66 | 0.32 | 19.68 | 2.53 | 0.80 | 0.19 | 4.50 | 0.38 | 24.18 |
| tt, 0 C, VDD 1.32, VDDH 3.6 | 0.73 | 0.21 | 19.74 | 2.35 | 0.71 | 0.14 | 4.14 | 0.29 | 23.88 |
| tt, 70 C, VDD 1.08, VDDH 3.0 | 0.77 | 0.32 | 20.20 | 2.25 | 0.93 | 0.26 | 4.52 | 0.39 | 24.72 |
| tt, 70 C, VDD 1.32, VDDH 3.6 | 0.85 | 0.22 | 20.54 | 2.24 | 0.83 | 0.20 | 4.33 | 0.28 | 24.87 |

Over every point but the stretch row's, r_lo is 0.8495, r_hi 1.1796, g_fast 3.61 ns and g_slow 5.45
ns, so r_lo (29.7 - g_slow) = 20.60 ns against r_hi (20.3 - g_fast) = 19.68 ns: the rule holds with
its 0.3 ns margins and 0.92 ns to spare. g_slow - g_fast is 1.84 ns, against the 0.8 ns that the
architecture's budget for the second version asks at this t_h: the extracted comparator's t_cmp
spans 2.07 to 2.98 ns, and t_det and t_shift together add another 1.0 ns between the corners. The dead
time runs from 20.48 ns (ff at 0 C) to 28.87 ns (ss at 70 C, VDDH 3.6 V), which leaves 0.48 and 1.13
ns. RTH is not centred on that range, but on the two ends under mismatch, 20.30 ns at ff with 0 C and
29.67 ns at ss_cold (below), which keep 0.30 and 0.33 ns.
t_dead - t_arm stays between -0.08 and +0.04 ns, inside the plan's 0.15 ns, and the ramp's slope over
its first nanoseconds is 0.885 to 1.035 of its mid-ramp slope (ir_start_ratio; 0.949 to 1.009 in the
first version). That start is part of t_h and moves with it over the corners.

The comparator's tail current moves both ends. A larger tail shortens t_cmp and its spread at ss_cold,
and at ff it loads the ramp more through the input pair, which lengthens t_h there (t_h at ff_hot
17.68 ns against 17.22 ns with the first-version tail line, scratch runs). The tail line therefore
carries about 1.25 times its first-version current, and the bias lines half theirs to pay for it
(failure notes, Dead time after READY and at ff with 0 C).

Under mismatch (30 samples a corner, same run) the channel's dead time runs from 23.79 to 24.90 ns at
tt (sigma 0.25 ns), 27.84 to 29.67 ns at ss_cold (sigma 0.45 ns), 21.40 to 22.12 ns at ff_hot
(sigma 0.17 ns) and 20.30 to 21.13 ns at ff with 0 C (sigma 0.19 ns). With the SPAD model alone on
ANODE the 30 samples at ff with 0 C give 20.21 to 21.05 ns and the nominal point 20.39 ns (scratch
runs of the same netlist without the 80 fF of the rig). A run's draws follow its netlist, so every
netlist change redraws them.

### Dead time after an avalanche

The dead time moves with the time since the last avalanche. After each ramp the comparator's first
stage, which sits at the edge of triode with the ramp at rest (about 58 mV across the pair at ff
with 0 C and 56 mV at ss_cold), takes some nanoseconds to settle, and until it has, the input
device's channel draws less charge from the next ramp: 2.04 against 2.54 fC over a ramp's first 8 ns
at ff with 0 C, with the threshold and tail lines held ideal. The threshold line, lifted about 12 mV
by the pair during each ramp and settling with RTH times CTH (60 ns), and the tail line, kicked by
the second stage's tail switch, add a slower part. At ss_cold an avalanche that fires at once also
takes 0.46 ns longer from its firing to the ramp's start; that part was not traced.

The second avalanche's dead time, fired a time d after the SPAD is armed again (past half its excess
bias), nominal, SPAD model alone on ANODE, in ns (burst deck with a fixed d, scratch runs of the
extracted core of commit 15bf469):

| d | 0.05 ns | 0.5 ns | 1 ns | 3 ns | 10 ns | 30 ns | isolated |
|---|---|---|---|---|---|---|---|
| ff, 1.32 V, 0 C | 20.16 | 20.05 | 20.06 | 20.10 | 20.18 | 20.25 | 20.40 |
| ss_cold | 28.66 | 28.37 | 28.40 | 28.43 | 28.45 | 28.45 | 28.51 |

Each further avalanche in a row, fired at its re-arm, takes some 0.05 ns more off at ff with 0 C
(19.94 ns for the third at d = 0.5 ns). The ramp's recharge switch holds the ramp only while the
recharge request and DET are both high, so a ramp that starts at the re-arm is released by DET and
starts from the DET switch's level like any other; before, it waited for the request to fall, which
made such an avalanche up to 0.75 ns longer at ss_cold (failure notes, Avalanches fired at the
re-arm).

The burst deck (benches/rearm_burst.sp) times an isolated avalanche and three fired 0.05 ns after
the re-arm up to 95 ns and 0.05 to 1 ns after it later, and the rows dead_time_isolated_mismatch and
dead_time_rearm_mismatch hold them with 30 samples at ss_cold and at ff with 0 C. In the CI run of
commit 08e3a1c the isolated avalanche gets 27.57 to 29.70 ns at ss_cold and 20.01 to 20.97 ns at ff
with 0 C, and the three fired at the re-arm 27.37 to 29.87 ns and 19.56 to 20.70 ns. 31 of the 90 at
ff with 0 C come below 20 ns, so dead_time_rearm_mismatch stays in signoff/pending (failure notes,
Avalanches fired at the re-arm).

## The core

The core keeps logic out of both timing paths. DET drives the ramp's DET switch directly, and the
ramp also stays reset while the channel is disarmed, and through a NOR while the recharge request and
DET are both high, so Hold is not a latch: it is DET high, armed and no recharge pending, and PULSE
is that state.

### Comparator

The comparator has two stages. The first always runs, on about 9 uA at tt: a PMOS pair of 4 by 0.5 um in
one well on its tail, PMOS cascodes with their gates at VSS in wells on their own sources, and 53
kohm rppd loads, so its gain is about 5 and its lag follows R. A first stage whose tail switched on
at DET kicked the ramp by some 0.2 V through the input device's gate, which is why it never switches.
With the ramp at rest the whole tail current crosses one load and leaves about 56 to 58 mV across
the pair at ss_cold and at ff with 0 C, the edge of triode, so the stage settles for nanoseconds
after each reset and shortens a ramp that starts soon after (Dead time after an avalanche). Larger
loads put the pair deeper in triode and made such a ramp up to 0.9 ns shorter at ff_hot; smaller ones
cost gain and widen the spread at ss_cold (failure notes). The ramp device stays small, because its gate
capacitance adds to CH and its share changes with the pair's offset near the crossing.

The second stage is the first version's regenerative comparator on the first stage's outputs, with
load devices of 0.6 and 0.9 by 0.26 um, and its tail of about 23 uA runs only during Hold. Its input pair is
2.7 times wider on the side that the first stage's threshold output drives, which puts the fold near
the first stage's crossing. While it is off its output is held idle. Both tails mirror one PMOS
diode in the timer, from which the bias block sinks about 1.7 uA, decoupled by 600 fF. The output
stage sets the recharge latch whose strong output drives the RCH shifter, and the second stage falls
idle within 0.25 to 0.6 ns of the trip, as Hold ends.

### Recharge

The latch is reset as soon as DET falls, once the comparator is idle, so the request ends with the
anode. The recharge switch itself is released in the 3.3 V domain: the discriminator gives a copy of
its restored output (up, high while the anode is up), and a three-input gate drives the recharge
NAND only while the request is up, the release latch is not set and the anode is still up. The
release latch is set when the anode is seen down during a request, and only the request's end sets
it back, so an avalanche that the switch held cannot turn the recharge on again; the latch on the
1.2 V side then takes DET's level as before. Before ARM the opening request follows DET, so each
firing in that time gets a recharge of its own. The opening pulse drives the NAND's other input for
0.2 to 0.4 ns, enough to bring the anode down and over before an arrival 2 ns after the opening; the
gate opening takes 1.28 to 1.65 ns (0.86 to 1.21 ns in the first version, whose pulse lasted 1.6 to
2.1 ns and held such an arrival). The recharge switch is 16 um, which brings the anode back within about
0.15 to 0.25 ns.

Released that early, the junction is still some 8% short of its excess bias. While the discriminator
sees the anode down, a copy of the quench device 60 times wider (about 20 uA, a fifth of the SPAD's
latching current) finishes the charge in a few nanoseconds, and it turns off as soon as an avalanche
lifts the anode, so it neither holds an avalanche nor re-arms the SPAD during a hold-off.

The Schmitt trigger's feedback lifts its source node from VDDS, so its rising threshold stays near
1.1 V at every VDDH. DET is released by an hv NMOS follower from VDDS whose gate is the Schmitt's vddh
node, and while the recharge is on a second pull-up lifts that node as soon as the anode is down.

## Core dead-time bench

The core_deadtime bench simulates spad_core alone, as drawn and extracted. It starts in power-down
(pdh high) with the gate closed, leaves power-down at 1 ns, opens the gate at 5 ns and sends two
arrivals, at 30 and 90 ns. Starting in power-down gives the operating point a single solution,
because the level shifters' latches are otherwise set only through cascodes on vcasc (see the failure
notes). IR, ITH and ICMP come from copies of the channel's PMOS mirrors, and VQ and VCASC from
diode-connected copies, all fed from a unit current that goes as absolute temperature over rppd with
a process factor of 0.85 (slow) and 1.15 (fast). That law matches the channel's IR within about 3% at
tt, ss_cold, ff_hot, ss at 70 C and ff at 0 C (bias-only runs of the reference and bias blocks). It
runs with a 0.1 ns step limit, because a 0.5 ns limit with the default truncation tolerance moved single
events by 0.2 ns; against a 50 ps limit with events 100 ns apart, the 0.1 ns limit and events 60 ns
apart moved the dead time by at most 0.008 ns in 0.42 times the time points (scratch runs at tt). A
run takes about 25 s of CPU alone and 0.42 minutes in the sign-off run; the third event of the first
version's deck was dropped to pay for the mismatch samples at ss_cold and ff_hot.

The sign-off run of commit 65f8fad gives these figures, in ns (first event's terms; t_logic is zero
by construction):

| Point | t_det | t_h | t_cmp | t_shift | t_rch | Recharge tail | Dead time, two events |
|---|---|---|---|---|---|---|---|
| tt, VDDH 3.0, vex 2.0 | 0.78 | 19.78 | 2.64 | 0.82 | 0.18 | 0.37 | 24.19, 24.08 |
| tt, VDDH 3.0, vex 2.5 | 0.55 | 19.79 | 2.64 | 0.82 | 0.19 | 0.40 | 23.99, 23.88 |
| tt, VDDH 3.6, vex 2.0 | 0.87 | 19.77 | 2.64 | 0.84 | 0.14 | 0.27 | 24.26, 24.15 |
| tt, VDDH 3.6, vex 2.5 | 0.59 | 19.78 | 2.64 | 0.84 | 0.15 | 0.31 | 23.99, 23.88 |
| ss_cold, VDDH 3.0, vex 2.0 | 0.81 | 23.16 | 3.51 | 0.94 | 0.18 | 0.44 | 28.60, 28.53 |
| ss_cold, VDDH 3.0, vex 2.5 | 0.57 | 23.17 | 3.51 | 0.94 | 0.20 | 0.47 | 28.38, 28.31 |
| ss_cold, VDDH 3.6, vex 2.0 | 0.91 | 23.15 | 3.51 | 0.96 | 0.14 | 0.33 | 28.67, 28.60 |
| ss_cold, VDDH 3.6, vex 2.5 | 0.61 | 23.16 | 3.51 | 0.96 | 0.15 | 0.37 | 28.39, 28.31 |
| ff_hot, VDDH 3.0, vex 2.0 | 0.78 | 17.64 | 2.27 | 0.80 | 0.19 | 0.33 | 21.67, 21.53 |
| ff_hot, VDDH 3.0, vex 2.5 | 0.55 | 17.65 | 2.27 | 0.80 | 0.20 | 0.36 | 21.47, 21.32 |
| ff_hot, VDDH 3.6, vex 2.0 | 0.88 | 17.64 | 2.26 | 0.83 | 0.14 | 0.21 | 21.75, 21.60 |
| ff_hot, VDDH 3.6, vex 2.5 | 0.59 | 17.64 | 2.27 | 0.82 | 0.16 | 0.28 | 21.48, 21.33 |

The bench's bias law is not the channel's: its comparator tail line follows the channel's sizes, but
its ideal line currents give it about 0.75 of the channel's tail current at tt, so t_cmp is 0.2 to 0.55
ns longer, and its range of 21.32 to 28.67 ns sits close to the channel's (21.54 to 28.69 ns over the
same points). Under mismatch (30 samples a corner, both events) the core's dead time runs from 23.39
to 24.71 ns at tt (sigma 0.28 ns), 27.65 to 29.79 ns at ss_cold (sigma 0.49 ns) and 20.86 to 21.83 ns
at ff_hot (sigma 0.19 ns), which left core_dead_time_sigma_corners (0.35 ns) open at ss_cold. The
CI run of commit 08e3a1c, whose new gate in the timer draws the samples again, gives 23.52 to 24.32 ns
at tt (sigma 0.20 ns), 27.82 to 29.19 ns at ss_cold (sigma 0.34 ns) and 20.97 to 21.73 ns at ff_hot
(sigma 0.16 ns), so every core row is met there. The gate changes neither the comparator nor the
ramp of these two isolated events (the core's nominal range is 21.33 to 28.65 ns), so the change in
sigma is the draw's, and another draw may again miss 0.35 ns at ss_cold (failure notes, Core sigma
row met on a new draw).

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
| First-stage pair | ABBA in one n-well on the tail: xpa1 and xpa2 each in two halves, the ramp's halves outside, a shorted dummy at each end |
| Cascodes | xca1 and xca2 each in an n-well on its own source, beside the tail devices |
| First-stage loads | two chains of six strips right of the rows, in chain order, each strip between shorted dummies, both ends of a chain at its foot |
| Second stage | its pair in an n-well on its tail, its loads in mirror order (xcn4 xcn2 xcn1 xcn3) and the output stage in the same row |
| CH | the six 2.52 um units in a 3 by 2 block under one TopMetal1 plate, ringed by shorted dummies whose plates are joined in a TopMetal1 frame |
| RTH | the 18 strips in chain order, each between two shorted dummy strips, in the free corner right of the front end |
| ir and ith | both enter on Metal3 in the first stage's gate channel |

The units of CH are 0.6 um apart and the dummies 2.0 um from them. The plate leaves through the gap
of the left-out middle dummy of the lower row, to a Metal5 island just under the units, and a Metal4
riser drops from there to the ir track right above the pair. The strips of RTH are 1.6 um apart,
closer than the spacing rules of pSD, EXTBlock and SalBlock allow, so those layers are filled across
the whole array. The ramp's reset switches (xzd, xzr, xza) are turned so that their drains face the
ir track. The rows from the top are the kit gates, the logic devices of both types, the second stage
and the first stage. The second stage's pair, loads and output stage share one row, so q1, q2, o1, o2
and c1 stay inside its two channels, and the first stage faces the ir and ith tracks above it.

### Extracted figures

The extraction of the sign-off run of commit 65f8fad (the core configuration's PEX) gives these wiring
capacitances, summed over every extracted capacitor on the net:

| Figure | Drawn core |
|---|---|
| Size | 141.4 x 230.6 um (32,610 um2); 141.4 x 231.6 um (32,752 um2) with the ramp switch's NOR gate |
| Wiring capacitance, whole core | 1216 fF |
| ir, the ramp node | 9.4 fF |
| ith | 22.3 fF |
| da1, da2 (first-stage pair drains) | 13.3, 11.5 fF |
| q1, q2 (first-stage outputs, on the loads) | 7.7, 10.4 fF |
| tail (first-stage tail) | 18.7 fF |
| o1, o2 (second-stage loads) | 11.2, 14.3 fF |
| p1, c1 (output stage) | 11.6, 11.5 fF |
| anode | 42.7 fF |

Part of the ramp's 9.4 fF is CH's own top plate, which the extraction counts as TopMetal1 over
Metal5, and the rest is the wiring to the pair and the reset switches. The long Metal4 riser from RTH
adds most of the 22 fF on ith, which becomes part of its 250 fF filter. The comparator's inner nodes carry
8 to 19 fF each, more than the few fF each that the drawing aimed at: the loads' two chains right of
the rows and the cascodes' own wells lengthen these nets. With them t_cmp is 2.1 to 3.0 ns on the
extracted channel, against 0.84 to 1.40 ns for the same comparator's schematic on the comparator-alone
bench, and they slow the second stage most at ss_cold, where the core's sigma comes closest to its
limit (failure notes). The anode's 42.7 fF (24.5 fF in the first drawing) runs to the recharge switch, the
finishing pull-down, the gate switch and the discriminator across the front end's four rows.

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
trtol 3, KLU and a 1 Tohm shunt on every node, and every deck sets a 0.5 ns step limit (the burst deck
0.1 ns, failure notes). The kit's PSP
devices have no Newton limiting, and ngspice starts a rejected step again from its last iterate, so
one step taken through a full-swing edge or a regeneration leaves every node NaN. The charge tolerance
below a femtofarad node's charge and the tighter truncation tolerance make the step control follow
logic switching, and the step limit keeps the step short of the comparator's regeneration. The
failure notes keep the settings that stopped and why.

Every deck but wakeup starts awake (benches/awake.spice): PD is low and the clock stopped from the
start, so the operating point is the channel after READY, with the reference, bias lines and rails at
their DC levels. The latches of that state are set by .ic, since the operating point always goes
through gmin stepping (failure notes, Awake operating point): the two level shifters and the
reference's t1 in benches/awake_state.spice, and the slave latches of the sequencer's eight flops and the
master latch of its stop flop, clocked through an inverter, in benches/awake_sequencer.spice. A
deck whose operating point came out asleep never opens the gate, so its measures fail. The gate opens
10 to 200 ns after the start, where a wake-up took 1.4 us of clock edges and 6 minutes of CPU a deck.

The decks that hold READY high from start to end and judge the analog path (deadtime, counting,
rearm, gate_glitch, gate_arrival) take benches/channel_ready.spice: the channel with a kit tie-high
cell on VDDS in the sequencer's place, since the idle sequencer's 356 devices cost about 70% of every
time step (failure notes, The idle sequencer in every step). The wakeup, powerdown, gate_open and
active_current decks take the whole channel (benches/channel.spice), so the sequencer's wake-up,
reset, clock gate and supply current are judged on transistors there. The decks that time no
dead-time term (counting, rearm, gate_glitch, gate_arrival) include benches/untimed.spice, which sets
chgtol 1e-15; deadtime, wakeup, gate_open, active_current, powerdown, rearm_burst and the reference
decks keep the rig's 1e-16 (failure notes, Counting with looser step control, and Burst deck stopped
at ff with 0 C). The wakeup
deck is the one deck that times dead times after a wake-up.

In the sign-off run of commit 65f8fad one run needed ngspice's transient fallback for its operating
point: the jitter deck at ss_cold, at both of its operating points (the 'Transient op' note appears in
no other log of either configuration). It appeared with the comparator's larger tail line, and its
estimate comes within 1% of runs of the same deck with the first-version tail line, whose operating
point converged (81.8 against 81.9 ps, scratch runs); the node whose continuation fails was not found
(failure notes, Jitter deck's operating point at ss_cold). The one before (deadtime, tt, mismatch
sample 9) folded on the reference's settling timer, which the awake state's t1 setting removes
(failure notes, Operating point of one mismatch sample).

### Against a reference

A reference run is the same deadtime deck with Gear at reltol 1e-4, the default charge and truncation
tolerances and a 10 ps step limit. At one point of each corner, on the first version's core as drawn
and extracted (not repeated for the second version), the awake deck with three events (0.1, 0.2 and 0.3 us; scratch runs through `signoff sim` with the
rig, and the same run folders rerun by hand with the reference settings) gives:

| Point | Rig | Reference | Rig minus reference | VDDS dip, rig and reference |
|---|---|---|---|---|
| tt, VDDH 3.0 V, vex 2.0 V | 24.694, 24.686, 24.684 ns | 24.705, 24.699, 24.697 ns | -0.011 to -0.013 ns | 6.85, 6.85 mV |
| ss_cold, VDDH 3.0 V, vex 2.0 V | 29.850, 29.851, 29.847 ns | 29.854, 29.848, 29.846 ns | -0.004 to +0.003 ns | 4.44, 4.44 mV |
| ff_hot, VDDH 3.6 V, vex 2.5 V | 20.260, 20.254, 20.252 ns | 20.274, 20.268, 20.265 ns | -0.013 to -0.014 ns | 8.31, 8.31 mV |

The rig stays within 0.015 ns of the reference, inside the 0.05 ns asked of it; the reference runs
took 36,000 time points each. The deadtime deck now keeps only the first event and holds READY with a
tie cell (channel_ready.spice); in the CI run of commit 67a501e it gives 24.694, 29.857 and 20.260 ns
at these points, within 0.007 ns of the rig's first events above. The decks started by a wake-up (CI run of commit df3c462)
agreed with their reference runs as closely, but gave up to 0.2 ns less at ss_cold, where the bias
had not settled by the events (24.650, 29.643 and 20.253 ns at these points).

Looser step control, tried on one tt run of the deadtime deck against the same reference: chgtol
1e-15 gave -0.040 ns in 1,489 time points, chgtol 1e-15 with trtol 5 -0.058 ns in 1,231, and chgtol
1e-14 -0.072 ns in 879, against -0.011 ns in 2,229 for the rig. The dead-time decks therefore keep
the rig; the untimed decks take chgtol 1e-15 alone, since the default tolerances stopped counting runs
(failure notes). Count errors and
supply currents were not compared with a reference run: a reference counting run would take several
hours, and the supply currents come from Gear runs with the rig, which do not ring.

### Run times

From the run folders of the sign-off run of commit 65f8fad on this machine (`make test`, which runs
the channel and then the core configuration; 8 cores, 8 workers). A run's time is from its command
file to the last line of its log; the model bench's CPU time is its own log line.

| Bench | Runs | Median | Longest | CPU-minutes |
|---|---|---|---|---|
| wakeup | 4 | 10.9 min | 11.5 min | 43 |
| counting | 3 | 13.3 min | 13.8 min | 40 |
| deadtime | 144 | 0.23 min | 0.35 min | 35 |
| core_deadtime (core configuration) | 102 | 0.26 min | 0.48 min | 30 |
| powerdown | 3 | 4.5 min | 4.7 min | 14 |
| model | 3 | 4.0 min | 4.4 min | 12 |
| gate_arrival | 3 | 1.7 min | 1.7 min | 5 |
| active_current | 1 | 3.9 min | 3.9 min | 4 |
| gate_glitch | 3 | 1.2 min | 1.2 min | 4 |
| rearm | 3 | 1.1 min | 1.1 min | 3 |
| after_rearm | 3 | 0.9 min | 1.0 min | 3 |
| gate_short | 3 | 0.7 min | 0.7 min | 2 |
| jitter | 3 | 0.3 min | 1.2 min | 2 |
| gate_open | 6 | 0.27 min | 0.32 min | 2 |
| flow, ref_startup, ref_loop, logic | 8 | under 0.2 min | | under 1 |

The channel's spec check took 1697 s and its faults 213 s, the core's spec check 239 s and its faults
60 s; `make test` took 38 minutes 27 s of wall time and 215 CPU-minutes. The machine ran this
sign-off faster than the one of commit a266735 (a deadtime run 0.23 against 0.38 min, a counting run
13.3 against 19.3 min), so the times of the two runs compare only bench against bench. The wakeup
deck now runs to 2.5 us with the rig's charge tolerance and times ten events after READY, which
doubled its run and added the run at ff with 0 C; the mismatch row at ff with 0 C adds 30 deadtime
runs. The CI run of commit 08308d4 took 44 minutes 1 s and 256 CPU-minutes, past the aims of 30
minutes and 150 CPU-minutes. The CI run of commit 9930fec took 25 minutes 26 s and 140 CPU-minutes,
within both on this machine, whose runs are faster again (the channel's spec check 1122 s against
1697 s), while the CI that landed commit 7375c7d took 51 minutes; on 2 cores it would take at least
70 minutes. Its active_current deck, which now runs a
second window with CLK running, took 5.1 min.

The CI run of commit 08e3a1c took 28 minutes 33 s and 174 CPU-minutes, past the CPU aim. Its new
burst deck (rearm_burst) ran 60 runs with a median of 0.42 min and a longest of 0.60 min, 25 minutes
of run time in all (25 CPU-minutes of analysis). Its 0.1 ns step limit costs little: one run takes
24 s of CPU at ff with 0 C and 20 s at ss_cold, against 23 and 20 s with 0.2 ns, since its time
goes to the four avalanches' edges rather than the ramps (scratch runs). The powerdown deck on the
rig's charge tolerance took 4.1 min a run, as before. The rest of the rise from the 140 CPU-minutes
of commit 9930fec is this machine's speed, which varies between runs (111 CPU-minutes for the CI of
commit c4b9ba3 on the netlist of commit 9930fec): the channel's other benches took 110 minutes of
run time here.

Three things cost the time. The mismatch rows at ss_cold, ff_hot and ff with 0 C add 90 channel runs
and 60 core runs, and the wakeup deck clocks the sequencer through 2.5 us at four points. And every run of the second version costs about twice its first-version figure: a deadtime run
at tt alone takes 21.6 s of CPU (1109 accepted and 412 rejected time points, 5191 Newton iterations,
17 s of it in the device load) against about 12 s before, and a counting run 72,214 time points
against about 66,000. The core now holds 186 transistors and 63 rppd strips with 1216 fF of wiring in
985 capacitors, and its comparator, release logic and finishing pull-down switch at every event. In
the deadtime deck a third of the time points go to the gate opening (344 between 10 and 15 ns), a
sixth to the avalanche and a third to the trip and recharge; the ramp itself takes the 0.5 ns limit.
The counting deck at 13 to 19 minutes still misses the 7 minutes asked of it. Starting the short decks with
the gate already open, and a step limit that tightens only around each ramp's crossing in the core
bench (70% of its time points are 0.1 ns steps at rest), are the next things to try; neither was
tried here.

## Wake-up and bias

The bias lines carry twice their first-cut current, half of what the first and second versions gave
them (2.2 uA on vbn, 3.6 uA on vbm and 1.1 uA on vpc at tt then). IR and ITH are copies on the
same two lines, so their ratio holds while the lines settle, and VTH follows ITH through RTH and a
250 fF filter, 60 ns at tt. A 1 pF filter (0.19 to 0.28 us) left VTH 2.3% low at READY and the first
events of a burst up to 0.94 ns short (failure notes, Dead time after READY and at ff with 0 C).

The wakeup deck releases PD with the gate open and sends an arrival every 100 ns, and times the ten
firings of the first microsecond after READY. The sign-off run of commit 65f8fad gives:

| Corner | READY after PD release | First firing after READY | First dead time | Tenth dead time |
|---|---|---|---|---|
| tt | 1.15 us | 99.6 ns | 24.10 ns | 24.08 ns |
| ss_cold | 1.33 us | 19.3 ns | 28.50 ns | 28.57 ns |
| ff_hot | 1.03 us | 19.7 ns | 21.52 ns | 21.48 ns |
| ff at 0 C | 1.07 us | 79.7 ns | 20.45 ns | 20.41 ns |

Every firing after READY comes within 0.04 ns of the settled dead time, except at ss_cold, where the
first three come 0.04 to 0.08 ns short, because READY comes there while the reference and the halved
bias lines are still settling. The settled dead time at 10 MHz lies 0.06 to 0.07 ns below the deadtime
deck's isolated event at ff (20.41 against 20.48 ns at 0 C), whose gate opened 50 ns before it.

REFOK releases the asynchronous reset of the sequencer's two synchroniser flops only, and their output
releases the counter and READY flops on a clock edge, and the stop flop while clk is low. With REFOK
releasing every flop, every run
with a step limit of 1 ns stopped at the REFOK edge.

## Switched rail

VDDS carries 2 pF of cap_cmim and about 16 pF of thin-oxide MOS capacitance, and the switch is a 60 um
hv NMOS whose gate sees VDDH. The bias lines draw a burst while the reference starts, which pulled VDDS
38 mV low at ff_hot with VDDH 3.0 V through a 20 um switch. Three rows hold the dip below VDD to 30 mV:
vdds_droop_wakeup (wakeup, from the rail's rise through READY, the clock stop and the first counts), vdds_droop
(deadtime, every corner and point, through the gate opening and one event) and vdds_droop_counting.
Since the deadtime decks start awake, the wake-up's burst is judged in the wakeup deck alone.

In the CI run of commit 9930fec the dip is 10.1 to 16.4 mV in the wake-up runs, at most 12.9 mV
in the deadtime runs (ff_hot, VDDH 3.0 V; 4.8 mV at the least) and 5.8 to 10.1 mV in the counting
runs, against 30 mV.

## Supply currents

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Active, VDD plus VDDH, 10 MHz count rate, gate open, clock stopped | 49.39 uA (VDD 30.66, VDDH 18.73) | | | 50 uA at tt |
| Same, CLK running at 50 MHz after READY | 49.38 uA (VDD 30.65, VDDH 18.73) | | | 50 uA at tt |
| Power-down, settled | 1.06 nA | 0.98 nA | 3.54 nA (VDD 1.62, VDDH 1.92) | 100 nA at ff_hot |
| VDD before READY, sequencer clocked | 33.8 uA | 25.8 uA | 49.0 uA | |
| VDD after READY, clock gated, between counts | 20.5 uA | 13.9 uA | 33.1 uA | |
| VDDS in power-down | 8.0 uV | 7.2 uV | 7.1 uV | 50 mV |
| READY low after PD | 0.63 ns | 1.00 ns | 0.45 ns | 20 ns |
| Wake-up after a PD cycle | 1.16 us | 1.36 us | 1.04 us | 2 us |
| Peak of PULSE before READY, after a PD cycle | 0.16 V | 0.13 V | 0.21 V | 0.3 V |

All from the CI run of commit 9930fec (active_current, powerdown and wakeup benches; the active
current averages ten whole periods, 1 us, with an arrival every 100 ns, first with the clock stopped
and then with CLK running; the VDD current before READY is taken 0.75 to 0.9 us after PD release,
after REFOK and before READY at every corner, and the one after READY over three clock periods from
1.585 us after PD release, between two counts). The currents are averages of Gear runs with the
whole channel and include the idle sequencer. The second version's recharge release and finishing
pull-down moved the active current from 40.49 uA (CI run of commit dcb362d) to 49.45 uA, VDDH from
9.54 to 18.62 uA: the release logic switches at every count on wiring across the front end, and the
first stage runs all the time (failure notes, Recharge release against the active current). The
comparator's larger tail line and the halved bias lines then gave 49.39 uA, 0.61 uA under the limit,
and a CLK running on after READY adds nothing (Sequencer).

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


## Channel model

model/spad_channel.sv is the channel written as its equations. A firing at t0 raises PULSE at
t0 + t_det, and the hold-off ends at t0 + t_det + t_h + t_cmp + t_logic, with

t_h = CH x ITH x RTH / IR

The dead time adds t_shift and t_rch, and the SPAD takes arrivals again t_rearm after the recharge
gate turns on, which is 0.08 to 0.10 ns after the dead-time end. Photons and dark counts (100 Hz) are
Poisson from one seeded generator, a firing traps a carrier with a probability of 1% that is
released 30 to 80 ns later as in the SPAD bench model's records, and an arrival or a release fires
the SPAD only while it is re-armed and the gate has been open for t_gate. Everything else is lost,
so the channel is non-paralyzable. The same source runs in Verilator (the rate bench) and in Icarus
(the sequencer bench's load).

### Model bench

model/model_bench.tcl runs at every corner of the channel configuration. Its decks include the
run's header and cell netlist, so the core is the extracted one.

| Run | Deck | Gives |
|---|---|---|
| Bias block | benches/model_bias.sp: switch, reference and bias, the ramp line held at 0.22 V and the threshold line at 0.45 V | IR, ITH, ICMP, VQ, VCASC |
| Core block | benches/model_core.sp: the core on those bias levels from bench sources, one arrival | VTH, t_det, t_h, t_cmp, t_logic, t_shift, t_rch, t_rearm, t_gate |
| Bias block again | the ramp line at VTH/2 and the threshold line at VTH | IR, ITH, and the ramp line's capacitance from a 100 mV step |
| Channel | benches/deadtime.sp, as in its own bench | the dead time and re-arm on transistors |

RTH is VTH over ITH. CH is the charge that IR gives the core's ramp from DET to the crossing, over
VTH, plus the 7.8 fF that the bias block puts on the ramp line, so the reset switch's charge
injection and the comparator's input capacitance, which falls near VTH, are in it (failure notes,
Channel model). The rate bench then runs nine input rates, 200,000 counts a point up to 10 MHz and
1,000,000 above, and the bench corrects each measured rate r with the model's own dead time:

n = r / (1 - r t_dead) - P_ap r - DCR

The afterpulse term is P_ap r, not P_ap r / (1 - r t_dead), because a release finds the SPAD
re-armed about as often as the live fraction. The one-sigma counting error of a point is close to
1 / sqrt(counts), 0.22% at 200,000 and 0.10% at 1,000,000. Each rate point has its own fixed seed,
the same at every corner, so the low-rate errors repeat from corner to corner.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| IR, ITH | 1.966 uA | 1.370 uA | 2.804 uA | |
| RTH | 232.0 kohm | 254.0 kohm | 210.5 kohm | |
| CH | 86.2 fF | 92.0 fF | 84.0 fF | |
| t_cmp | 2.33 ns | 2.85 ns | 2.11 ns | |
| Model dead time | 24.33 ns | 28.65 ns | 21.64 ns | |
| Channel dead time, transistors | 24.15 ns | 28.62 ns | 21.54 ns | |
| Agreement | 0.76% | 0.09% | 0.45% | 5% |
| Replay: arrivals judged, disagreements | 55, 0 | 56, 0 | 54, 0 | at most 2 |
| Worst corrected error, 1 kHz to 30 MHz | 0.36% | 0.34% | 0.33% | 2% |
| Corrected error at 30 MHz | -0.07% | +0.12% | -0.14% | |
| Corrected error at 50 MHz (stretch) | -0.06% | -0.14% | -0.11% | 1% |

From the sign-off run of commit 65f8fad; the model bench takes 218 to 262 s of CPU a corner. The
model's CH carries the threshold's lift while the ramp runs, since it is the charge to the crossing
over the static VTH. The SPAD re-arms 0.03 ns after the dead time that the correction uses (24.18
against 24.15 ns at tt), which reads a 22.7 MHz measured rate low by under 0.1%. The
design review's comparison of a transistor counting record at 30 MHz with the model has not been
run.

## Sequencer

The sequencer stops its own clock after READY, and a CLK that runs on costs no current. An and2 gate
passes clk while a stop flop is low. stop takes READY on the fall of the gated clock, so it rises
while clk is low, the gate never cuts a pulse short, and from then on the gated clock and every flop
clock stay low. In reset an or2 of clk and the second synchroniser stage clears stop only while clk
is low, so the clock comes back on a whole clk pulse. After READY clk reaches only the first inputs
of the and2 and the or2, and no node inside either moves: the active_current deck reads 49.383 uA
with CLK running at 50 MHz against 49.391 uA with it stopped (CI run of commit 9930fec). The
kit's latch clock gate, used first, switched two inner inverters at every edge, 0.57 uA (failure
notes, Clock running after READY).

The sequencer's bench (tb/wake_sequencer_tb.sv) runs in Icarus on the RTL and on the synthesised
netlist, with the channel model as READY's load at 20 MHz of photons. It checks READY on the 34th
CLK edge after release (two synchroniser edges and 32 counts), REFOK falling and PD rising at every
state of the sequencer and at three phases of the clock, 1 ns glitches on both, no gated clock edge
after READY and the clock's restart after a power-down cycle, and no model pulse while READY is low:
564 checks each. The reset test (tb/wake_sequencer_reset_tb.sv) starts six sequencers with every
net unknown, resets each by PD or REFOK with the clock unknown, high or low, and counts READY and
gated-clock samples that are not 0 or 1 (21,600 samples each on the RTL and the netlist).
tools/logic_bench.sh runs all four and prints failures and unknown_outputs.

flow/run_flow.sh takes the RTL through the stock OpenROAD flow on a 100 x 100 um die with a 60 um
core, the smallest in which the kit's grid finds room for its top straps, and times the routed design
with one corner loaded at a time and a 5% derate on cells and nets.

| Figure | Slow (1.08 V, 125 C) | Fast (1.32 V, -40 C) | Limit |
|---|---|---|---|
| Setup slack | 8.921 ns | 9.435 ns | 0 |
| Hold slack | 0.253 ns | 0.077 ns | 0 |
| Route violations | 0 | | 0 |

From the CI run of commit 9930fec. The worst setup path is the half period from
READY to the stop flop. The flow builds its clock tree on gated_clk alone, with no dummy loads, so
no buffer switches with CLK after READY. Both corners use the flow's one extraction, so the slow corner's
wires are not at their largest RC nor the fast corner's at their least. A clean flow took 1 min
42 s on 2 cores (scratch run).

## Dead-time jitter

ngspice's devices are silent in transient, so benches/jitter.sp estimates the dead time's spread
from .noise at the awake operating point, as the sum of three terms over the ramp's slope: the
threshold's noise (RTH and ITH through the 250 fF filter, 1 kHz to 1 GHz), the charge noise that IR
puts on CH over the ramp time together with the reset's kT/CH, and the comparator's input noise over
the band that its decision time sets.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Threshold noise | 711 uV | 627 uV | 794 uV |
| Ramp noise | 1200 uV | 1058 uV | 1330 uV |
| Comparator noise | 431 uV | 410 uV | 460 uV |
| Ramp slope | 24.6 mV/ns | 15.9 mV/ns | 35.9 mV/ns |
| Dead-time jitter, rms | 59 ps | 82 ps | 45 ps |

From the sign-off run of commit 65f8fad; its operating points at ss_cold came from ngspice's
transient fallback (The rig). The smaller threshold filter raised the threshold's noise by about half
and the jitter by 2 to 3 ps. The deck holds the comparator's second stage on and the
timer's hold line awake through 100 ohm (failure notes, Jitter deck stopped at ff_hot). The row,
dead_time_jitter, is a stretch row with 250 ps, 1% of the dead time; without a row the bench was not run at all, as in the CI run of commit dcb362d. IR's
current noise, about six times its shot noise below a few MHz, comes from the mirror chain and
dominates. The estimate leaves out the discriminator, logic, shifter and recharge, supply noise, the
SPAD, and noise below 1 kHz, and it adds the threshold and ramp terms as if independent although
both come from the same bias chain.

## Crossed corners

`make crossed` runs each block's shortest bench once at the crossings of the specification's ranges,
outside CI: ss at 70 C and ff at 0 C, each with VDD 1.08 and 1.32 V against VDDH 3.0 and 3.6 V, and
the passives against the transistors (tt and ss MOS with rppd and cap_cmim bcs, tt and ff MOS with
them wcs). signoff/crossed/ holds its corners and two configurations: the reference, bias and switch
with ref_startup and ref_loop, and the extracted core with core_deadtime at vex 2.0 and 2.5 V.

| Crossing | Core dead time | Reference start-up | Reference loop gain |
|---|---|---|---|
| tt | 23.87 to 24.22 ns | 0.48 us | 0.43 |
| ss, 70 C, 1.08 V, 3.0 V | 28.35 to 28.72 ns | 0.59 us | 0.44 |
| ss, 70 C, 1.08 V, 3.6 V | 28.36 to 28.82 ns | 0.58 us | 0.44 |
| ss, 70 C, 1.32 V, 3.0 V | 28.08 to 28.47 ns | 0.54 us | 0.43 |
| ss, 70 C, 1.32 V, 3.6 V | 28.08 to 28.56 ns | 0.54 us | 0.43 |
| ff, 0 C, 1.08 V, 3.0 V | 20.31 to 20.59 ns | 0.41 us | 0.43 |
| ff, 0 C, 1.08 V, 3.6 V | 20.32 to 20.65 ns | 0.41 us | 0.43 |
| ff, 0 C, 1.32 V, 3.0 V | 20.34 to 20.64 ns | 0.39 us | 0.42 |
| ff, 0 C, 1.32 V, 3.6 V | 20.35 to 20.70 ns | 0.39 us | 0.42 |
| tt MOS, passives bcs | 20.53 to 20.89 ns | 0.42 us | 0.43 |
| ss MOS, passives bcs, 0 C | 21.00 to 21.31 ns | 0.53 us | 0.45 |
| tt MOS, passives wcs | 27.55 to 27.89 ns | 0.54 us | 0.42 |
| ff MOS, passives wcs, 70 C | 28.18 to 28.68 ns | 0.47 us | 0.41 |

Every crossing stays inside its rows: the core's dead time inside 20 to 30 ns, the start-up under
1.2 us and the loop gain under 0.9, so no block stopped working and none needed an own row. The
closest is ff at 0 C with VDD 1.08 V and VDDH 3.0 V, 0.31 ns above 20 ns. The figures come from
`make crossed`'s two configurations run on the tree of commit 65f8fad with the core bench's two
events (both ended SIGNOFF PASS). The channel's long benches (wake-up,
counting) were not run at the crossings, nor were mismatch samples.

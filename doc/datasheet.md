# SPAD front end datasheet

The macro quenches, times and recharges one external single-photon avalanche diode (SPAD) for a
wearable time-domain diffuse-optical patch, on IHP SG13G2. After each avalanche it holds the SPAD off
for a dead time of 25 ns, set by a current ramp on a capacitor against a threshold made by the same
current in a resistor, so the dead time follows R times C and holds over process, supply and
temperature without trim. A time gate arms the SPAD, a wake-up sequencer brings the channel up from
power-down, and PULSE gives one pulse a count.

## Pins

| Pin | Domain | Direction | Function |
|---|---|---|---|
| VDD | 1.2 V | supply | always on, 1.08 to 1.32 V |
| VDDH | 3.3 V | supply | 3.0 to 3.6 V |
| VSS | | ground | |
| ANODE | 3.3 V | analog | SPAD anode; the cathode sits on your bias supply at breakdown plus 2.0 to 2.5 V |
| PD | 1.2 V | input | power-down, high is off |
| GATE | 1.2 V | input | time gate, high arms the SPAD |
| CLK | 1.2 V | input | 50 MHz sequencer clock, needed only until READY |
| READY | 1.2 V | output | high once the channel may count |
| PULSE | 1.2 V | output | high from detection to the end of the hold-off, one pulse a count |

## Operation

Hold PD high until VDD and VDDH are within their ranges. READY is valid only after that.

Hold PD high between laser bursts. When you release PD, the switched rail comes up, the reference
starts from 0 V and raises its reference-good flag, and the sequencer counts 32 CLK cycles and then
raises READY and stops its own clock. Until READY the recharge stays off and the gate closed, so no
count can come out. From READY on, every count gets the settled dead time: the threshold follows the
bias lines as they settle, and the first counts after READY come within 0.08 ns of the later ones.
With READY high, GATE high recharges the anode to the excess bias within 2 ns. An avalanche then
pulls the anode up, the discriminator detects it, PULSE rises, and the hold-off timer's ramp starts.
When the ramp crosses its threshold, PULSE falls and the anode is recharged. The recharge lets go
within 0.5 ns of the anode's return, so an arrival right after a dead time fires and gets a full
dead time of its own. Arrivals during the dead time are lost and do not extend it, so you correct a
measured rate r with

n = r / (1 - r t_dead)

where t_dead is the channel's dead time at your operating point. GATE low holds the anode off. PD
high drops READY within 1 ns and cuts the switched rail.

## Electrical characteristics

Over 1.08 to 1.32 V on VDD, 3.0 to 3.6 V on VDDH, 0 to 70 C and 2.0 to 2.5 V of excess bias, at the
typical, slow (ss, 1.08 V, 0 C, resistors and capacitors at their high end) and fast (ff, 1.32 V, 70
C, passives low) corners, unless a condition says otherwise. Typical is tt at 1.2 V, 3.3 V, 27 C and
2.25 V, and Typ is the mean of the tt points where a figure is taken at several. The figures come
from the CI run of commit 08e3a1c (`.ci/run`, whose `make test` runs the channel and core
configurations, on this machine). In the Source column, extracted means the whole channel on
transistors with the core as drawn and extracted and the other blocks from their schematics,
schematic means the supply switch and reference alone from their schematics, and model means the
real-number model with its parameters from block runs at the same corner. In the channel benches
ANODE carries the SPAD model of the specification and 80 fF of pad and lead; the core-alone bench
and the rows of isolated avalanches and avalanches fired at the re-arm have the SPAD model alone.
More capacitance there lengthens the gate opening and the dead time: with 1 pF in place of the 80
fF, the gate opening at ss_cold grows from 1.65 to 2.05 ns and the dead time at ss with 70 C from
28.87 to 30.06 ns, both past their limits (scratch runs of the netlist of commit 9930fec).

| Parameter | Condition | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Dead time | every corner, excess bias 2.0 and 2.5 V, VDDH 3.0 and 3.6 V | 21.54 ns | 24.18 ns | 28.67 ns | 20 to 30 ns | extracted |
| Dead time | ss at 70 C, ff at 0 C | 20.48 ns | | 28.85 ns | 20 to 30 ns | extracted |
| Dead time | 30 mismatch samples at tt | 23.63 ns | | 24.88 ns | 20 to 30 ns | extracted |
| Dead time | 30 mismatch samples at ss_cold and at ff_hot | 21.19 ns | | 29.79 ns | 20 to 30 ns | extracted |
| Dead time | 30 mismatch samples at ff with 0 C | 20.09 ns | | 21.05 ns | 20 to 30 ns | extracted |
| Dead time, isolated avalanche | 30 mismatch samples at ss_cold and at ff with 0 C, SPAD model alone | 20.01 ns | | 29.70 ns | 20 to 30 ns | extracted |
| Dead time, avalanches fired at the re-arm | three in a row, each 0.05 to 1 ns after the SPAD is armed again, 30 mismatch samples at ss_cold and at ff with 0 C, SPAD model alone | 19.56 ns | | 29.87 ns | 20 to 30 ns, **not met** at ff with 0 C | extracted |
| Dead time after READY | each of the ten arrivals of the first microsecond after READY, gate open through the wake-up, every corner and ff at 0 C | 20.41 ns | 24.07 ns | 28.55 ns | 20 to 30 ns | extracted |
| Dead time | tt over VDD, VDDH and 0 to 70 C | 23.86 ns | | 24.87 ns | 22.5 to 27.5 ns (stretch) | extracted |
| Dead time of a second arrival | 0.5, 1 and 3 ns after the first's dead-time end, every corner | 20.86 ns | 23.91 ns | 28.47 ns | 20 to 30 ns | extracted |
| Recharge tail | recharge gate off after the anode is back at 90%, every corner and point | 0.19 ns | 0.33 ns | 0.46 ns | 0.5 ns | extracted |
| Dead time, core alone | every corner and point, two events | 21.33 ns | | 28.65 ns | 20 to 30 ns | extracted core, bench bias |
| Dead time, core alone | 30 mismatch samples at ss_cold and at ff_hot | 20.97 ns | | 29.19 ns | 20 to 30 ns | extracted core, bench bias |
| Dead-time sigma, core alone | 30 mismatch samples at tt | | 0.20 ns | | 0.5 ns | extracted core, bench bias |
| Dead-time sigma, core alone | 30 mismatch samples at ss_cold and at ff_hot | 0.16 ns | | 0.34 ns | 0.35 ns | extracted core, bench bias |
| Dead-time jitter, rms | estimate from .noise | 45 ps | 59 ps | 82 ps | | extracted, estimate |
| Re-arm after the dead time | SPAD above half its excess bias, after the anode is back | -0.04 ns | 0.03 ns | 0.08 ns | | extracted |
| Gate opening | GATE pin to anode at 90% of excess bias | 1.28 ns | 1.37 ns | 1.65 ns | 2 ns | extracted |
| Count errors | 200 arrivals at 20 MHz with gate closings; re-arm, gate and short-window records | | 0 | 0 | 0 | extracted |
| Count-rate error after correction | 1 kHz to 30 MHz | | | 0.36% | 2% | model |
| Count-rate error after correction | 50 MHz | | | 0.14% | 1% (stretch) | model |
| Model against transistors | dead time | | 0.76% | 0.76% | 5% | model, extracted |
| Model against transistors | arrivals of a 60-photon replay that differ | | 0 | 0 | 2 | model, extracted |
| Wake-up | PD release to READY, reference from 0 V | 1.03 us | 1.15 us | 1.33 us | 2 us | extracted |
| Reference start-up | to reference-good, switch and reference | 0.36 us | 0.48 us | 0.67 us | 1.2 us | schematic |
| Reference loop gain | at its operating point | 0.43 | 0.43 | 0.44 | 0.9 | schematic |
| READY after PD | PD rising to READY low | 0.45 ns | 0.63 ns | 1.00 ns | 20 ns | extracted |
| Active current | VDD plus VDDH, tt, 10 MHz count rate (one arrival every 100 ns), gate open, PULSE and READY each into one sg13g2_inv_1, CLK stopped after READY | | 49.64 uA | | 50 uA | extracted |
| Active current | same, CLK running on at 50 MHz after READY | | 49.63 uA | | 50 uA | extracted |
| Power-down current | VDD plus VDDH, ff at 70 C | | | 3.56 nA | 100 nA | extracted |
| Switched rail dip | below VDD, wake-up, events and counting | | | 16.4 mV | 30 mV | extracted |
| Sequencer setup slack | slow and fast library corners, 5% derate | 8.921 ns | | | 0 | routed sequencer |
| Sequencer hold slack | slow and fast library corners, 5% derate | 0.077 ns | | | 0 | routed sequencer |

One figure is not met: the dead time of avalanches fired at the re-arm at ff with 0 C. It comes
below 20 ns on a nominal die (19.94 ns for the third at d = 0.5 ns, Dead time) and down to 19.56 ns
under mismatch. Of three in a row, each fired 0.05 to 1 ns after the SPAD is armed again, 31 of the
90 dead times in 30 samples come below 20 ns, with the SPAD model alone on ANODE; at ss_cold they
stay inside (29.87 ns at most). An isolated avalanche came to 20.01 to 29.70 ns in these samples,
only 0.01 ns above 20 ns at ff with 0 C, so some dies there also give isolated dead times just below
20 ns. Every other row is met. In the channel's 30 mismatch samples a corner the fastest, at ff with
0 C, keeps 0.09 ns above 20 ns, and the slowest, at ss_cold, 0.21 ns below 30 ns. The core's sigma
at ss_cold is 0.34 ns against 0.35 ns; the samples were drawn again with this netlist, and the draws
of the run before gave 0.49 ns, so expect that figure to move with each change. The active current
keeps 0.36 uA to its limit, with CLK stopped or running. The design notes give every dead-time term
at every point.

| Dead time under mismatch, 30 samples | tt | ss_cold | ff_hot | ff at 0 C |
|---|---|---|---|---|
| Channel, range | 23.63 to 24.88 ns | 27.67 to 29.79 ns | 21.19 to 22.08 ns | 20.09 to 21.05 ns |
| Channel, sigma | 0.31 ns | 0.50 ns | 0.23 ns | 0.25 ns |
| Channel, isolated avalanche, SPAD model alone | | 27.57 to 29.70 ns | | 20.01 to 20.97 ns |
| Channel, three fired at the re-arm, SPAD model alone | | 27.37 to 29.87 ns | | **19.56** to 20.70 ns |
| Core alone, range (both events) | 23.52 to 24.32 ns | 27.82 to 29.19 ns | 20.97 to 21.73 ns | |
| Core alone, sigma | 0.20 ns | 0.34 ns | 0.16 ns | |

## Dead time

The dead time ends at the anode's first return to 90% of excess bias. The anode then rises back
above that level for some nanoseconds while a weak pull-down finishes the recharge, so the SPAD
can fire again but sits below 90% of its excess bias in that time.

![Dead time at every corner and point](dead_time.png)

Both plots are drawn by tools/plot_results.py (`make plots`) from the run folder of the sign-off run
of commit 65f8fad: the dead time from its spec/values.csv, with the 30 mismatch samples at each
corner and at ff with 0 C, the second arrivals and the counts after READY (repeated values drawn once), the count rate from the model bench's sweep at each corner.

The ramp time is CH x RTH x ITH / IR, and IR and ITH are equal copies of one current, so it follows
R times C. The kit moves rppd and cap_cmim by 10% each, which with rppd's +170 ppm/K spans the ramp
time over 0.85 to 1.18 of typical, and the detection, comparator, logic and recharge add 3.6 to 5.5
ns. The dead time keeps 0.48 ns above 20 ns at ff with 0 C, and 1.15 ns below 30 ns at ss with 70 C
and VDDH 3.6 V. Under mismatch the slow corner spreads most (sigma 0.50 ns in the channel), and the
ends under mismatch keep 0.09 ns at ff with 0 C and 0.21 ns at ss_cold. A second arrival soon after a
dead time gets a full dead time of its own (20.86 to 28.47 ns), because the recharge ends within 0.5
ns of the anode's return. The first counts after READY get the settled dead time too: with an
arrival every 100 ns from the release of PD, the ten counts of the first microsecond after READY come
within 0.04 ns of the settled dead time, except the first three at ss_cold, which come up to 0.08 ns
short.

The dead time depends on the time since the last avalanche. An avalanche that fires soon after the
SPAD is armed again starts its ramp while the comparator and its threshold line are still settling
from the ramp before, and at ff with 0 C that ramp ends early. The table gives the dead time of the
second of two avalanches, fired a time d after the SPAD is armed again (past half its excess bias),
nominal, with the SPAD model alone on ANODE (scratch runs of the extracted core of commit 15bf469):

| d | 0.05 ns | 0.5 ns | 1 ns | 3 ns | 10 ns | 30 ns | isolated |
|---|---|---|---|---|---|---|---|
| ff, 1.32 V, 0 C | 20.16 ns | 20.05 ns | 20.06 ns | 20.10 ns | 20.18 ns | 20.25 ns | 20.40 ns |
| ss_cold | 28.66 ns | 28.37 ns | 28.40 ns | 28.43 ns | 28.45 ns | 28.45 ns | 28.51 ns |

Each further avalanche fired at its re-arm takes some 0.05 ns more off at ff with 0 C (19.94 ns for
the third at d = 0.5 ns), so this dead time is **not met** at ff with 0 C, on a nominal die as under
mismatch (Electrical characteristics). If your count rate puts many arrivals within tens of
nanoseconds of a dead time's end, expect the dead time at a fast, cold die to be up to 0.5 ns
shorter than the isolated figure, and take t_dead for the correction from your own rate.

## Count-rate linearity

![Measured and corrected count rate on the model](count_rate.png)

The model counts each rate point with 200,000 counts up to 10 MHz and 1,000,000 from 20 MHz, and the
correction removes the dead time, the afterpulses (1% a firing) and the 100 Hz of dark counts. The
error bars are one sigma of the counting statistics. The corrected rate stays within 0.36% of the
input from 1 kHz to 30 MHz and within 0.14% at 50 MHz, at every corner, against 2% and 1%.

| Input rate | Measured, tt | Error, tt | Error, ss_cold | Error, ff_hot | Sigma |
|---|---|---|---|---|---|
| 1 kHz | 1.109 kHz | -0.24% | -0.25% | -0.24% | 0.25% |
| 10 kHz | 10.24 kHz | +0.36% | +0.34% | +0.33% | 0.23% |
| 100 kHz | 100.8 kHz | -0.06% | +0.02% | -0.06% | 0.22% |
| 1 MHz | 0.984 MHz | -0.21% | +0.01% | -0.27% | 0.22% |
| 3 MHz | 2.819 MHz | -0.06% | +0.05% | -0.14% | 0.22% |
| 10 MHz | 8.094 MHz | -0.02% | +0.18% | -0.13% | 0.22% |
| 20 MHz | 13.49 MHz | -0.28% | -0.10% | -0.19% | 0.10% |
| 30 MHz | 17.39 MHz | -0.07% | +0.12% | -0.14% | 0.10% |
| 50 MHz | 22.60 MHz | -0.06% | -0.14% | -0.11% | 0.10% |

At 1 kHz the measured rate is 11% high from the dark counts and afterpulses. Each point uses the same
seed at every corner, so the low-rate errors repeat. The SPAD takes arrivals again about 0.03 ns after
the end of the dead time that the correction uses, which reads the highest rates low by under 0.1%.

## Power-down and wake-up

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| PD release to READY | 1.15 us | 1.33 us | 1.03 us | 2 us |
| Same, after a power-down cycle | 1.16 us | 1.36 us | 1.04 us | 2 us |
| Switched rail in power-down | 8.0 uV | 7.2 uV | 7.1 uV | 50 mV |
| Highest PULSE level before READY, after a power-down cycle | 0.16 V | 0.13 V | 0.21 V | 0.3 V |
| Current in power-down | 1.06 nA | 0.98 nA | 3.54 nA | 100 nA at ff_hot |

No PULSE edge comes before READY at any corner, with the gate held open and an arrival every 100 ns
through the wake-up, and each arrival after READY gives one pulse. The sequencer stops its clock once
READY is high, so VDD draws 20.5 uA between counts after READY against 33.8 uA while it counts (tt).
CLK may run on or stop after READY: after READY it reaches only the first inputs of two gates, whose
inner nodes stay put, so a running CLK costs no supply current.

## Dead-time jitter

ngspice's devices make no noise in a transient, so this is an estimate from .noise at the operating
point: the threshold's noise, the charge noise of the ramp current over the ramp time with the
reset's kT/C, and the comparator's input noise, each over the ramp's slope. It comes to 59 ps rms at
tt, 82 ps at ss_cold and 45 ps at ff_hot (sign-off run of commit 65f8fad), most of it from the ramp
current's mirror noise. It leaves out the discriminator, the logic, the recharge and the supplies, so take it as a lower bound on the
event-to-event spread.

## Layout

![Core layout](spad_core_layout.png)

The core (anode front end, both level shifters, the discriminator and the hold-off timer) is drawn
in 141.4 x 231.6 um, DRC clean and LVS matched, and every channel figure above uses its extracted
netlist. The supply switch, reference, bias and sequencer are not drawn yet. The sequencer routes
with no violation in a 60 x 60 um core of kit cells.

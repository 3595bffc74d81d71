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

Hold PD high between laser bursts. When you release PD, the switched rail comes up, the reference
starts from 0 V and raises its reference-good flag, and the sequencer counts 32 CLK cycles and then
raises READY and stops its own clock. Until READY the recharge stays off and the gate closed, so no
count can come out. With READY high, GATE high recharges the anode to the excess bias within 2 ns.
An avalanche then pulls the anode up, the discriminator detects it, PULSE rises, and the hold-off
timer's ramp starts. When the ramp crosses its threshold, PULSE falls and the anode is recharged.
Arrivals during the dead time are lost and do not extend it, so you correct a measured rate r with

n = r / (1 - r t_dead)

where t_dead is the channel's dead time at your operating point. GATE low holds the anode off. PD
high drops READY within 1 ns and cuts the switched rail.

## Electrical characteristics

Over 1.08 to 1.32 V on VDD, 3.0 to 3.6 V on VDDH, 0 to 70 C and 2.0 to 2.5 V of excess bias, at the
typical, slow (ss, 1.08 V, 0 C, resistors and capacitors at their high end) and fast (ff, 1.32 V, 70
C, passives low) corners, unless a condition says otherwise. Typical is tt at 1.2 V, 3.3 V, 27 C and
2.25 V. The figures come from the CI run of commit dcb362d, and the jitter estimate from that of
commit 7a112cb, which repeated every other figure. In the Source column, extracted means the whole
channel on transistors with the core as drawn and extracted and the other blocks from their
schematics, schematic means the supply switch and reference alone from their schematics, and model
means the real-number model with its parameters from block runs at the same corner.

| Parameter | Condition | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Dead time | every corner, excess bias 2.0 and 2.5 V, VDDH 3.0 and 3.6 V | 20.24 ns | 24.63 ns | 29.92 ns | 20 to 30 ns | extracted |
| Dead time | ss at 70 C, ff at 0 C | 20.62 ns | | 29.34 ns | 20 to 30 ns | extracted |
| Dead time | 30 mismatch samples at tt | 23.59 ns | | 26.61 ns | 20 to 30 ns | extracted |
| Dead time | tt over VDD, VDDH and 0 to 70 C | 24.05 ns | | 25.34 ns | 22.5 to 27.5 ns (stretch) | extracted |
| Dead time, core alone | every corner and point | 20.07 ns | | 29.79 ns | 20 to 30 ns | extracted core, bench bias |
| Dead-time sigma, core alone | 30 mismatch samples at tt | | | 0.99 ns | 0.5 ns, **not met** | extracted core, bench bias |
| Dead-time jitter, rms | estimate from .noise | 45 ps | 63 ps | 88 ps | | extracted, estimate |
| Re-arm after the dead time | SPAD back above half its excess bias | 0.06 ns | 0.10 ns | 0.12 ns | | extracted |
| Gate opening | GATE pin to anode at 90% of excess bias | 0.86 ns | | 1.21 ns | 2 ns | extracted |
| Count errors | 200 arrivals at 20 MHz with gate closings | | 0 | 0 | 0 | extracted |
| Count-rate error after correction | 1 kHz to 30 MHz | | | 0.41% | 2% | model |
| Count-rate error after correction | 50 MHz | | | 0.48% | 1% (stretch) | model |
| Model against transistors | dead time | | 0.32% | 0.43% | 5% | model, extracted |
| Wake-up | PD release to READY, reference from 0 V | 1.05 us | 1.17 us | 1.37 us | 2 us | extracted |
| Reference start-up | to reference-good, switch and reference | 0.38 us | 0.50 us | 0.69 us | 1.2 us | schematic |
| Reference loop gain | at its operating point | 0.43 | 0.43 | 0.44 | 0.9 | schematic |
| READY after PD | PD rising to READY low | 0.44 ns | 0.62 ns | 0.98 ns | 20 ns | extracted |
| Active current | VDD plus VDDH, 10 MHz of arrivals, gate open, tt | | 40.49 uA | | 50 uA | extracted |
| Power-down current | VDD plus VDDH, ff at 70 C | | | 3.18 nA | 100 nA | extracted |
| Switched rail dip | below VDD, wake-up and counting | | | 16.4 mV | 30 mV | extracted |
| Sequencer setup slack | slow and fast library corners, 5% derate | 17.342 ns | | | 0 | routed sequencer |
| Sequencer hold slack | slow and fast library corners, 5% derate | 0.076 ns | | | 0 | routed sequencer |

The core's own sigma under mismatch is the one figure that is not met: the comparator's offset
spreads the core's dead time by 0.99 ns against 0.5 ns. In the whole channel, 30 mismatch samples
stay inside 20 to 30 ns (23.59 to 26.61 ns, sigma 0.77 ns). The design notes give every dead-time term
at every point.

## Dead time

![Dead time at every corner and point](dead_time.png)

Both plots are drawn by tools/plot_results.py (`make plots`) from the run folder of the CI run of
commit dcb362d: the dead time from its spec/values.csv, the count rate from the model bench's sweep
at each corner.

The ramp time is CH x RTH x ITH / IR, and IR and ITH are equal copies of one current, so it follows
R times C. The kit moves rppd and cap_cmim by 10% each, which with rppd's +170 ppm/K spans the ramp
time over 0.84 to 1.18 of typical, and the comparator, logic and recharge add 2.4 to 4.9 ns. The
dead time therefore sits close to both ends of 20 to 30 ns at the fast and slow corners: 0.24 ns
above 20 ns at ff with VDDH 3.0 V and 2.5 V of excess bias, and 0.08 ns below 30 ns at ss with VDDH
3.6 V and 2.0 V.

## Count-rate linearity

![Measured and corrected count rate on the model](count_rate.png)

The model counts each rate point with 200,000 counts up to 10 MHz and 1,000,000 from 20 MHz, and the
correction removes the dead time, the afterpulses (1% a firing) and the 100 Hz of dark counts. The
error bars are one sigma of the counting statistics. The corrected rate stays within 0.41% of the
input from 1 kHz to 30 MHz and within 0.48% at 50 MHz, at every corner, against 2% and 1%.

| Input rate | Measured, tt | Error, tt | Error, ss_cold | Error, ff_hot | Sigma |
|---|---|---|---|---|---|
| 1 kHz | 1.109 kHz | -0.24% | -0.25% | -0.24% | 0.25% |
| 10 kHz | 10.23 kHz | +0.35% | +0.35% | +0.41% | 0.23% |
| 100 kHz | 100.8 kHz | -0.09% | +0.03% | -0.09% | 0.22% |
| 1 MHz | 0.983 MHz | -0.22% | -0.02% | -0.28% | 0.22% |
| 3 MHz | 2.817 MHz | -0.01% | +0.13% | -0.24% | 0.22% |
| 10 MHz | 8.067 MHz | -0.05% | +0.21% | -0.25% | 0.22% |
| 20 MHz | 13.41 MHz | -0.38% | -0.21% | -0.30% | 0.10% |
| 30 MHz | 17.26 MHz | -0.25% | -0.06% | -0.37% | 0.10% |
| 50 MHz | 22.37 MHz | -0.40% | -0.48% | -0.26% | 0.10% |

At 1 kHz the measured rate is 11% high from the dark counts and afterpulses. Each point uses the same
seed at every corner, so the low-rate errors repeat. Above 10 MHz the errors lean negative, because
the SPAD takes arrivals again about 0.1 ns after the end of the dead time that the correction uses.

## Power-down and wake-up

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| PD release to READY | 1.17 us | 1.37 us | 1.05 us | 2 us |
| Same, after a power-down cycle | 1.18 us | 1.38 us | 1.06 us | 2 us |
| Switched rail in power-down | 5.5 uV | 4.6 uV | 1.7 uV | 50 mV |
| Highest PULSE level before READY | 0.22 V | 0.19 V | 0.24 V | 0.3 V |
| Current in power-down | 0.71 nA | 0.64 nA | 3.18 nA | 100 nA at ff_hot |

No PULSE edge comes before READY at any corner, with the gate held open through the wake-up. The
sequencer stops its clock once READY is high, so VDD draws 27.9 uA after READY against 39.2 uA while
it counts (tt). CLK may run on or stop after READY.

## Dead-time jitter

ngspice's devices make no noise in a transient, so this is an estimate from .noise at the operating
point: the threshold's noise, the charge noise of the ramp current over the ramp time with the
reset's kT/C, and the comparator's input noise, each over the ramp's slope. It comes to 63 ps rms at
tt, 88 ps at ss_cold and 45 ps at ff_hot (CI run of commit 7a112cb), most of it from the ramp
current's mirror noise. It leaves
out the discriminator, the logic, the recharge and the supplies, so take it as a lower bound on the
event-to-event spread.

## Layout

![Core layout](spad_core_layout.png)

The core (anode front end, both level shifters, the discriminator and the hold-off timer) is drawn
in 112.1 x 185.1 um, DRC clean and LVS matched, and every channel figure above uses its extracted
netlist. The supply switch, reference, bias and sequencer are not drawn yet. The sequencer routes
with no violation in a 60 x 60 um core of kit cells.

# Time-gated SPAD front end

This macro quenches, times and recharges one external single-photon avalanche diode (SPAD) for a
wearable time-domain diffuse-optical patch. It is a hard macro on IHP SG13G2. Its main figure is a
25 ns dead time, set by a capacitor ramp against a resistor threshold, so that it follows R times C
and two mirror ratios rather than the bias current or any device threshold. The macro powers down
between laser bursts and wakes to a defined state.

```
  PD ──►[supply_switch]──► VDDS, the 1.2 V rail, cut and clamped in power-down
                      └──► PDH, PD on the 3.3 V side
  [reference]──REFOK──►[wake_sequencer]◄── CLK
       │ VBP                 │ READY ──────────────────────────► READY
       ▼                     ▼
    [bias]──IR, ITH, ICMP──►[holdoff_timer]──PULSE─────────────► PULSE
       │ VQ, VCASC           ▲ DET     │ EN, RCH
       ▼                     │         ▼
  [anode_frontend]◄──────────┼──[level_shifter x2]◄── GATE, READY
       │ ANODE               │
       └──────────►[discriminator]
  ANODE ◄──► SPAD (cathode on the bench supply at breakdown plus excess bias)
```

`spad_core` holds the anode front end, the two level shifters, the discriminator and the hold-off
timer. `spad_channel` adds the supply switch, the reference, the bias and the synthesised sequencer.

## Pins

| Pin | Domain | Direction | Function |
|---|---|---|---|
| VDD | 1.2 V | supply | always on, 1.08 to 1.32 V |
| VDDH | 3.3 V | supply | 3.0 to 3.6 V |
| VSS | | ground | |
| ANODE | 3.3 V | analog | SPAD anode |
| PD | 1.2 V | input | power-down, high is off |
| GATE | 1.2 V | input | time gate, high arms the SPAD |
| CLK | 1.2 V | input | 50 MHz sequencer clock |
| READY | 1.2 V | output | high once the channel may count |
| PULSE | 1.2 V | output | high from detection to the end of the hold-off, one pulse a count |

## Results

Every figure comes from the CI run of commit 08e3a1c (`.ci/run`, whose `make test` runs the channel
and core configurations, on this machine). The channel's benches simulate spad_core as drawn and extracted,
and the supply switch, reference, bias and the synthesised sequencer from their schematics; the
decks that hold READY high throughout put a kit tie-high cell in the sequencer's place (design notes,
The rig). The datasheet (doc/datasheet.md) gives the full figures with their conditions and sources,
and the design notes give every term at every point.

| Row | Limit | Result | Where |
|---|---|---|---|
| Dead time, every corner, vex 2.0 and 2.5 V, VDDH 3.0 and 3.6 V | 20 to 30 ns | 21.54 to 28.67 ns | channel, extracted core |
| Dead time, ss at 70 C and ff at 0 C | 20 to 30 ns | 28.78 to 28.85 ns, 20.48 ns | channel, extracted core |
| Dead time under mismatch, 30 samples at tt | 20 to 30 ns | 23.63 to 24.88 ns | channel, extracted core |
| Dead time under mismatch, 30 samples at ss_cold and ff_hot | 20 to 30 ns | 27.67 to 29.79 ns, 21.19 to 22.08 ns | channel, extracted core |
| Dead time under mismatch, 30 samples at ff with 0 C | 20 to 30 ns | 20.09 to 21.05 ns | channel, extracted core |
| Dead time of an isolated avalanche under mismatch, 30 samples at ss_cold and ff at 0 C, SPAD model alone | 20 to 30 ns | 27.57 to 29.70 ns, 20.01 to 20.97 ns | channel, extracted core |
| Dead time of three avalanches fired 0.05 to 1 ns after the re-arm, same | 20 to 30 ns | 27.37 to 29.87 ns, **19.56** to 20.70 ns, **open** at ff with 0 C | channel, extracted core |
| Dead time of every arrival in the first microsecond after READY, every corner and ff at 0 C | 20 to 30 ns | 20.41 to 28.55 ns | channel, from power-down |
| Dead time over supply and temperature at tt (stretch) | 22.5 to 27.5 ns | 23.86 to 24.87 ns | channel, extracted core |
| Dead time of a second arrival 0.5, 1 and 3 ns after the dead-time end | 20 to 30 ns | 20.86 to 28.47 ns | channel, extracted core |
| Recharge tail, every corner and point | at most 0.5 ns | 0.19 to 0.46 ns | channel, extracted core |
| Dead time of the core alone | 20 to 30 ns | 21.33 to 28.65 ns | core bench, extracted |
| Dead time of the core alone under mismatch, ss_cold and ff_hot | 20 to 30 ns | 20.97 to 29.19 ns | core bench, extracted |
| Sigma of the core's dead time under mismatch, tt | at most 0.5 ns | 0.20 ns | core bench, extracted |
| Sigma of the core's dead time under mismatch, every corner | at most 0.35 ns | 0.16 to 0.34 ns | core bench, extracted |
| Count errors, 200 arrivals at 20 MHz with gate closings, tt | 0 | 0 | channel, extracted core |
| Count errors, same, every corner | 0 | 0 | channel, extracted core |
| Count errors, re-arm, short gate closings, arrivals after opening, gate windows of 3 to 8 ns | 0 | 0, 0, 0, 0 | channel, extracted core |
| Gate opening, gate pin to 90% of excess bias | at most 2 ns | 1.28 to 1.65 ns | channel, extracted core |
| Wake-up, PD release to READY | at most 2 us | 1.03 to 1.33 us | channel |
| Active current, 10 MHz count rate, gate open, tt, CLK stopped after READY | at most 50 uA | 49.64 uA | channel |
| Active current, same, CLK running on at 50 MHz | at most 50 uA | 49.63 uA | channel |
| Power-down current, ff_hot | at most 100 nA | 3.56 nA | channel |
| Reference start-up | at most 1.2 us | 0.36 to 0.67 us | switch and reference |
| Reference loop gain | at most 0.9 | 0.43 to 0.44 | switch and reference |
| Switched-rail dip | at most 30 mV | 16.4 mV | channel |
| Dead-time jitter, estimate (stretch) | at most 250 ps | 45 to 82 ps | channel, .noise |
| Count-rate linearity after correction, 1 kHz to 30 MHz | at most 2% | 0.36% | model |
| Fewest counts at a linearity point | at least 40,000 | 200,000 | model |
| Linearity at 50 MHz (stretch) | at most 1% | 0.14% | model |
| Model against transistors, dead time | at most 5% | 0.09 to 0.76% | model bench |
| Model against transistors, arrivals of a 60-photon replay that differ | at most 2 | 0 | model bench |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus, RTL and netlist |
| Sequencer route violations, setup and hold slack at slow and fast, 5% derate | 0, at least 0 | 0; 8.921, 0.253, 9.435, 0.077 ns | stock OpenROAD flow |
| Core layout | DRC, LVS | clean, matched; 141.4 x 231.6 um | core |

In that run every row of the channel but one is met, and the channel ends with SIGNOFF OPEN on that
row, which stands in signoff/pending: avalanches fired at the re-arm come down to 19.56 ns at ff
with 0 C under mismatch and below 20 ns without mismatch too (19.94 ns), after three recorded
attempts (failure notes). Every row of the core is met there, its sigma at ss_cold with samples
drawn again by the new netlist, so its spec check failed only on its pending row for that sigma,
which was then taken out of signoff/pending. All four planted faults, two in circuits, one in the
layout and one in the sequencer, are caught.

## Use

You need the tools of this machine: Yosys with read_slang, ngspice 45 with the kit's OSDI models,
Icarus Verilog, Verilator, OpenROAD with the OpenROAD flow scripts in $FLOW_HOME, Tcl 8.6, and
`signoff`. The datasheet's plots (`make plots`) also need Python with matplotlib.

`signoff` is a tool that the project needs. It judges every row of the specification from fresh
simulations, and its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending` with its reason.

```
make          # synthesise the sequencer, write its SPICE netlist, draw the core layout, build the model,
              # run the sequencer's flow, check the records
make test     # run the tool tests, then `signoff run` on every configuration in signoff/
```

To work on one bench at one corner, run `signoff sim signoff/channel.toml BENCH --corner tt --samples 0`.
`make crossed` runs the reference and the extracted core at the crossings of the supply,
temperature and passive ranges, and `make candidates` runs the hold-off comparator's candidates on
their own bench, both outside CI (see the design notes and failure notes).

A dead-time deck runs for about 11 s, a burst deck for about 25 s, a model run for about 4 minutes,
a wake-up deck for about 7 minutes and a counting deck for about 9 minutes. The CI run of commit
08e3a1c took 28 minutes 33 s and 174 CPU-minutes on 8 cores, within the project's aim of 30 minutes
but past its 150 CPU-minutes; on a 2-core machine it would take at least 87 minutes. The design
notes give the run time of each bench and where it goes.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, with the reason for each size beside the device |
| benches/ | ngspice decks, the shared rig, the awake start and the SPAD bench model |
| rtl/, synth/, tb/ | the sequencer, its Yosys script, and its Icarus bench and reset test |
| model/ | the real-number channel model, its rate bench, the count-rate correction, and the model bench with its parameter arithmetic |
| flow/ | the sequencer's stock OpenROAD flow, its constraints and the script that runs and times it |
| layout/ | the KLayout script that draws spad_core into build/gds, and its snapshot script |
| tools/ | stimulus generator, count judge, netlist converter, the logic bench script and the datasheet plots |
| tests/ | tool tests, in tests/cases/ the generated records and hand-written judge cases, and in tests/faults/ the planted faults |
| signoff/ | channel.toml and core.toml, their locked limits, the pending list, in crossed/ the crossed corners, and in candidates/ the comparator candidates |
| doc/ | datasheet, design review, design notes, failure notes and the datasheet's plots |

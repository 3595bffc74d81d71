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

Every figure below comes from the schematic (no layout is drawn yet), from one run of `bash .ci/run`
(`signoff run signoff/channel.toml`) on a clean clone of the first-cut design, at the corners of the
locked limits: tt, ss_cold (ss, 1.08 V, 3.0 V, 0 C, vex 2.0 V) and ff_hot (ff, 1.32 V, 3.6 V, 70 C,
vex 2.5 V), with vex and VDDH swept where a row asks for it.

| Row | Limit | Result |
|---|---|---|
| Dead time, onset to anode at 90% of excess bias | 20 to 30 ns | 24.5 to 25.2 ns at tt; 20.1 to 20.7 ns at ff_hot with VDDH 3.6 V; **30.0 to 30.8 ns at ss_cold, unmet**; no value at ff_hot with VDDH 3.0 V (simulator stop) |
| Dead time under mismatch, 30 samples at tt | 20 to 30 ns | 23.6 to 25.7 ns |
| Dead time over supply and temperature at tt (stretch) | 22.5 to 27.5 ns | 24.3 to 25.2 ns |
| Counting errors, 200 arrivals at a 20 MHz mean | 0 | 0 at tt, ss_cold and ff_hot (2 afterpulses each) |
| Gate opening, gate pin to anode at 90% of excess bias | at most 2 ns | 0.91 to 1.16 ns; no value at ff_hot with VDDH 3.0 V (simulator stop) |
| Wake-up, PD release to READY | at most 2 us | 1.05 to 1.35 us |
| Active current at 10 MHz, gate open, tt | at most 50 uA | 25.3 uA (VDD 14.8 uA, VDDH 10.5 uA) |
| Power-down current, ff_hot | at most 100 nA | 2.9 nA (VDD 1.5 nA, VDDH 1.4 nA) |
| Reference start-up to REFOK | at most 1.2 us | 0.38 to 0.69 us |
| Reference loop gain | at most 0.9 | 0.43 to 0.44 |
| Re-arm during the recharge, count errors | 0 | no value (simulator stop); 0 at tt in a scratch run with the default truncation tolerance |
| Gate closings of 0.5 to 4 ns, count errors | 0 | 0 at every corner |
| Arrivals 1 to 4 ns after gate opening, count errors | 0 | 0 at every corner |
| PULSE edges before READY at wake-up | 0 | 0 at every corner |
| VDDS in power-down | at most 50 mV | below 0.01 mV |
| READY low after PD rises | at most 20 ns | 0.36 to 0.69 ns |
| Highest PULSE level from PD release to READY | at most 0.3 V | 0.05 to 0.16 V |
| READY after a power-down cycle | at most 2 us | 1.04 to 1.38 us |
| Linearity, model agreement, sequencer bench, reset and flow rows | | not built yet |

That run ended SIGNOFF FAIL on three items that were not yet on the pending list (dead_time,
gate_opening and rearm). They now stand in `signoff/pending` with their reasons, so the same run
should end SIGNOFF OPEN; that was not run again. Either way the channel is not signed off. The dead time misses at ss_cold because the comparator delay grows faster than R
times C there (see the design notes), and three benches lose a corner or more to ngspice stopping
with 'timestep too small' (see the failure notes).

## Use

You need the tools of this machine: Yosys with read_slang, ngspice 45 with the kit's OSDI models,
Tcl 8.6, and `signoff`. `signoff` is a tool that the project needs. It judges every row of the
specification from fresh simulations, and its last line decides: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

```
make          # synthesise the sequencer, write its SPICE netlist, draw the core layout, check the records
make test     # run the tool tests, then `signoff run` on every configuration in signoff/
```

To work on one bench at one corner, run `signoff sim signoff/channel.toml BENCH --corner tt --samples 0`.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, with the reason for each size beside the device |
| benches/ | ngspice decks, the shared rig, the wake-up start and the SPAD bench model |
| rtl/, synth/, tb/ | the sequencer, its Yosys script and its Icarus bench |
| layout/ | the KLayout script that draws spad_core into build/gds, and its snapshot script |
| tools/ | stimulus generator, count judge and netlist converter, all Tcl |
| tests/ | tool tests, in tests/cases/ the generated records and hand-written judge cases, and in tests/faults/ the planted faults |
| signoff/ | channel.toml and core.toml, their locked limits and the pending list |
| doc/ | design review, design notes and failure notes |

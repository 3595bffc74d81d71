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

@@RESULTS@@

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
`make crossed` runs the reference and the extracted core at the crossings of the supply,
temperature and passive ranges, outside CI (see the design notes).

A channel deck runs for 5 to 11 minutes and a counting deck for about 50 minutes on a loaded machine,
so a whole `make test` takes well over an hour; the design notes give the run time of each bench.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, with the reason for each size beside the device |
| benches/ | ngspice decks, the shared rig, the wake-up start and the SPAD bench model |
| rtl/, synth/, tb/ | the sequencer, its Yosys script and its Icarus bench |
| layout/ | the KLayout script that draws spad_core into build/gds, and its snapshot script |
| tools/ | stimulus generator, count judge and netlist converter, all Tcl |
| tests/ | tool tests, in tests/cases/ the generated records and hand-written judge cases, and in tests/faults/ the planted faults |
| signoff/ | channel.toml and core.toml, their locked limits, the pending list, and in crossed/ the crossed corners |
| doc/ | design review, design notes and failure notes |

* SPAD core
.include anode_frontend.spice
.include level_shifter.spice
.include discriminator.spice
.include holdoff_timer.spice

.subckt spad_core anode gate ready pulse vdds vddh vss pdh vq vcasc ir ith icmp
xtimer gate ready detb ir ith icmp vdds vss en rch pulse holdoff_timer
xshift_gate en vdds vddh vss vcasc pdh gon gonb level_shifter
xshift_rch rch vdds vddh vss vcasc pdh rchh rchhb level_shifter
xfront anode vddh vss vq gonb rchhb up anode_frontend
xdisc anode vdds vddh vss rchhb detb up discriminator
.ends spad_core

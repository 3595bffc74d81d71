* Anode discriminator
.subckt discriminator anode vdds vddh vss rchb detb up

* Schmitt trigger on vddh
* The narrow pull-up caps the current at about 1 uA at tt while the anode rests at the excess bias.
xp1 py anode vddh vddh sg13_hv_pmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ current limit during hold-off
xp2 sout anode py vddh sg13_hv_pmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ series half of the limit
xn2 sout anode nx vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ fast detection edge
xn1 nx anode vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ sets the rising threshold with xn3

* Hysteresis feedback
* The feedback device lifts nx from the 1.2 V rail, not from vddh, so the rising threshold stays
* near 1.1 V at every vddh and the excess bias always overdrives it by at least 0.8 V.
xn3 vdds sout nx vss sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Release boost
* During the recharge (rchb low) a wider pull-up lifts sout as soon as the anode is down, so DET
* falls and the recharge ends within a few ns at ss_cold. It is off while the anode rests at the
* excess bias, so the hold-off current stays at the narrow limit.
xp6 pb rchb vddh vddh sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp7 sout anode pb vddh sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Restore full swing
xp4 sdet sout vddh vddh sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ rising output is the detection edge
xn4 sdet sout vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Anode up, a copy for the recharge release
* A copy of the restoring inverter, so that the release logic loads neither sdet nor the detection edge.
xp8 up sout vddh vddh sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn8 up sout vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ quick fall, the release edge

* Cross down to vdds
* detb is DET, active low, driven by two thick-oxide NMOS from the complementary vddh nodes. The
* pull-up is a follower from vdds whose gate rises to vddh, so it is strong at 1.08 V, where a PMOS
* with 1.2 V of gate drive took 8 ns to release DET at ss_cold.
xn5 detb sdet vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ pull-down with 3.3 V gate drive
xn6 vdds sout detb vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ release, follower to vdds

.ends discriminator

* Anode discriminator
.subckt discriminator anode vdds vddh vss det

* Schmitt trigger on vddh
* The narrow pull-up caps the current at about 1 uA while the anode rests at the excess bias.
xp1 py anode vddh vddh sg13_hv_pmos w=0.3u l=1.2u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ current limit during hold-off
xp2 sout anode py vddh sg13_hv_pmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ series half of the limit
xn2 sout anode nx vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ fast detection edge
xn1 nx anode vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ sets the 1.0 V rising threshold
xn3 vddh sout nx vss sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u    $ hysteresis feedback, ratio to xn1

* Restore full swing
xp4 sdet sout vddh vddh sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ rising output is the detection edge
xn4 sdet sout vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Cross down to vdds
* Both devices are thick oxide because their gates swing to vddh; the pull-down is the strong edge.
xn5 ndet sdet vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ pull-down with 3.3 V gate drive
xp5 ndet sdet vdds vdds sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ release only, 1.2 V gate drive

* Output inverter
xn6 det ndet vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp6 det ndet vdds vdds sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends discriminator

* Switched lv rail

.subckt supply_switch vdd vddh vss pd vdds pdh

* Input inverter on vdd
xn1 pdb pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 pdb pd vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Level shifter to vddh
* The inputs see only vdd on their gates, so they are wide against long, weak loads.
xn2 na pd vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn3 nb pdb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2 na nb vddh vddh sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp3 nb na vddh vddh sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Switch drive, from na
* The switch gate and the clamp follow opposite latch nodes, and a latch node falls before its partner
* rises, so the switch opens before the clamp closes and the clamp opens before the switch closes.
xn4 ga na vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xp4 ga na vddh vddh sg13_hv_pmos w=1.2u l=0.4u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xn5 gsw ga vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp5 gsw ga vddh vddh sg13_hv_pmos w=0.3u l=1.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ weak, slews the rail over a few ns to limit inrush

* Clamp drive and pdh, from nb
xn6 gb nb vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xp6 gb nb vddh vddh sg13_hv_pmos w=1.2u l=0.4u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xn7 pdh gb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp7 pdh gb vddh vddh sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Switch, about 45 ohm at ss_cold
* The bias lines draw a burst while the reference starts, which pulled VDDS 38 mV low through a
* switch a third of this width (ff_hot, VDDH 3.0 V).
xn8 vdd gsw vdds vss sg13_hv_nmos w=60u l=0.45u ng=6 as=20.4p ad=20.4p ps=120.68u pd=120.68u

* Clamp
xn9 vdds pdh vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Wire loads
cw1 gsw vss 5f
cw2 pdh vss 10f
cw3 vdds vss 10f
cw4 na vss 2f
cw5 nb vss 2f

.ends

* Bias distribution

.subckt bias vdds vddh vss vbp ir ith icmp vcasc vq pdh

* NMOS bias, 1 uA
xp1 vbn vbp vdds vdds sg13_lv_pmos w=1.5u l=3u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ one reference unit
xn1 vbn vbn vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Local PMOS line, 1.75 uA
* The mirrors hang on their own line, because their gate capacitance on vbp slowed the reference loop
* enough that its start-up overshot. IR and ITH share the line, so their ratio holds while it settles
* after a wake-up, and the lines run on half their first-version currents.
xn2 vbm vbn vss vss sg13_lv_nmos w=5u l=2u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp2 vbm vbm vdds vdds sg13_lv_pmos w=2.7u l=3u as=0.92p ad=0.92p ps=6.08u pd=6.08u  $ sets ir to 2 uA at tt, short so that its own gate adds little to vbm

* Cascode bias, 0.5 uA
xn3 vpc vbn vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp3 vpc vpc vdds vdds sg13_lv_pmos w=0.3u l=6u as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ low density, leaves 0.25 to 0.35 V across the mirror devices

* Ramp current
xp4 pir vbm vdds vdds sg13_lv_pmos w=9u l=9u as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ 81 um2 each, a ratio sigma near 0.25%
xp5 ir vpc pir vdds sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ wide, low saturation voltage

* Threshold current
xp6 pth vbm vdds vdds sg13_lv_pmos w=9u l=9u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xp7 ith vpc pth vdds sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Comparator tail line
* The timer's comparator mirrors its tails from its own diode, which this device sinks from. The line
* carries about 1.25 times its first-version current: the stiffer tails shorten the comparator's delay
* and its spread at ss_cold, and load the ramp a little more at ff with 0 C, which lengthens the fast end.
xn12 icmp vbn vss vss sg13_lv_nmos w=4.6u l=2u ng=2 as=1.56p ad=1.56p ps=9.88u pd=9.88u  $ 1.15 times xn1, about 1.7 uA at tt

* Crossing to the 3.3 V domain
xn4 nx vbn vss vss sg13_lv_nmos w=1.6u l=2u as=0.54p ad=0.54p ps=3.88u pd=3.88u  $ 0.5 uA
xn5 px vdds nx vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gate at vdds keeps nx below 0.7 V
xp9 px px vddh vddh sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Quench replica, 1 uA
xp10 vq px vddh vddh sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn6 vq vq vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ same size as the quench device

* Cascode gate for the level shifters, two diodes
xp11 vcasc px vddh vddh sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn7 vcasc vcasc nc vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn8 nc nc vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Power-down clamps
* px is pulled to vddh as well, because with no crossing current the diode xp9 only creeps up to it,
* and for microseconds its mirrors would feed a nanoampere into the clamps.
xn9 vq pdh vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn10 vcasc pdh vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn11 pdhb pdh vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp12 pdhb pdh vddh vddh sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp13 px pdhb vddh vddh sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Decoupling
xc1 vdds vbm cap_cmim w=7u l=7u
xc2 vdds vpc cap_cmim w=7u l=7u
xc3 vcasc vss cap_cmim w=7u l=7u  $ small enough to charge in 0.5 us on 0.5 uA
xc4 vq vss cap_cmim w=5u l=5u

* Wire loads
cw1 vbm vss 10f
cw2 vpc vss 5f
cw3 ir vss 3f
cw4 ith vss 3f
cw5 icmp vss 3f
cw6 px vss 3f
cw7 vq vss 5f
cw8 vcasc vss 10f

.ends

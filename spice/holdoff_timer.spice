* Hold-off timer
.subckt holdoff_timer gate ready det ir ith icmp vdds vss en rch pulse

* Enable and opening delay
* DET low is accepted for ARM only once the opening recharge has held the anode low for about 3 ns.
xen en gate ready vdds vss sg13g2_and2_1
xenb enb en vdds vss sg13g2_inv_1
xnoa eoa en vss vss sg13_lv_nmos w=0.3u l=3u as=0.1p ad=0.1p ps=1.28u pd=1.28u          $ starved pull-down sets the delay
xpoa eoa en vdds vdds sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ fast reset on closing
xcoa eoa vss cap_cmim w=3u l=3u
xnob enopen eoa vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpob enopen eoa vdds vdds sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ARM latch, reset while disabled
* Minimum-size kit gates throughout, since only the pin buffer drives more than a few gates.
xdb detb det vdds vss sg13g2_inv_1
xa1 armt enopen detb arm vdds vss sg13g2_a21oi_1
xa2 arm armt enb vdds vss sg13g2_nor2_1
xab armb arm vdds vss sg13g2_inv_1

* Hold latch, set by DET while armed and not recharging
xq1 holdt det recb hold vdds vss sg13g2_a21oi_1
xq2 hold holdt armb cmp vdds vss sg13g2_nor3_1
xqb holdb hold vdds vss sg13g2_inv_1

* Recharge state, set by the comparator
xr1 rect rec cmp vdds vss sg13g2_nor2_1
xr2 rec rect armb recend vdds vss sg13g2_nor3_1
xrb recb rec vdds vss sg13g2_inv_1

* End of recharge
* Recharge ends about 0.5 ns after DET falls, or after about 8 ns if DET never falls.
xnda dla detb vss vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u       $ starved pull-down sets the delay
xpda dla detb vdds vdds sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcda dla vss cap_cmim w=2u l=2u
xnra rla rec vss vss sg13_lv_nmos w=0.3u l=6u as=0.1p ad=0.1p ps=1.28u pd=1.28u        $ starved pull-down sets the cap
xpra rla rec vdds vdds sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcra rla vss cap_cmim w=6u l=6u
xre recend dla rla vdds vss sg13g2_nand2_1

* Recharge request: recharge state, or enabled and not yet armed
xo1 rcht en armb vdds vss sg13g2_nand2_1
xo2 rch recb rcht vdds vss sg13g2_nand2_1

* Output
xpb pulse hold vdds vss sg13g2_buf_4                                                  $ drives the pin and its load

* Ramp capacitor on ir, and its reset
* CH sets t_h near 19.5 ns with 2 uA and 0.3 V, so that t_dead is centred at tt. The comparator gate and
* switch junction add about 15 fF that does not follow the cap_cmim corner.
xch ir vss cap_cmim w=8.5u l=8.5u                                                     $ about 108 fF
xnrs ir holdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small junction on the ramp

* Threshold resistor on ith
* Twelve equal strips in series, so the layout can interleave them with dummies.
xth1 ith t1 vss rppd w=1u l=48u b=0
xth2 t1 t2 vss rppd w=1u l=48u b=0
xth3 t2 t3 vss rppd w=1u l=48u b=0
xth4 t3 t4 vss rppd w=1u l=48u b=0
xth5 t4 t5 vss rppd w=1u l=48u b=0
xth6 t5 t6 vss rppd w=1u l=48u b=0
xth7 t6 t7 vss rppd w=1u l=48u b=0
xth8 t7 t8 vss rppd w=1u l=48u b=0
xth9 t8 t9 vss rppd w=1u l=48u b=0
xth10 t9 t10 vss rppd w=1u l=48u b=0
xth11 t10 t11 vss rppd w=1u l=48u b=0
xth12 t11 vss vss rppd w=1u l=48u b=0
xcth ith vss cap_cmim w=26u l=26u                                                       $ 1 pF holds the threshold against comparator kick-back

* Comparator, PMOS input pair
* Each input device sits in its own well tied to the tail (icmp), so the threshold has no body effect.
xcp1 o1 ir icmp icmp sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ weak inversion for gm, small gate on the ramp
xcp2 o2 ith icmp icmp sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcn1 o1 o1 vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ mirror load, small drain on o2
xcn2 o2 o1 vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Comparator output stage
* A copy of the mirror load against a smaller fixed current trips just past the pair's balance point.
xcn3 c1 o2 vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ same as the load, carries 4 uA at balance
xcp3 c1 vss vdds vdds sg13_lv_pmos w=0.3u l=3u as=0.1p ad=0.1p ps=1.28u pd=1.28u         $ about 2.7 uA, only while o2 is high
xcmp cmp c1 vdds vss sg13g2_inv_1
.ends holdoff_timer

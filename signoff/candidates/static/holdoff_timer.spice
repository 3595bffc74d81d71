* Hold-off timer
.subckt holdoff_timer gate ready detb ir ith icmp vdds vss en rch pulse

* Enable and opening delay
* DET low is accepted for ARM only once the opening recharge has held the anode low for about 2 ns.
xen en gate ready vdds vss sg13g2_and2_1
xenb enb en vdds vss sg13g2_inv_1
xnoa eoa en vss vss sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u          $ starved pull-down sets the delay
xpoa eoa en vdds vdds sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ fast reset on closing
xcoa eoa vss cap_cmim w=3u l=3u
xnob enopen eoa vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpob enopen eoa vdds vdds sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ARM latch, reset while disabled
xa1 armt enopen detb arm vdds vss sg13g2_a21oi_1
xa2 arm armt enb vdds vss sg13g2_nor2_1
xab armb arm vdds vss sg13g2_inv_1

* Ramp capacitor, six equal units
* The layout draws them as an array with a dummy ring, so they stay separate instances.
xch1 ir vss cap_cmim w=2.55u l=2.55u
xch2 ir vss cap_cmim w=2.55u l=2.55u
xch3 ir vss cap_cmim w=2.55u l=2.55u
xch4 ir vss cap_cmim w=2.55u l=2.55u
xch5 ir vss cap_cmim w=2.55u l=2.55u
xch6 ir vss cap_cmim w=2.55u l=2.55u

* Ramp reset
* The ramp runs while DET is high, the channel is armed and no recharge is pending, so DET itself
* releases it and no gate stands between the discriminator and the ramp. The DET switch is the
* smallest device, because its turn-off charge lands on the ramp.
xzd ir detb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ least charge injection
xzr ir rch vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ empties CH within the recharge
xza ir armb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Threshold resistor on ith
* Eighteen equal strips in series, so the layout can interleave them with dummies.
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
xth12 t11 t12 vss rppd w=1u l=48u b=0
xth13 t12 t13 vss rppd w=1u l=48u b=0
xth14 t13 t14 vss rppd w=1u l=48u b=0
xth15 t14 t15 vss rppd w=1u l=48u b=0
xth16 t15 t16 vss rppd w=1u l=48u b=0
xth17 t16 t17 vss rppd w=1u l=48u b=0
xth18 t17 vss vss rppd w=1u l=48u b=0
xcth ith vss cap_cmim w=26u l=26u                                                       $ 1 pF holds the threshold against comparator kick-back

* Comparator input pair
* Each input device sits in its own well tied to the tail, so the ramp sees little of its gate. The
* threshold side is 2.75 times the ramp side, which moves the fold of the regenerative load from about
* 30 mV above the crossing to the crossing itself.
xcp1 d1 ir tail tail sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u      $ small gate on the ramp
xcp2 d2 ith tail tail sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.7u pd=32.7u   $ 2.75 times the ramp side

rtail icmp tail 1m

* Cascodes
* Gates at vss hold the input drains near 0.6 V and hide their junctions from the fast load nodes.
xcc1 o1 vss d1 vdds sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcc2 o2 vss d2 vdds sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Regenerative load
* Cross-coupled devices 1.5 times the diodes give a fold with a short regeneration time.
xcn1 o1 o1 vss vss sg13_lv_nmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcn2 o2 o2 vss vss sg13_lv_nmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcn3 o1 o2 vss vss sg13_lv_nmos w=0.9u l=0.26u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xcn4 o2 o1 vss vss sg13_lv_nmos w=0.9u l=0.26u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* Wiring estimates, compact drawing
cwd1 d1 vss 2f
cwd2 d2 vss 2f
cwo1 o1 vss 2f
cwo2 o2 vss 2f
cwc1 c1 vss 2f

* Output stage
* An eighth of the ramp side's current holds c1 high through a PMOS mirror. At the trip the
* threshold side's copy pulls it down far harder, and the holding side has gone.
xcn5 p1 o1 vss vss sg13_lv_nmos w=0.15u l=1.04u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ an eighth of the diode, the only standing current
xcp4 p1 p1 vdds vdds sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp5 c1 p1 vdds vdds sg13_lv_pmos w=0.9u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u     $ three times the diode, quick return of c1
xcn6 c1 o2 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u      $ four times the diode, current only while c1 falls

* Recharge request latch
* rchb is held by a weak keeper and driven by the set, opening and reset paths, and rch is its strong
* inverse. The reset waits for cmp to fall again, so it never fights the set device.
xcn7 cmp c1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xcp6 cmp c1 vdds vdds sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn rchb cmp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ set by the comparator
xon1 rchb en on vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ opening request, enabled and not yet armed
xon2 on armb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp1 rp1 armb vdds vdds sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ reset, armed, comparator idle and recharge done
xrp2 rp2 cmp rp1 vdds sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ wide stack, 1 ns at ss_cold
xrp3 rchb recendb rp2 vdds sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrp4 rchb en vdds vdds sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ reset while disabled
xkn rchb rch vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ weak keeper
xkp rchb rch vdds vdds sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdn rch rchb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp rch rchb vdds vdds sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ rising rch is the recharge edge

* End of recharge
* Recharge ends about 0.5 ns after DET falls, or after about 8 ns if DET never falls.
xnda dla detb vss vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u       $ starved pull-down sets the delay
xpda dla detb vdds vdds sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcda dla vss cap_cmim w=2u l=2u
xrt rchd rch vdds vss sg13g2_inv_1
xpra rla rchd vdds vdds sg13_lv_pmos w=0.3u l=6u as=0.1p ad=0.1p ps=1.28u pd=1.28u      $ starved pull-up sets the cap
xnra rla rchd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcra rla vss cap_cmim w=6u l=6u
xri rlb rla vdds vss sg13g2_inv_1
xreb recendb dla rlb vdds vss sg13g2_and2_1

* Hold state and its output
xpn hold detb armb rch vdds vss sg13g2_nor3_1
xpb pulse hold vdds vss sg13g2_buf_2                                                $ drives the pin and its load

.ends holdoff_timer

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
xch1 ir vss cap_cmim w=2.52u l=2.52u
xch2 ir vss cap_cmim w=2.52u l=2.52u
xch3 ir vss cap_cmim w=2.52u l=2.52u
xch4 ir vss cap_cmim w=2.52u l=2.52u
xch5 ir vss cap_cmim w=2.52u l=2.52u
xch6 ir vss cap_cmim w=2.52u l=2.52u

* Ramp reset
* The ramp runs while DET is high, the channel is armed and no recharge is pending, so DET itself
* releases it and no gate stands between the discriminator and the ramp. The DET switch is the
* smallest device, because its turn-off charge lands on the ramp. The recharge switch holds the ramp
* only until DET falls, so it has let go before an avalanche fired at the re-arm raises DET again,
* and every ramp starts from the DET switch's level.
xzd ir detb vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u   $ small for little charge injection, yet wide enough that IR holds the idle ramp within 2 mV of 0 V
xzg zrg rchb detb vdds vss sg13g2_nor2_1                                                $ recharge pending and DET high
xzr ir zrg vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ empties CH within the recharge
xza ir armb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Threshold resistor on ith
* Eighteen equal strips in series, so the layout can interleave them with dummies.
xth1 ith t1 vss rppd w=1u l=49.9u b=0
xth2 t1 t2 vss rppd w=1u l=49.9u b=0
xth3 t2 t3 vss rppd w=1u l=49.9u b=0
xth4 t3 t4 vss rppd w=1u l=49.9u b=0
xth5 t4 t5 vss rppd w=1u l=49.9u b=0
xth6 t5 t6 vss rppd w=1u l=49.9u b=0
xth7 t6 t7 vss rppd w=1u l=49.9u b=0
xth8 t7 t8 vss rppd w=1u l=49.9u b=0
xth9 t8 t9 vss rppd w=1u l=49.9u b=0
xth10 t9 t10 vss rppd w=1u l=49.9u b=0
xth11 t10 t11 vss rppd w=1u l=49.9u b=0
xth12 t11 t12 vss rppd w=1u l=49.9u b=0
xth13 t12 t13 vss rppd w=1u l=49.9u b=0
xth14 t13 t14 vss rppd w=1u l=49.9u b=0
xth15 t14 t15 vss rppd w=1u l=49.9u b=0
xth16 t15 t16 vss rppd w=1u l=49.9u b=0
xth17 t16 t17 vss rppd w=1u l=49.9u b=0
xth18 t17 vss vss rppd w=1u l=49.9u b=0
xcth ith vss cap_cmim w=13u l=13u                                                       $ 250 fF against the comparator's kick-back, 60 ns with RTH, so VTH keeps up with the bias at wake-up

* Tail line
* The bias block sinks about 1.7 uA from this diode, and both stages mirror their tails from it.
xtd icmp icmp vdds vdds sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xctd vdds icmp cap_cmim w=20u l=20u                                                     $ 600 fF holds the line as the second tail switches

* First stage, always on
* The tail runs continuously, because a tail switched on at DET kicked the ramp by some 0.2 V through
* the input device's gate. The ramp device stays small, because its gate capacitance adds to CH and
* changes with the pair's offset near the crossing. The rppd loads scale with RTH, so the stage's lag
* follows R times C.
xta tail icmp vdds vdds sg13_lv_pmos w=5.5u l=1u as=1.87p ad=1.87p ps=12.68u pd=12.68u   $ about 9 uA at tt
xpa1 da1 ir tail tail sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ 2 um2, 1.6 mV of offset
xpa2 da2 ith tail tail sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xca1 q1 vss da1 da1 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ holds the pair's drains, no Miller charge on the ramp; own well, so no body effect lifts its source
xca2 q2 vss da2 da2 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xra1 q1 qa vss rppd w=0.5u l=17.3u b=0                                                  $ six strips a side, 53 kohm; with the ramp at rest the whole tail current across one leaves the pair about 60 mV, the edge of triode
xra2 qa qb vss rppd w=0.5u l=17.3u b=0
xra3 qb qc vss rppd w=0.5u l=17.3u b=0
xra4 qc qd vss rppd w=0.5u l=17.3u b=0
xra5 qd qe vss rppd w=0.5u l=17.3u b=0
xra6 qe vss vss rppd w=0.5u l=17.3u b=0
xrb1 q2 qg vss rppd w=0.5u l=17.3u b=0
xrb2 qg qh vss rppd w=0.5u l=17.3u b=0
xrb3 qh qi vss rppd w=0.5u l=17.3u b=0
xrb4 qi qj vss rppd w=0.5u l=17.3u b=0
xrb5 qj qk vss rppd w=0.5u l=17.3u b=0
xrb6 qk vss vss rppd w=0.5u l=17.3u b=0

* Second stage, on only during Hold
* A regenerative load that is small and fast, whose offset the first stage divides by its gain. The
* threshold side is 2.7 times the other, which puts the fold near the first stage's crossing.
xhb holdb hold vdds vss sg13g2_inv_1
xtc pc icmp vdds vdds sg13_lv_pmos w=14.5u l=1u as=4.93p ad=4.93p ps=29.68u pd=29.68u   $ about 23 uA while holding
xsc tailc holdb pc vdds sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcp1 o1 q2 tailc tailc sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp2 o2 q1 tailc tailc sg13_lv_pmos w=2.7u l=0.25u as=0.92p ad=0.92p ps=6.08u pd=6.08u
xcn1 o1 o1 vss vss sg13_lv_nmos w=0.6u l=0.26u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xcn2 o2 o2 vss vss sg13_lv_nmos w=0.6u l=0.26u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xcn3 o1 o2 vss vss sg13_lv_nmos w=0.9u l=0.26u as=0.31p ad=0.31p ps=2.48u pd=2.48u      $ 1.5 times the diodes
xcn4 o2 o1 vss vss sg13_lv_nmos w=0.9u l=0.26u as=0.31p ad=0.31p ps=2.48u pd=2.48u
xqa o2 holdb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u       $ idle state while off

* Output stage
* An eighth of the ramp side's current holds c1 high through a PMOS mirror. At the trip the threshold
* side's copy pulls it down far harder, and the holding side has gone.
xcn5 p1 o1 vss vss sg13_lv_nmos w=0.15u l=1.04u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcp4 p1 p1 vdds vdds sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xcp5 c1 p1 vdds vdds sg13_lv_pmos w=0.9u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u
xcn6 c1 o2 vss vss sg13_lv_nmos w=2.4u l=0.26u as=0.82p ad=0.82p ps=5.48u pd=5.48u
xqc c1 hold vdds vdds sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u       $ idle while off

* Recharge request latch
* rchb is held by a weak keeper and driven by the set, opening and reset paths, and rch is its strong
* inverse. The reset waits for cmp to fall again, so it never fights the set device. Before the
* channel is armed, the opening request follows DET, so each firing in that time gets a recharge of
* its own; the 3.3 V side releases each one as the anode comes back, and a request held until ARM
* left a firing after the release with no recharge at all.
xcn7 cmp c1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xcp6 cmp c1 vdds vdds sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn rchb cmp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ set by the comparator
xon1 rchb en on vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ opening request, enabled, not yet armed and DET high
xon2 on armb on2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon3 on2 dla vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp2 rp2 cmp vdds vdds sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ reset, comparator idle and DET low
xrp3 rchb recendb rp2 vdds sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrp4 rchb en vdds vdds sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ reset while disabled
xkn rchb rch vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ weak keeper
xkp rchb rch vdds vdds sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdn rch rchb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp rch rchb vdds vdds sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ rising rch is the recharge edge

* End of recharge
* The request ends as soon as DET falls, or after about 8 ns if it never does. The 3.3 V side has
* released the recharge switch by then, on the discriminator's own signal.
xnda dla detb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpda dla detb vdds vdds sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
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

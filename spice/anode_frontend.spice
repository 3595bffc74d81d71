* Anode front end
.subckt anode_frontend anode vddh vss vq gateb rchb up

* Passive quench
xnq anode vq vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ replica of the vq diode, about 1 uA

* Finishing pull-down
* While the discriminator sees the anode down, a stronger copy of the quench device finishes the
* junction's charge after the recharge switch has let go. About 20 uA is a fifth of the SPAD's
* latching current, so an avalanche still quenches against it, and it turns off as the anode rises.
xnf anode vq nf vss sg13_hv_nmos w=30u l=4u ng=2 as=5.1p ad=5.1p ps=31.36u pd=31.36u   $ sixty times the quench device, about 20 uA with the anode near 0.1 V
xsf nf back vss vss sg13_hv_nmos w=2u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Time-gate switch and its driver
xng1 gon gateb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpg1 gon gateb vddh vddh sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ turns the switch off fast at opening
xpg anode gon vddh vddh sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ lifts 0.68 pF to vddh in a few ns

* Opening one-shot
* Four inverters delay gateb, which sets a pulse of 0.2 to 0.4 ns at the recharge gate after the
* opening edge: enough for the recharge switch to bring the anode down (about 0.15 ns), and over
* before an arrival 2 ns after the opening.
xnd1 d1 gateb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd1 d1 gateb vddh vddh sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnd2 d2 d1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd2 d2 d1 vddh vddh sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnd3 d3 d2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd3 d3 d2 vddh vddh sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnd4 gdly d3 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd4 gdly d3 vddh vddh sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Pulse, active low: gon high and the delayed gateb still high
xnp1 pulseb gon np vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnp2 np gdly vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpp1 pulseb gon vddh vddh sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpp2 pulseb gdly vddh vddh sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Recharge release
* The recharge ends once the anode is back, whatever the 1.2 V side is still doing. reqb turns the
* driver off as soon as the discriminator's up falls. The latch kb holds the release from then on,
* and only the request's end, once rchb is high again, sets it back, so an avalanche that the switch
* held cannot turn the recharge on again when it lifts up.
xb1 back up vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2 back up vddh vddh sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq1 req rchb vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ weak, so the slow end of rchb draws little
xq2 req rchb vddh vddh sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ rising req starts the recharge
xk1 kb req k1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk2 k1 back vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk3 kbb rchb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk4 kbb kb vss vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u           $ weak latch
xk5 kbb kb vddh vddh sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xk6 kb kbb vss vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xk7 kb kbb vddh vddh sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Live request: requested, not released and the anode still up
xr1 reqb req vddh vddh sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr2 reqb kb vddh vddh sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr3 reqb up vddh vddh sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.7u pd=12.7u       $ the release edge
xr4 reqb req r1 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr5 r1 kb r2 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr6 r2 up vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Recharge driver, opening pulse or live request
* The pull-ups give the fast turn-on, and the stack a turn-off within a few tenths of a nanosecond.
xpr1 rg pulseb vddh vddh sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpr2 rg reqb vddh vddh sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnr1 rg pulseb nr vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnr2 nr reqb vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Active recharge
* Wide enough to bring the anode back within about 0.15 ns at every corner. The release follows within
* half a nanosecond, so an avalanche held by it is let go before long.
xnr anode rg vss vss sg13_hv_nmos w=16u l=0.45u ng=4 as=5.44p ad=5.44p ps=32.7u pd=32.7u

.ends anode_frontend

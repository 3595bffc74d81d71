* Beta-multiplier reference

.subckt reference vdds vss vbp ngate nfb refok pdh

* PMOS mirror, unit 1 uA
xm3 vbp vbp vdds vdds sg13_lv_pmos w=3u l=6u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ same density as the bias mirrors
xm4 nfb vbp vdds vdds sg13_lv_pmos w=3u l=6u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* NMOS pair, K = 4
xm1 nfb nfb vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ near weak inversion at 1 uA
xm2 vbp ngate nr vss sg13_lv_nmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* Degeneration, 4 x 52 um segments
xr1 nr nr1 vss rppd w=1u l=52u b=0
xr2 nr1 nr2 vss rppd w=1u l=52u b=0
xr3 nr2 nr3 vss rppd w=1u l=52u b=0
xr4 nr3 vss vss rppd w=1u l=52u b=0

* Start-up
* xm5 feeds both loop nodes at once, so the slow NMOS gate node cannot lag behind a start-up that has
* already pulled vbp past its final level. It fades out as the loop current passes Ipu/2, and the
* pull-up is switched off by refok, so the branch draws nothing once the reference is good.
xm5 vbp sn nfb vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm6 su refok vdds vdds sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ small switch, so refok edges do not kick sn
xm7 sn vss su vdds sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak pull-up Ipu, 0.4 to 0.7 uA
xm8 sn ngate vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ twice xm1
xc1 vdds sn cap_cmim w=4u l=4u  $ starts sn high with vdds

* Settling timer
* tm is held at 0 while the start-up is on, then charged by a copy of the unit current. The charge to
* the threshold is fixed, so the delay scales with the loop's own settling time, which also goes as
* node capacitance over current.
xm9 tm vbp vdds vdds sg13_lv_pmos w=1.5u l=6u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ half unit
xm10 tm sn vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ thick oxide, tm still holds vdds when sn kicks below 0 at power-down
xc2 tm vss cap_cmim w=12.5u l=12.5u

* Output
xm11 t1 tm vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ thick oxide, trips near 0.7 V for a smaller timer capacitor
xm12 t1 tm vdds vdds sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u  $ lifts t1 with vdds during the rail ramp
xm13 refok t1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ wide, holds refok low against its coupling to vdds
xm14 refok t1 vdds vdds sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Power-down reset
* refok, t1 and tm keep charge when vdds is clamped, and the next rail ramp would lift refok off it.
xm15 refok pdh vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xm16 tm pdh vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xm17 t1 pdh vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Wire loads
cw1 vbp vss 5f
cw2 nfb vss 3f
cw3 ngate vss 3f
cw4 nr vss 2f
cw5 sn vss 2f
cw6 su vss 1f
cw7 tm vss 2f
cw8 refok vss 3f

.ends

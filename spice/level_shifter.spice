* Level shifter, 1.2 V to 3.3 V
.subckt level_shifter in vdds vddh vss vcasc pdh out outb

* Input inverter
xni inb in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi inb in vdds vdds sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Thin-oxide pull-downs under hv cascodes
* Thin oxide keeps the pull-down strong at 1.08 V; vcasc keeps its drain below 1.2 V.
xn1 a1 in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ set side
xc1 outb vcasc a1 vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ cascode sets the pull-down current
xn2 a2 inb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ reset side
xc2 out vcasc a2 vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Cross-coupled load
xp1 outb out vddh vddh sg13_hv_pmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ weak, so the pull-down wins at ss_cold
xp2 out outb vddh vddh sg13_hv_pmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Power-down force
* Thick-oxide gate at vddh, four times the load PMOS, so it wins against a set input at 1.32 V.
xf1 out pdh vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends level_shifter

Reference start-up from the switched rail

* Supplies and power-down release
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vpd pdsrc 0 pwl 0 {vdd} 100n {vdd} 100.1n 0
rpd pdsrc pd 1k

* Switched rail with the rest of the lv domain as a load
xswitch vdd vddh 0 pd vdds pdh supply_switch
crail vdds 0 2p
rrail vdds 0 24k

* Reference, loop closed
xref vdds 0 vbp ngate ngate refok pdh reference
xload refokb refok vdds 0 sg13g2_inv_1

* Bias as the load on vbp
xbias vdds vddh 0 vbp ir ith icmp vcasc vq pdh bias
rir ir 0 150k
rith ith 0 150k
ricmp icmp 0 200k
ccasc vcasc 0 30f
xquench vddh vq 0 0 sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.option method=gear reltol=1e-4
.tran 1n 2u uic

.control
set num_threads=1
save v(vdd) v(pd) v(vdds) v(refok) @n.xref.xm3.nsg13_lv_pmos[ids]
run

* Measure start-up time
* Take the last rise of refok, so that a glitch during the rail ramp cannot pass for a start, and print
* no figure unless refok is still high at the end.
let half = 0.5*v(vdd)[0]
meas tran tpd when v(pd)=$&half fall=1
meas tran tok when v(refok)=$&half rise=last
meas tran okend find v(refok) at=2u
if okend > half
  let startup = (tok - tpd)*1e6
  echo "startup_us = $&startup"
else
  echo "refok is low at the end of the run"
end

* Compare unit current at refok
let iunit = @n.xref.xm3.nsg13_lv_pmos[ids]
meas tran ifinal avg iunit from=1.9u to=2u
meas tran iok find iunit at=$&tok
let share = 100*iok/ifinal
echo "current_at_refok_pct = $&share"
.endc

.end

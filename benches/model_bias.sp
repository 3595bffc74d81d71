Bias currents for the channel model
.option method=gear chgtol=1e-16 trtol=3 klu rshunt=1e12

* Supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vpd pd 0 0

* Switch, reference and bias, wired as in the channel
xswitch vdd vddh 0 pd vdds pdh supply_switch
xref vdds 0 vbp nloop nloop refok pdh reference
xbias vdds vddh 0 vbp ir ith icmp vcasc vq pdh bias
xcdec vdds 0 cap_cmim w=36u l=36u
cw1 refok 0 5f
cw3 vdds 0 50f

* Loads at their working levels
* The ramp line is held at the middle of its ramp, the threshold line at VTH and the comparator's
* tail at its source level, so each current is read where the core draws it. The bench sets v_ir and
* v_ith from the core's VTH at the corner.
vir ir 0 pwl(0 {v_ir} 400n {v_ir} 410n {v_ir + 0.1})
vith ith 0 {v_ith}
vicmp icmp 0 0.8
cvq vq 0 20f
cvcasc vcasc 0 20f

* Awake reference, as in the channel decks
.ic v(xref.t1)=0

.save v(refok) v(vq) v(vcasc) i(vir) i(vith) i(vicmp)

.control
tran 1n 410n 0 1n

* Read the settled bias
meas tran ir_a avg i(vir) from=300n to=400n
meas tran ith_a avg i(vith) from=300n to=400n
meas tran icmp_a avg i(vicmp) from=300n to=400n
meas tran vq_v avg v(vq) from=300n to=400n
meas tran vcasc_v avg v(vcasc) from=300n to=400n
meas tran refok_v find v(refok) at=400n
* Read the ramp line's own capacitance
* The ramp line rises 100 mV in 10 ns at the end, so its extra current is the capacitance that the
* bias block adds to CH.
meas tran ir_rising avg i(vir) from=402n to=410n
let c_ir_ff = (ir_a - ir_rising) / 1e7 * 1e15
let ir_ua = ir_a * 1e6
let ith_ua = ith_a * 1e6
let icmp_ua = icmp_a * 1e6
print ir_ua ith_ua icmp_ua vq_v vcasc_v refok_v c_ir_ff
.endc
.end

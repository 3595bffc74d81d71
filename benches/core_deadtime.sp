Dead time of the core alone

* Solver settings
* chgtol sits below the charge of a femtofarad logic node, so the step follows every full-swing edge.
.option chgtol=1e-16

* Supplies
* The switched rail comes through the supply switch's on-resistance with the channel's decoupling.
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
rswitch vdd vdds 100
xcdec vdds 0 cap_cmim w=36u l=36u
cwdds vdds 0 60f

* Reference current at the corner
* The channel's reference is a beta multiplier near weak inversion, so its unit current goes as absolute
* temperature over rppd, times a process factor that is 0.85 at the slow and 1.15 at the fast corner.
bunit unit 0 v = (temper + 273.15) / 300.15 / ({rsh_rppd} / 260 * (1 + 170e-6 * (temper - 27)))
+ * (1 - 1.5 * ({rsh_rppd} / 260 - 1))

* Bias lines as in the channel
bline vbm 0 i = 0.95u * v(unit)
xpline vbm vbm vdds vdds sg13_lv_pmos w=2.7u l=6u as=0.92p ad=0.92p ps=6.08u pd=6.08u
xcline vdds vbm cap_cmim w=7u l=7u
bcasc vpc 0 i = 0.25u * v(unit)
xpcasc vpc vpc vdds vdds sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xccasc vdds vpc cap_cmim w=7u l=7u

* Ramp and threshold currents, cascoded mirrors as in the channel
xpir pir vbm vdds vdds sg13_lv_pmos w=9u l=9u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xcir irsrc vpc pir vdds sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
vmir irsrc ir 0
xpth pth vbm vdds vdds sg13_lv_pmos w=9u l=9u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xcth ith vpc pth vdds sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
cwir ir 0 3f
cwth ith 0 3f

* Comparator tail line, sunk from the core's own diode
bnline vdds vbn i = 2.2u * v(unit)
xnline vbn vbn 0 0 sg13_lv_nmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xncmp icmp vbn 0 0 sg13_lv_nmos w=4.6u l=2u ng=2 as=1.56p ad=1.56p ps=9.88u pd=9.88u
cwcmp icmp 0 3f

* Quench gate and cascode gate, diode-connected as in the channel
bvq vddh vq i = 1u * v(unit)
xnvq vq vq 0 0 sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcvq vq 0 cap_cmim w=5u l=5u
bvcasc vddh vcasc i = 0.5u * v(unit)
xnca vcasc vcasc nca 0 sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xncb nca nca 0 0 sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcvcasc vcasc 0 cap_cmim w=7u l=7u

* Control pins through their source impedance
* The core starts in power-down and leaves it at 1 ns. The level shifters' latches are defined only by
* their cascoded pull-downs, which stay off until vcasc is up, so without the force the operating point
* could pick either state of each latch and often failed to converge.
vpdh pdh_src 0 pwl(0 {vddh} 1n {vddh} 1.1n 0)
rpdh pdh_src pdh 1k
vready ready_src 0 {vdd}
rready ready_src ready 1k
vgate gate_src 0 pwl(0 0 5n 0 5.1n {vdd})
rgate gate_src gate 1k

* Core with its output load
xcore anode gate ready pulse vdds vddh 0 pdh vq vcasc ir ith icmp spad_core
xload pulse_load pulse vdd 0 sg13g2_inv_1

* SPAD on the bench cathode, two isolated arrivals
.include spad_model.spice
vcathode cathode 0 {15 + vex}
xspad cathode anode arrival tag release fire afterpulse spad_model vbd=15 vex={vex}
varrival arrival 0 pwl(0 0 29.95n 0 30n 1 30.1n 1 30.15n 0 89.95n 0 90n 1 90.1n 1 90.15n 0)
vrelease release 0 0

.save v(vdd) v(vddh) v(cathode) v(anode) v(fire) v(xspad.excess) v(xcore.detb) v(ir) v(ith)
+ v(xcore.rch) v(xcore.xfront.rg) i(vmir)

.control
* The step limit keeps the truncation error control from striding across the comparator and logic
* edges, which it did with a 0.5 ns limit and moved single events by 0.2 ns. A 0.1 ns limit and
* events 60 ns apart gave 0.4 times the time points of a 50 ps limit and 100 ns, and dead times
* within 0.008 ns of them (scratch runs at tt).
tran 10p 125n 0 100p
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2
let back = (v(cathode)[0] - 15) * 0.1
let armed = (v(cathode)[0] - 15) * 0.5

* Time every step of the first event
* The comparator can trip before the ramp reaches VTH under mismatch, so the crossing is extrapolated
* from the ramp 60 mV and 30 mV below VTH, where the ramp is still straight.
let ramp = v(ir) - v(ith)
meas tran at_onset when v(fire)=0.5 rise=1 td=25n
meas tran at_det when v(xcore.detb)=$&half fall=1 td=25n
meas tran at_low when ramp=-0.06 rise=1 td=35n
meas tran at_near when ramp=-0.03 rise=1 td=35n
meas tran at_trip when v(xcore.rch)=$&half rise=1 td=35n
meas tran at_gate when v(xcore.xfront.rg)=$&halfh rise=1 td=35n
meas tran at_back when v(anode)=$&back fall=1 td=35n
meas tran at_armed when v(xspad.excess)=$&armed rise=1 td=35n
meas tran at_release when v(xcore.xfront.rg)=$&halfh fall=1 td=35n
let at_rest = at_back + 5n
meas tran anode_rest find v(anode) at=$&at_rest
let at_cross = 2 * at_near - at_low
let at_ramp = at_det + 1n
meas tran ir_ramp find i(vmir) at=$&at_ramp

* Time the second event
meas tran at_onset2 when v(fire)=0.5 rise=1 td=85n
meas tran at_back2 when v(anode)=$&back fall=1 td=95n

* Split the first event into its terms
* DET releases the ramp and the latched trip drives the RCH shifter, so no gate stands in either path
* and t_logic is zero by construction.
let t_det_ns = (at_det - at_onset) * 1e9
let t_logic_ns = 0
let t_h_ns = (at_cross - at_det) * 1e9
let t_cmp_ns = (at_trip - at_cross) * 1e9
let t_shift_ns = (at_gate - at_trip) * 1e9
let t_rch_ns = (at_back - at_gate) * 1e9
let t_arm_ns = (at_armed - at_onset) * 1e9
let dead_minus_arm_ns = (at_back - at_onset) * 1e9 - t_arm_ns
let ir_ramp_ua = ir_ramp * 1e6
let recharge_tail_ns = (at_release - at_back) * 1e9
let anode_rest_pct = anode_rest / (v(cathode)[0] - 15) * 100
print t_det_ns t_logic_ns t_h_ns t_cmp_ns t_shift_ns t_rch_ns t_arm_ns dead_minus_arm_ns ir_ramp_ua
print recharge_tail_ns anode_rest_pct

* Report every event
* The first event is printed once more under its own name, for the spread under mismatch.
let dead_time_ns = (at_back - at_onset) * 1e9
print dead_time_ns
let first_dead_time_ns = dead_time_ns
print first_dead_time_ns
let dead_time_ns = (at_back2 - at_onset2) * 1e9
print dead_time_ns
.endc
.end

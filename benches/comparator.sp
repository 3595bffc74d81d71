Hold-off comparator alone, on the channel's reference and bias
.option method=gear chgtol=1e-16 trtol=3 klu rshunt=1e12

* Supplies
* The switched rail comes through the supply switch's on-resistance with the channel's decoupling.
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
rswitch vdd vdds 100
xcdec vdds 0 cap_cmim w=36u l=36u
cwdds vdds 0 60f
vpdh pdh 0 0

* Reference and bias blocks of the channel
* The reference's settling-timer output t1 is set low, its awake value, as in the channel's decks.
xref vdds 0 vbp nloop nloop refok pdh reference
xbias vdds vddh 0 vbp ir ith icmp vcasc vq pdh bias
.ic v(xref.t1)=0

* Timer with its output load
vgate gate_src 0 pwl(0 0 10n 0 10.1n {vdd})
rgate gate_src gate 1k
vready ready_src 0 {vdd}
rready ready_src ready 1k
xtimer gate ready detb ir ith icmp vdds 0 en rch pulse holdoff_timer
xload pulse_load pulse vdd 0 sg13g2_inv_1
xshift rch_load rch vdd 0 sg13g2_inv_2

* DET as the discriminator gives it
* The first detection comes at 40 ns and ends 0.6 ns after the recharge request rises, as the anode's
* return ends it in the channel. A second detection comes 0.5 ns after the request falls again, so it
* finds a ramp and comparator that have just been re-armed, and ends the same way.
vstart start 0 pwl(0 0 39.9n 0 40n 1 40.2n 1 40.3n 0)

* Mark each rise of the recharge request, 0.6 ns late
brch rchlevel 0 v = 0.5 * (1 + tanh(max(-20, min(20, (v(rch) - 0.5 * {vdd}) / 0.02))))
trise rchlevel 0 rchcopy 0 z0=50 td=0.3n rel=0.99
rrise rchcopy 0 50
bedge edge 0 v = max(0, v(rchlevel) - v(rchcopy))
tend edge 0 ended 0 z0=50 td=0.6n rel=0.99
rend ended 0 50

* First detection, then the second 0.5 ns after the first recharge request falls
bfirst 0 first i = 1m * (min(1, max(v(start), v(first) * (1 - v(ended)))) - v(first))
cfirst first 0 10f
bseen1 0 seen1 i = 1m * (max(v(start), v(seen1)) - v(seen1))
cseen1 seen1 0 10f
bdone1 0 done1 i = 1m * (max(v(seen1) * v(ended), v(done1)) - v(done1))
cdone1 done1 0 10f
brchoff rchoff 0 v = v(done1) * (1 - v(rchlevel))
toff rchoff 0 rearmed 0 z0=50 td=0.5n rel=0.99
roff rearmed 0 50
bsecond 0 second i = 1m * (min(1, max(v(rearmed) * (1 - v(done2)), v(second) * (1 - v(ended)))) - v(second))
csecond second 0 10f
bseen2 0 seen2 i = 1m * (max(v(rearmed), v(seen2)) - v(seen2))
cseen2 seen2 0 10f
bdone2 0 done2 i = 1m * (max(v(seen2) * v(ended), v(done2)) - v(done2))
cdone2 done2 0 10f
rstate1 first 0 1g
rstate2 seen1 0 1g
rstate3 done1 0 1g
rstate4 second 0 1g
rstate5 seen2 0 1g
rstate6 done2 0 1g
bdet det_src 0 v = {vdd} * (1 - min(1, v(first) + v(second)))
rdet det_src detb 1k
cdet detb 0 5f

.save v(vdd) v(vdds) v(detb) v(ir) v(ith) v(rch) v(xtimer.cmp) v(icmp) v(xtimer.tail)

.control
tran 10p 120n 0 100p
let half = v(vdd)[0] / 2

* Time the first event
* The comparator can trip before the ramp reaches VTH under mismatch, so the crossing is extrapolated
* from the ramp 100 mV and 60 mV below VTH, where it is still straight.
let ramp = v(ir) - v(ith)
meas tran at_det when v(detb)=$&half fall=1 td=35n
meas tran at_low when ramp=-0.1 rise=1 td=35n
meas tran at_near when ramp=-0.06 rise=1 td=35n
let at_cross = (5 * at_near - 3 * at_low) / 2
meas tran at_trip when v(xtimer.cmp)=$&half rise=1 td=35n
meas tran at_rch when v(rch)=$&half rise=1 td=35n
meas tran at_idle when v(xtimer.cmp)=$&half fall=1 td=35n
meas tran at_rchoff when v(rch)=$&half fall=1 td=35n
meas tran vth find v(ith) at=$&at_low
let slope_mv_ns = 0.04 / (at_near - at_low) * 1e3 / 1e9
let t_h_ns = (at_cross - at_det) * 1e9
let t_cmp_ns = (at_trip - at_cross) * 1e9
let t_logic_ns = (at_rch - at_trip) * 1e9
let idle_ns = (at_idle - at_trip) * 1e9
let recharge_ns = (at_rchoff - at_rch) * 1e9
print vth slope_mv_ns t_h_ns t_cmp_ns t_logic_ns idle_ns recharge_ns

* Tail headroom at the crossing
meas tran tail_v find v(xtimer.tail) at=$&at_cross
let tail_vds_v = v(vdds)[0] - tail_v
print tail_v tail_vds_v

* Time the second event, right after re-arm
meas tran at_det2 when v(detb)=$&half fall=2 td=35n
meas tran at_low2 when ramp=-0.1 rise=2 td=35n
meas tran at_near2 when ramp=-0.06 rise=2 td=35n
let at_cross2 = (5 * at_near2 - 3 * at_low2) / 2
meas tran at_trip2 when v(xtimer.cmp)=$&half rise=2 td=35n
let rearm_ns = (at_det2 - at_rchoff) * 1e9
let t_h2_ns = (at_cross2 - at_det2) * 1e9
let t_cmp2_ns = (at_trip2 - at_cross2) * 1e9
print rearm_ns t_h2_ns t_cmp2_ns

* Report the trip errors of both events
let trip_error_ns = t_cmp_ns
print trip_error_ns
let trip_error_ns = t_cmp2_ns
print trip_error_ns
.endc
.end

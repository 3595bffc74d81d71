Dead-time jitter from noise
.include rig.spice
.include channel_ready.spice
.include awake.spice

* Linear solver
* KLU breaks .noise, so this deck returns to Sparse after the rig's options.
.option sparse

* Gate closed, no arrival
vgate gate_src 0 0
varrival arrival 0 0
vrelease release 0 0

* Comparator inputs
* Both series resistors start open (1 Tohm), so the first runs see the channel's own nets; at 1 ohm
* the inputs follow noiseless sources. bslope adds v(slope) volts per second from 0.5 ns.
vforce_ramp force_ramp ramp_offset dc 0 ac 1
bslope ramp_offset 0 v = v(slope) * max(time - 0.5n, 0)
vslope slope 0 dc 0
rforce_ramp force_ramp xchan.ir 1e12
vforce_threshold force_threshold 0 dc 0
rforce_threshold force_threshold xchan.ith 1e12

* Awake state for the operating points
* The .ic lines of awake_state.spice hold only a transient's operating point, and without them gmin
* and source stepping stalled at ss_cold and ff_hot. The same nets are pinned here through 1 MH coils,
* which carry no current when awake, pass under 0.1 pA in a 20 ns run and are open from 1 kHz up.
vawake_low awake_low 0 0
vawake_high awake_high 0 {vddh}
lawake_gon awake_low xchan.xcore.gon 1e6
lawake_gonb awake_high xchan.xcore.gonb 1e6
lawake_rchh awake_low xchan.xcore.rchh 1e6
lawake_rchhb awake_high xchan.xcore.rchhb 1e6
lawake_t1 awake_low xchan.xref.t1 1e6
lawake_copy_t1 awake_low xreference_ramp.t1 1e6

* Second stage on
* The comparator's second stage runs only during Hold, so its hold signal is held high through
* 100 ohm against the kit gate that drives it, which is outside the noise path. A coil, as above,
* carried the gate's current into the transient and stopped it at its first step. Through 1 kohm the
* gate pulled hold to 0.9 V, and once the sweep tripped the comparator the recharge request pulled it
* to mid-rail, where the sweep stopped at ff_hot.
vawake_hold awake_hold 0 {vdd}
rawake_hold awake_hold xchan.xcore.xtimer_hold 100

* Comparator branch hold
* The regenerative load has a hysteresis window, and an operating point inside it lands on the
* tripped branch. The hold pins o1 at its rising-branch level through a coil, so it carries no current
* at that point and is open from 1 kHz up.
vhold hold 0 dc 0
rhold hold hold_coil 1e12
lhold hold_coil xchan.xcore.xtimer_o1 1e6

* Bias chain copy for IR
* Its ir output sinks into a source at the middle of the ramp, and hsense reads that current at 1 V
* per uA. Its threshold and tail outputs go to ground.
xswitch_ramp vdd vddh 0 0 vdds_ramp pdh_ramp supply_switch
xreference_ramp vdds_ramp 0 vbp_ramp nloop_ramp nloop_ramp refok_ramp pdh_ramp reference
xbias_ramp vdds_ramp vddh 0 vbp_ramp ir_ramp 0 0 vcasc_ramp vq_ramp pdh_ramp bias
xdecouple_ramp vdds_ramp 0 cap_cmim w=36u l=36u
vsink_ramp ir_ramp 0 dc 0.2
hsense sense 0 vsink_ramp 1e6

.control
set num_threads=1

* Read the threshold and the temperature
op
let vth = v(xchan.ith)
let ramp_middle = vth / 2
let kelvin = @rforce_ramp[temp] + 273.15
set vth = "$&vth"
set ramp_middle = "$&ramp_middle"
set kelvin = "$&kelvin"

* Integrate the threshold noise
noise v(xchan.ith) vforce_ramp dec 20 1k 1g
let threshold_noise = onoise_total
set threshold_noise = "$&threshold_noise"

* Force the comparator inputs, ramp at its middle
alter vsink_ramp dc = $ramp_middle
alter vforce_threshold dc = $vth
alter rforce_threshold = 1
alter vforce_ramp dc = $ramp_middle
alter rforce_ramp = 1
op
let ramp_current = i(vsink_ramp)
set ramp_current = "$&ramp_current"

* Measure CH from the susceptance at 10 MHz
ac lin 1 10meg 10meg
let ramp_capacitance = -imag(i(vforce_ramp)) / (2 * pi * 1e7)
set ramp_capacitance = "$&ramp_capacitance"

* Integrate the IR noise onto CH over the ramp time
* Above 1/T the window's sine squared takes its mean of one half, which a log grid cannot follow;
* the weight alone must then integrate to T/2 within 1%.
noise v(sense) vforce_ramp dec 40 1k 1g
setplot previous
let ramp_time = $ramp_capacitance * $vth / $ramp_current
let f = frequency
let n = length(f)
let current_density = (onoise_spectrum / 1e6)^2
let below = f lt (1 / ramp_time)
let weight = below * (sin(pi * f * ramp_time) / (pi * f))^2 + (1 - below) / (2 * pi^2 * f^2)
let integrand = current_density * weight
let charge_variance = mean((integrand[1,n-1] + integrand[0,n-2]) * (f[1,n-1] - f[0,n-2])) * (n - 1) / 2
let weight_area = mean((weight[1,n-1] + weight[0,n-2]) * (f[1,n-1] - f[0,n-2])) * (n - 1) / 2
let weight_error = abs(weight_area / (ramp_time / 2) - 1)
let reset_variance = boltz * $kelvin / $ramp_capacitance
let ramp_noise = sqrt(charge_variance / $ramp_capacitance^2 + reset_variance)
let slope = $ramp_current / $ramp_capacitance
set ramp_time = "$&ramp_time"
set weight_error = "$&weight_error"
set ramp_noise = "$&ramp_noise"
set slope = "$&slope"

* Sweep the comparator up to its trip
* The hold level is the last sweep point at least 2 mV under the trip.
dc vforce_ramp $ramp_middle $vth 2m
let o1 = v(xchan.xcore.xtimer_o1)
let c1 = v(xchan.xcore.xtimer_c1)
let half = v(xchan.vdds)[0] / 2
let c1_start = c1[0]
meas dc trip when c1=$&half fall=1
let k = floor((trip - $ramp_middle) / 2m) - 1
let hold_level = v(force_ramp)[k]
let hold_o1 = o1[k]
let ramp_from = trip - 0.06
set c1_start = "$&c1_start"
set half = "$&half"
set trip = "$&trip"
set hold_level = "$&hold_level"
set hold_o1 = "$&hold_o1"
set ramp_from = "$&ramp_from"

* Hold the comparator there
* A stiff hold stalls gmin stepping, so it goes through 20 kohm.
alter vforce_ramp dc = $hold_level
alter vhold dc = $hold_o1
alter rhold = 20k
op
let hold_current = abs(i(vhold))
let c1_held = v(xchan.xcore.xtimer_c1)
set hold_current = "$&hold_current"
set c1_held = "$&c1_held"

* Find the comparator input noise
noise v(xchan.xcore.xtimer_o2, xchan.xcore.xtimer_o1) vforce_ramp dec 40 1k 1g
setplot previous
set comparator_plot = $curplot

* Time the decision on a ramp of the measured slope
* The decision time t_d runs from the ramp's pass through the DC trip to the fall of c1. The
* comparator averages its input over t_d, so its band ends at 1/(2 t_d), some five times under its
* gain-bandwidth.
alter rhold = 1e12
alter vforce_ramp dc = $ramp_from
alter vslope dc = $slope
let tran_stop = 0.5n + 0.06 / $slope + 12n
set tran_stop = "$&tran_stop"
tran 10p $tran_stop 0 50p
meas tran c1_begin find v(xchan.xcore.xtimer_c1) at=0.4n
meas tran at_trip when v(xchan.xcore.xtimer_c1)=$half fall=1
let decision_time = at_trip - 0.5n - ($trip - $ramp_from) / $slope
let comparator_band = 1 / (2 * decision_time)
set c1_begin = "$&c1_begin"
set decision_time = "$&decision_time"
set comparator_band = "$&comparator_band"

* Integrate the comparator input noise
setplot $comparator_plot
let f = frequency
let inside = f le $comparator_band
let m = mean(inside) * length(f) - 1
let integrand = inoise_spectrum^2
let comparator_variance = mean((integrand[1,m] + integrand[0,m-1]) * (f[1,m] - f[0,m-1])) * m / 2
let comparator_variance = comparator_variance + integrand[m] * ($comparator_band - f[m])
let comparator_noise = sqrt(comparator_variance)
set comparator_noise = "$&comparator_noise"

* Check the runs and report
* Bands: threshold 1 kHz to 1 GHz, ramp 1 kHz to 1 GHz under the window of T plus kT/CH,
* comparator 1 kHz to 1/(2 t_d).
let vth_noise_uv = $threshold_noise * 1e6
let ramp_noise_uv = $ramp_noise * 1e6
let cmp_noise_uv = $comparator_noise * 1e6
let slope_mv_per_ns = $slope * 1e-6
let ramp_time_ns = $ramp_time * 1e9
let cmp_band_mhz = $comparator_band * 1e-6
let dead_time_jitter_ps = sqrt(vth_noise_uv^2 + ramp_noise_uv^2 + cmp_noise_uv^2) / slope_mv_per_ns
let fine = ($c1_start gt $half) & ($c1_held gt $half) & ($c1_begin gt $half) & ($hold_current lt 1n)
let fine = fine & ($weight_error lt 0.01) & ($decision_time gt 0) & ($comparator_band lt 1g)
let fine = fine & (dead_time_jitter_ps gt 0) & (dead_time_jitter_ps lt 1e4)
if fine
  print vth_noise_uv ramp_noise_uv cmp_noise_uv slope_mv_per_ns ramp_time_ns cmp_band_mhz
  print dead_time_jitter_ps
else
  echo "Error: a jitter check failed"
  print c1_start c1_held c1_begin hold_current weight_error decision_time comparator_band
end
.endc
.end

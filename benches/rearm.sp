Re-arm during the recharge, started awake
.include rig.spice
.include untimed.spice
.include channel_ready.spice
.include awake.spice

.include arrival_timers.spice

* Gate open at 0.1 us, first arrivals at 0.2, 0.4 and 0.6 us
vgate gate_src 0 pwl(0 0 0.1u 0 0.1001u {vdd})
vfirst first 0 pwl(0 0 0.19995u 0 0.2u 1 0.2001u 1 0.20015u 0 0.39995u 0 0.4u 1 0.4001u 1 0.40015u 0
+ 0.59995u 0 0.6u 1 0.6001u 1 0.60015u 0)
vrelease release 0 0

* Second arrivals at 55, 75 and 95% of excess bias
* The level marks a window in each recharge, and the second arrival is made as the junction first
* passes that share of the excess bias inside it.
vlevel level 0 pwl(0 0 0.21u 0 0.2101u 0.55 0.24u 0.55 0.2401u 0 0.41u 0 0.4101u 0.75 0.44u 0.75
+ 0.4401u 0 0.61u 0 0.6101u 0.95 0.64u 0.95 0.6401u 0)
bopen open 0 v = 0.5 * (1 + tanh(max(-20, min(20, (v(level) - 0.1) / 0.01))))
bpass pass 0 v = 0.5 * (1 + tanh(max(-20, min(20, (v(xspad.excess) - v(level) * {vex}) / 0.01)))) * v(open)

* One second arrival a window
* The arrival that an avalanche starts pulls the junction back under the level, so the arrival is
* latched from the first crossing (arrival_timers.spice); taken straight from the crossing it settled
* half-way (0.49 V) and never fired the SPAD in the 75 and 95% windows.
xsecond pass open second latched_arrival

* Third arrivals 3 ns after the dead-time end of the hold-off that the second one started
* Each late window opens 35 ns after its first arrival, once the second arrival has fired (20 to
* 30 ns after the first over the corners) and while its hold-off still holds the anode high, so the
* third follows the anode back.
vlate late 0 pwl(0 0 0.235u 0 0.2351u 1 0.29u 1 0.2901u 0 0.435u 0 0.4351u 1 0.49u 1 0.4901u 0
+ 0.635u 0 0.6351u 1 0.69u 1 0.6901u 0)
bbelow below 0 v = 0.5 * (1 + tanh(max(-20, min(20, (0.1 * {vex} - v(anode)) / 0.01))))
xthird below late third delayed_arrival delay=3n

* All arrivals
barrival arrival 0 v = v(first) + v(second) + v(third)

.save v(vdd) v(pulse) v(anode) v(fire) v(afterpulse) v(ready) v(second) v(third)

.control
tran 0.1n 0.72u 0 0.5n

* Find the arrivals that were made
meas tran at_second1 when v(second)=0.5 rise=1 td=0.21u
meas tran at_second2 when v(second)=0.5 rise=1 td=0.41u
meas tran at_second3 when v(second)=0.5 rise=1 td=0.61u
meas tran at_third1 when v(third)=0.5 rise=1 td=0.235u
meas tran at_third2 when v(third)=0.5 rise=1 td=0.435u
meas tran at_third3 when v(third)=0.5 rise=1 td=0.635u

* Write the record for the count judge
echo "# rearm record, written by the rearm deck from the arrivals it made" > rearm.record.txt
echo "record rearm seed none" >> rearm.record.txt
echo "gate close 0" >> rearm.record.txt
echo "gate open 1e-07" >> rearm.record.txt
echo "arrival 2e-07 photon" >> rearm.record.txt
echo "arrival $&at_second1 photon" >> rearm.record.txt
echo "arrival $&at_third1 photon" >> rearm.record.txt
echo "arrival 4e-07 photon" >> rearm.record.txt
echo "arrival $&at_second2 photon" >> rearm.record.txt
echo "arrival $&at_third2 photon" >> rearm.record.txt
echo "arrival 6e-07 photon" >> rearm.record.txt
echo "arrival $&at_second3 photon" >> rearm.record.txt
echo "arrival $&at_third3 photon" >> rearm.record.txt

* Waveform for the count judge
set wr_singlescale
set wr_vecnames
wrdata rearm.dat v(pulse) v(anode) v(fire) v(afterpulse) v(ready)
.endc
.end

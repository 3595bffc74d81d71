Reference loop gain at the NMOS gate node

* Supplies, awake
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vpd pdsrc 0 0
rpd pdsrc pd 1k
xswitch vdd vddh 0 pd vdds pdh supply_switch
rrail vdds 0 24k

* Reference with its loop brought out
* The loop is broken at the gates of the degenerated branch (ngate), which draw no DC current, so
* driving ngate from a source loads nothing and the unloaded return at nfb is the true return ratio.
* nfb keeps its own load, the diode xm1, on the far side of the break.
xref vdds 0 vbp ngate nfb refok pdh reference
xload refokb refok vdds 0 sg13g2_inv_1
rclose nfb ngate 1m
vdrive drive 0 0
ropen drive ngate 1e15

* Bias as the load on vbp
xbias vdds vddh 0 vbp ir ith icmp vcasc vq pdh bias
rir ir 0 150k
rith ith 0 150k
ricmp icmp 0 200k

.nodeset v(nfb)=0.25 v(ngate)=0.25 v(vbp)={vdd-0.55}

.control
set num_threads=1

* Find the operating point
op
let vop = v(nfb)
let vlow = vop - 1m
let vhigh = vop + 1m
let running = v(refok)/v(vdds)
set vlow = $&vlow
set vhigh = $&vhigh
set running = $&running
echo "ngate_op_v = $&vop"

* Open the loop, drive ngate
alter rclose = 1e15
alter ropen = 1m
alter vdrive dc = $vlow
op
let flow = v(nfb)
set flow = $&flow
alter vdrive dc = $vhigh
op

* Print the return ratio
* Print it only if the closed loop had the reference running, because the loop has a second, dead
* operating point that the start-up removes only while it works.
let gain = (v(nfb) - $flow)/($vhigh - $vlow)
if $running > 0.9
  echo "loop_gain = $&gain"
else
  echo "the closed loop settled with refok low"
end
.endc

.end

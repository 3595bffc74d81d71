* SPAD bench model

.subckt spad_model cathode anode arrival tag release fire afterpulse params: vbd=15 vex=2.25 ilatch=100u

* Junction and series resistance
cjunction cathode junction 0.5p
rseries junction anode 500

* Avalanche branch
* Once the state passes one half the junction discharges toward vbd through 20 ohm, and the current
* then flows out through the 500 ohm series resistance. Conducting only past the half-way point makes
* every trigger either fire in full or leave the junction alone.
bexcess excess 0 v = v(cathode, junction) - vbd
bavalanche cathode junction i = v(on) * max(v(excess), 0) / 20
bcurrent current 0 v = v(on) * max(v(excess), 0) / 20

* Smooth conditions
* Every condition is a clamped tanh step, because hard switches in these sources stalled the
* transient of the whole channel at unrelated switching events.
barmed armed 0 v = 0.5 * (1 + tanh(max(-20, min(20, (v(excess) - 0.5 * vex) / 0.02))))
bhit hit 0 v = 0.5 * (1 + tanh(max(-20, min(20, (v(arrival) - 0.5) / 0.05))))
btagged tagged 0 v = 0.5 * (1 + tanh(max(-20, min(20, (v(arrival) - 1.5) / 0.05))))
bfreed freed 0 v = 0.5 * (1 + tanh(max(-20, min(20, (v(release) - 0.5) / 0.05))))
bholding holding 0 v = 0.5 * (1 + tanh(max(-20, min(20, (v(current) - ilatch) / (0.1 * ilatch)))))
bon on 0 v = 0.5 * (1 + tanh(max(-20, min(20, (v(state) - 0.5) / 0.05))))
btrapped trapped 0 v = 0.5 * (1 + tanh(max(-20, min(20, (v(trap) - 0.5) / 0.05))))
bcaused caused_on 0 v = 0.5 * (1 + tanh(max(-20, min(20, (v(caused) - 0.5) / 0.05))))

* Avalanche state
* An arrival fires only when it finds more than half of the set excess bias, and an avalanche holds
* itself while its current is above the latching current.
bset set 0 v = max(v(hit) * v(armed), v(freed) * v(trapped) * v(armed))
bstate 0 state i = 1m * (max(v(set), v(on) * v(holding)) - v(state))
cstate state 0 10f
rstate state 0 1g

* Trapped carrier
* A tagged arrival (2 V) that fires traps a carrier, and a release pulse frees it: it fires the SPAD
* when the junction is armed, and is lost otherwise.
btrap 0 trap i = 1m * (max(v(tagged) * v(on), v(trapped) * (1 - v(freed) * max(v(on), 1 - v(armed)))) - v(trap))
ctrap trap 0 10f
rtrap trap 0 1g

* Afterpulse mark, held for the avalanche that the release started
bafter 0 caused i = 1m * (max(v(freed) * v(trapped) * v(armed), v(caused_on) * v(on)) - v(caused))
ccaused caused 0 10f
rcaused caused 0 1g

* Marks
bfire fire 0 v = v(state)
bafterpulse afterpulse 0 v = v(caused)
btag tag 0 v = v(trap)
.ends spad_model

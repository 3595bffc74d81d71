* Awake state of the level shifters and the reference's flag

* With PD low the shifters' latches are set only through cascodes whose gate (vcasc, 0.5 uA into two
* diodes) collapses under the large gmin of the operating point's continuation, which leaves them free
* to flip; without this setting 13 of 46 tt points of the deadtime deck failed to converge. Both
* shifters' outputs are low with the gate closed and no recharge. .nodeset has no effect, because
* the operating point always goes through gmin stepping, which drops nodesets.
.ic v(xchan.xcore.gon)=0 v(xchan.xcore.gonb)={vddh} v(xchan.xcore.rchh)=0 v(xchan.xcore.rchhb)={vddh}

* The reference's settling-timer node tm is charged only by a half-unit current, so the same gmin
* drags it below the threshold of t1's inverter; refok then falls and turns the start-up on again,
* a fold that stalled gmin stepping at 6.1e-7 S in one mismatch sample at tt. Awake, t1 is low.
.ic v(xchan.xref.t1)=0

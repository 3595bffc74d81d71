* Awake state of the level shifters

* With PD low the shifters' latches are set only through cascodes whose gate (vcasc, 0.5 uA into two
* diodes) collapses under the large gmin of the operating point's continuation, which leaves them free
* to flip; without this setting 13 of 46 tt points of the deadtime deck failed to converge. Both
* shifters' outputs are low with the gate closed and no recharge. .nodeset has no effect, because
* the operating point always goes through gmin stepping, which drops nodesets.
.ic v(xchan.xcore.gon)=0 v(xchan.xcore.gonb)={vddh} v(xchan.xcore.rchh)=0 v(xchan.xcore.rchhb)={vddh}

* Awake state of the sequencer

* The sequencer's flops are bistable at the awake operating point, so .ic sets them to their state
* after READY: synchroniser and READY high, the counter at zero after its roll-over, stop high. The
* other eight hold in their slave latches, with the gated clock low. The stop flop is clocked
* through an inverter, so it holds in its master latch, whose node net6 is low when stop is high.
.ic v(xchan.xseq.xsync_0.net5)={vdd} v(xchan.xseq.xsync_1.net5)={vdd} v(xchan.xseq.xready.net5)={vdd}
.ic v(xchan.xseq.xcount_0.net5)=0 v(xchan.xseq.xcount_1.net5)=0 v(xchan.xseq.xcount_2.net5)=0
.ic v(xchan.xseq.xcount_3.net5)=0 v(xchan.xseq.xcount_4.net5)=0
.ic v(xchan.xseq.xstop.net6)=0

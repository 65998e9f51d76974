* LATCH STATES
* Flip-flop with D high, CLK low and Q high, level shifter with the sink on SUM.
.ic v(xdut.xff.net5)={vddd} v(xdut.xff.net1)=0 v(xdut.xff.net2)=0
.ic v(xdut.xff.net6)=0 v(xdut.xff.net4)={vddd}
.ic v(xdut.xcore.xswitch_pair.shifta)=0 v(xdut.xcore.xswitch_pair.shiftb)={vdd}

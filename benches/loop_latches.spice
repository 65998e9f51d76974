* LATCH STATES
* Flip-flop with D high, CLK low and Q high, level shifter with the sink on SUM. The macro's
* extraction is flat, so a cell's inner net is named as x1_n.
.ic v(xdut.xchannel.xff_net5)={vddd} v(xdut.xchannel.xff_net1)=0 v(xdut.xchannel.xff_net2)=0
.ic v(xdut.xchannel.xff_net6)=0 v(xdut.xchannel.xff_net4)={vddd}
.ic v(xdut.xchannel.xswitch_pair_shifta)=0 v(xdut.xchannel.xswitch_pair_shiftb)={vdd}

* SUM EQUILIBRIUM
* A copy of the integrator in unity-gain DC feedback, on a supply of its own, finds SUM's
* operating point, so the 5 nF electrode does not charge by the OTA offset in the first window.
vcopy vdda_copy 0 {vdd}
icopy iota_copy 0 0.5u
xcopy vdda_copy 0 iota_copy vint sum_copy sum_copy sum_copy integrator

* INITIAL STATE
* OUT starts 0.25 V below VINT, so the comparator and every latch start with D high.
.ic v(xdut.out)={vint-0.25} v(xdut.sum)={sum0}
.ic v(xdut.xff.net5)={vddd} v(xdut.xff.net1)=0 v(xdut.xff.net2)=0
.ic v(xdut.xff.net6)=0 v(xdut.xff.net4)={vddd}
.ic v(xdut.xcore.xswitch_pair.shifta)=0 v(xdut.xcore.xswitch_pair.shiftb)={vdd}

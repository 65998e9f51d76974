ostium iref bench: I+ and I- into SUM held at VINT, imbalance and gain

.param vdd=3.3 vddd=1.2
.param vint=1.5
.param dlevel=0
* The VINT port sits this far above SUM, so the open-loop OTA rests at one rail in both states.
.param vint_lift=0.1

.include ../blocks/bias_shared.spice
.include ../blocks/channel.spice
.include ../blocks/bias.spice
.include ../blocks/riso.spice
.include ../blocks/integrator.spice
.include ../blocks/iref_n.spice
.include ../blocks/iref_p.spice
.include ../blocks/switch_pair.spice
.include ../blocks/comparator.spice
.include sg13g2_stdcell.spice

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 1u
vint vint 0 {vint+vint_lift}

* DECISION
* The ideal source on D overrides the flip-flop's output, whose slave latch lands where the operating
* point puts it. OUT and FB sit 0.25 V on the side of VINT where the comparator agrees with D.
vdecision d 0 {dlevel*vddd}
vout out 0 {vint+vint_lift+0.25-0.5*dlevel}
vclk clk 0 0

* SUMMING NODE
* SUM is held at the electrode potential through its inner net, where the integrator holds it in the
* loop. WE is left open, so R_ISO carries no current and every reference current flows in vsum.
vsum sumforce 0 {vint}
rsum sumforce xdut.sum 1k

* DEVICE UNDER TEST
xbias_shared vdda 0 ibias gb gpb vcp bias_shared
xdut vdda vddd 0 gb gpb vcp ibias vint we clk d out out channel

* STARTING GUESSES
* Newton needs them on the nanoampere gate lines, and the level shifter latch follows D through alterparam and reset.
.nodeset v(ibias)=1.85 v(gb)=0.85 v(gpb)={vdd-0.95} v(vcp)={vdd-2} v(xdut.ifeed)=1.3 v(xdut.gp)={vdd-1.3}
.nodeset v(xdut.xswitch_pair_shifta)={vdd*(1-dlevel)} v(xdut.xswitch_pair_shiftb)={vdd*dlevel}
.nodeset v(xdut.xswitch_pair_dhigh)={vdd*dlevel} v(xdut.xswitch_pair_dlow)={vdd*(1-dlevel)}

.option method=gear reltol=1e-4 gmin=1e-15

.control
set num_threads=1
save vdda#branch vsum#branch

* D LOW, SOURCE ON SUM
op
let value = 1e9*vsum#branch
set iplus = "$&value"
let value = -1e6*vdda#branch
set supply_low = "$&value"

* D HIGH, SINK ON SUM
alterparam dlevel=1
reset
op
let iplus_na = $iplus
let iminus_na = -1e9*vsum#branch
let imbalance_na = iplus_na - iminus_na
let gain_error_pct = 100*((iplus_na + iminus_na)/2 - 125)/125
let supply_ua = ($supply_low - 1e6*vdda#branch)/2
print iplus_na iminus_na imbalance_na gain_error_pct supply_ua
.endc
.end

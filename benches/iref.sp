ostium iref bench: I+ and I- into SUM held at VINT, imbalance and gain

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.param vint=1.5
.param dlevel=0

.include ../blocks/bias_shared.spice
.include ../blocks/bias.spice
.include ../blocks/iref_n.spice
.include ../blocks/iref_p.spice
.include ../blocks/switch_pair.spice

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 1u

* LOADS AT IOTA AND ICMP
* PMOS diodes like the integrator's and comparator's bias inputs
xiotaload iota iota vdda vdda sg13_hv_pmos w=10u l=4u ng=10
xicmpload icmp icmp vdda vdda sg13_hv_pmos w=5u l=4u ng=5

* DECISION AND SUMMING NODE
* SUM is held at the electrode potential VINT, where the integrator holds it in the loop.
vdecision decision 0 {dlevel*vddd}
rdecision decision d 1k
* STARTING GUESSES
* Newton needs them on the nanoampere gate lines, and the level shifter latch follows D through alterparam and reset.
.nodeset v(ibias)=1.85 v(gb)=0.85 v(gpb)={vdd-0.95} v(vcp)={vdd-2} v(feed)=1.3 v(second)={vdd-1.3}
.nodeset v(xswitch.shifta)={vdd*(1-dlevel)} v(xswitch.shiftb)={vdd*dlevel} v(xswitch.dhigh)={vdd*dlevel} v(xswitch.dlow)={vdd*(1-dlevel)}
vsum sumforce 0 {vint}
rsum sumforce sum 1k

* DEVICE UNDER TEST
xbias_shared vdda 0 ibias gb gpb vcp bias_shared
xbias vdda 0 ibias gb gpb vcp iota icmp feed bias
xirefn 0 ibias feed sink second iref_n
xirefp vdda second source iref_p
xswitch vdda vddd 0 d sum sink source ibias vcp switch_pair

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

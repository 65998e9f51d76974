ostium headroom bench: vds - vdsat of the devices that bound the electrode potential range
.param vdd=3.3 vddd=1.2
.param vint=1.5

.include ../blocks/bias_shared.spice
.include ../blocks/bias.spice
.include ../blocks/integrator.spice
.include ../blocks/comparator.spice
.include ../blocks/iref_n.spice
.include ../blocks/iref_p.spice
.include ../blocks/switch_pair.spice

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 1u
vint vint 0 {vint}
vsum sum 0 {vint}

* BIAS
* One shared reference and two channel bias copies, so every integrator, comparator and
* reference chain below takes its current from a bias output as in the core.
xbias_shared vdda 0 ibias gb gpb vcp bias_shared
xbiasa vdda 0 ibias gb gpb vcp iota_low icmp_high feed_high bias
xbiasb vdda 0 ibias gb gpb vcp iota_mid icmp_balance feed_low bias

* INTEGRATOR
* The low copy holds OUT 0.6 V below SUM through a DC level shift, where the output cascode
* xmcascr runs out first. The mid copy has OUT on SUM and gives the tail.
vshiftlow sum_low out_low 0.6
xintlow vdda 0 iota_low vint sum_low out_low out_low integrator
xintmid vdda 0 iota_mid vint sum_mid sum_mid sum_mid integrator

* COMPARATOR
* INN 0.5 V above INP leaves the whole tail current in the INP device, and the balance copy
* has INN on INP.
vinnhigh inn_high 0 {vint+0.5}
xcmphigh vdda vddd 0 vint inn_high icmp_high cmp_high comparator
xcmpbalance vdda vddd 0 vint vint icmp_balance cmp_balance comparator

* REFERENCE CHAINS ON SUM
* The high chain has D high, its sink on SUM, and the low chain has D low, its source on SUM.
vdhigh d_high 0 {vddd}
vdlow d_low 0 0
xirefnhigh 0 ibias feed_high sink_high second_high iref_n
xirefphigh vdda second_high source_high iref_p
xswitchhigh vdda vddd 0 d_high sum sink_high source_high ibias vcp switch_pair
xirefnlow 0 ibias feed_low sink_low second_low iref_n
xirefplow vdda second_low source_low iref_p
xswitchlow vdda vddd 0 d_low sum sink_low source_low ibias vcp switch_pair

* STARTING GUESSES
* The nanoampere gate lines and the level shifter latches, as in the iref bench.
.nodeset v(ibias)=1.85 v(gb)=0.85 v(gpb)={vdd-0.95} v(vcp)={vdd-2}
.nodeset v(feed_high)=1.3 v(second_high)={vdd-1.3} v(feed_low)=1.3 v(second_low)={vdd-1.3}
.nodeset v(xswitchhigh.shifta)=0 v(xswitchhigh.shiftb)={vdd} v(xswitchhigh.dhigh)={vdd} v(xswitchhigh.dlow)=0
.nodeset v(xswitchlow.shifta)={vdd} v(xswitchlow.shiftb)=0 v(xswitchlow.dhigh)=0 v(xswitchlow.dlow)={vdd}

* Without the ota bench's gmin the operating point failed every gmin and source step at ss_cold
* and VINT = 1.7 V, and the transient op that followed left the copies in another state.
.option gmin=1e-15
.option method=gear reltol=1e-4

.control
set num_threads=1
op

* VDS - VDSAT
let cascr_margin_v = @n.xintlow.xmcascr.nsg13_hv_nmos[vsat]
let sink_cascode_margin_v = @n.xswitchhigh.xsinkcascode.nsg13_hv_nmos[vsat]
let cmp_tail_margin_v = @n.xcmphigh.xmtail.nsg13_hv_pmos[vsat]
let cmp_tail_balance_margin_v = @n.xcmpbalance.xmtail.nsg13_hv_pmos[vsat]
let source_cascode_margin_v = @n.xswitchlow.xsourcecascode.nsg13_hv_pmos[vsat]
let ota_tail_margin_v = @n.xintmid.xmtail.nsg13_hv_pmos[vsat]
let sink1_margin_v = @n.xirefnhigh.xsink1.nsg13_hv_nmos[vsat]
let source1_margin_v = @n.xirefplow.xsource1.nsg13_hv_pmos[vsat]
print cascr_margin_v sink_cascode_margin_v cmp_tail_margin_v cmp_tail_balance_margin_v
print source_cascode_margin_v ota_tail_margin_v sink1_margin_v source1_margin_v

* NODES
let vcn_v = v(ibias)
let vcp_v = v(vcp)
let sink_v = v(sink_high)
let source_v = v(source_low)
let foldr_v = v(xintlow.foldr)
let ota_vcn_v = v(xintmid.vcn)
let ota_tail_v = v(xintmid.tail)
let cmp_tail_v = v(xcmpbalance.tail)
print vcn_v vcp_v sink_v source_v foldr_v ota_vcn_v ota_tail_v cmp_tail_v
.endc
.end

ostium pulse bench: net charge per steered pulse into SUM held at VINT

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2
.param vint=1.5
.param dstart=0
.param background={dstart*vddd} pulse={(1-dstart)*vddd}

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
xiotaload iota iota vdda vdda sg13_hv_pmos w=10u l=4u ng=10
xicmpload icmp icmp vdda vdda sg13_hv_pmos w=5u l=4u ng=5

* DECISION PULSES OF 1, 2, 5 AND 8 CYCLES
* A warm-up pulse comes first, and every measured pulse follows 16 us of rest, as in the loop.
vdecision decision 0 pwl(0 {background} 8u {background} 8.002u {pulse} 12u {pulse} 12.002u {background}
+ 28u {background} 28.002u {pulse} 32u {pulse} 32.002u {background}
+ 48u {background} 48.002u {pulse} 56u {pulse} 56.002u {background}
+ 72u {background} 72.002u {pulse} 92u {pulse} 92.002u {background}
+ 108u {background} 108.002u {pulse} 140u {pulse} 140.002u {background})
rdecision decision d 1k
xcdecision d 0 cparasitic c=5f

* SUMMING NODE
* Held at the electrode potential VINT, where the integrator holds it in the loop.
vsum sumforce 0 {vint}
rsum sumforce sum 1k

* DEVICE UNDER TEST
xbias_shared vdda 0 ibias gb gpb vcp bias_shared
xbias vdda 0 ibias gb gpb vcp iota icmp feed bias
xirefn 0 ibias feed sink second iref_n
xirefp vdda second source iref_p
xswitch vdda vddd 0 d sum sink source ibias vcp switch_pair

* STARTING GUESSES
.nodeset v(ibias)=1.85 v(gb)=0.85 v(gpb)={vdd-0.95} v(vcp)={vdd-2} v(feed)=1.3 v(second)={vdd-1.3}
.nodeset v(xswitch.shifta)={vdd*(1-dstart)} v(xswitch.shiftb)={vdd*dstart} v(xswitch.dhigh)={vdd*dstart} v(xswitch.dlow)={vdd*(1-dstart)}

.option method=gear reltol=1e-4

.control
set num_threads=1
save vsum#branch vdda#branch d vddd xswitch.dhigh

* SOURCE AND SINK AT DC
op
let value = 1e9*vsum#branch
set iplus = "$&value"
let value = -1e9*vdda#branch
set supplylow = "$&value"
alterparam dstart=1
reset
op
let value = -1e9*vsum#branch
set iminus = "$&value"
let value = -1e9*vdda#branch
set supplyhigh = "$&value"

* SINK PULSES ON A LOW DECISION
alterparam dstart=0
reset
tran 10n 156u
meas tran charge1 integ vsum#branch from=27u to=47u
meas tran charge2 integ vsum#branch from=47u to=71u
meas tran charge5 integ vsum#branch from=71u to=107u
meas tran charge8 integ vsum#branch from=107u to=155u
let iplus = $iplus*1e-9
let iminus = $iminus*1e-9
let sink1 = 1e15*(charge1 - iplus*16u + iminus*4u)
let sink2 = 1e15*(charge2 - iplus*16u + iminus*8u)
let sink5 = 1e15*(charge5 - iplus*16u + iminus*20u)
let sink8 = 1e15*(charge8 - iplus*16u + iminus*32u)
set sink1 = "$&sink1"
set sink2 = "$&sink2"
set sink5 = "$&sink5"
set sink8 = "$&sink8"

* LEVEL SHIFTER DELAY AND SWITCHING CHARGE
let halfd = v(vddd)[0]/2
meas tran supplycharge integ vdda#branch from=27u to=155u
meas tran drise when v(d)=$&halfd rise=1
meas tran dfall when v(d)=$&halfd fall=1
let halfa = vecmax(v(xswitch.dhigh))/2
meas tran hrise when v(xswitch.dhigh)=$&halfa rise=1
meas tran hfall when v(xswitch.dhigh)=$&halfa fall=1
let value = 1e9*(hrise - drise)
set delayrise = "$&value"
let value = 1e9*(hfall - dfall)
set delayfall = "$&value"
let value = 1e9*(-supplycharge - $supplylow*1e-9*64u - $supplyhigh*1e-9*64u)/8*62.5k
set switching = "$&value"

* SOURCE PULSES ON A HIGH DECISION
alterparam dstart=1
reset
tran 10n 156u
meas tran charge1 integ vsum#branch from=27u to=47u
meas tran charge2 integ vsum#branch from=47u to=71u
meas tran charge5 integ vsum#branch from=71u to=107u
meas tran charge8 integ vsum#branch from=107u to=155u
let iplus = $iplus*1e-9
let iminus = $iminus*1e-9
let charge_err_fc_source_1 = 1e15*(charge1 + iminus*16u - iplus*4u)
let charge_err_fc_source_2 = 1e15*(charge2 + iminus*16u - iplus*8u)
let charge_err_fc_source_5 = 1e15*(charge5 + iminus*16u - iplus*20u)
let charge_err_fc_source_8 = 1e15*(charge8 + iminus*16u - iplus*32u)
let charge_err_fc_sink_1 = $sink1
let charge_err_fc_sink_2 = $sink2
let charge_err_fc_sink_5 = $sink5
let charge_err_fc_sink_8 = $sink8
let shifter_delay_rise_ns = $delayrise
let shifter_delay_fall_ns = $delayfall
let switching_supply_na = $switching

* WORST MAGNITUDE
let charge_err_fc = abs(charge_err_fc_sink_1)
foreach name charge_err_fc_sink_2 charge_err_fc_sink_5 charge_err_fc_sink_8 charge_err_fc_source_1 charge_err_fc_source_2 charge_err_fc_source_5 charge_err_fc_source_8
  if abs($name) gt charge_err_fc
    let charge_err_fc = abs($name)
  end
end
print charge_err_fc_sink_1 charge_err_fc_sink_2 charge_err_fc_sink_5 charge_err_fc_sink_8
print charge_err_fc_source_1 charge_err_fc_source_2 charge_err_fc_source_5 charge_err_fc_source_8
print charge_err_fc
print shifter_delay_rise_ns shifter_delay_fall_ns switching_supply_na
.endc
.end

ostium model bench: R_ISO, capacitance at OUT, OTA curvature, OUT's swing limits, comparator delay on a ramp and steering delay
.include ../../blocks/riso.spice
.include ../../blocks/integrator.spice
.include ../../blocks/comparator.spice
.include ../../blocks/bias_shared.spice
.include ../../blocks/bias.spice
.include ../../blocks/iref_n.spice
.include ../../blocks/iref_p.spice
.include ../../blocks/switch_pair.spice
.include sg13g2_stdcell.spice
.param vdd=3.3 vddd=1.2 vint=1.5

* R_ISO
* 10 mV across it, the drop of 100 nA
vwe we 0 {vint+0.01}
vsumr sum_r 0 {vint}
xriso we sum_r 0 riso

* INTEGRATOR
* SUM and OUT each sit on a source at VINT, with FB on OUT as in the core. An AC drive on OUT or
* SUM returns the capacitance between the driven node and the rest in the current of vsum or vout.
vdda vdda 0 {vdd}
vint vint 0 {vint}
iota iota 0 0.5u
vsum sum 0 dc {vint} ac 0
vout out 0 dc {vint} ac 0
xint vdda 0 iota vint sum out out integrator

* LOAD AT OUT
* The comparator and OUT's and FB's wire loads, as the core places them. The comparator is fed as
* in the cmp bench.
vddd vddd 0 {vddd}
isink icmp 0 250n
xcmp vdda vddd 0 vint out icmp cmp comparator
xcwout out 0 cparasitic c=10f $ stands for the core's xcwout
xcwfb out 0 cparasitic c=5f $ stands for the core's xcwfb, FB is joined to OUT

* SWING LIMITS
* A second integrator has SUM overdriven 50 mV from VINT, as an input beyond the references drives
* it, and OUT free into the same load, so OUT rests at the limit of its swing.
vsumover sum_over 0 {vint+0.05}
iotaover iota_over 0 0.5u
xover vdda 0 iota_over vint sum_over out_over out_over integrator
isinkover icmp_over 0 250n
xcmpover vdda vddd 0 vint out_over icmp_over cmp_over comparator
xcwoutover out_over 0 cparasitic c=10f
xcwfbover out_over 0 cparasitic c=5f

* COMPARATOR ON A RAMP
* A second comparator sees OUT's ramp at zero input, Iref over Cint less the fifth that flows
* through R_ISO, 40 mV/us, up through one trip point and down through the other. Then it sees the
* cmp bench's 2 mV/us across the same trip points, which the model takes as its static ones. INN
* sits behind the cmp bench's 30 kOhm and 2.5 pF, so OUT - VINT is taken at INN itself.
vramp ramp_source 0 pwl(0 {vint-0.25} 5u {vint-0.25} 17.5u {vint+0.25} 22.5u {vint+0.25} 35u {vint-0.25}
+ 40u {vint-0.25} 71u {vint+0.06} 121u {vint+0.16} 130u {vint+0.25} 135u {vint+0.25} 166u {vint-0.06} 216u {vint-0.16})
rramp ramp_source ramp_inn 30k
cramp ramp_inn 0 2.5p
isinkramp icmp_ramp 0 250n
xramp vdda vddd 0 vint ramp_inn icmp_ramp cmp_ramp comparator
xcwcmp cmp_ramp 0 cparasitic c=5f $ the flip-flop's D input and the core's xcwcmp

* STEERING FROM THE CLOCK EDGE
* The decision flip-flop, the references and the switch_pair with the core's wire loads steer the
* current into SUM held at VINT, as in the pulse bench. The clock has the loop bench's edges and
* source resistance but only two rising edges, clear of the ramps' crossings. The flip-flop starts
* with Q high, as in the loop bench, so Q falls at the edge at 41 us and rises at the edge at 217 us,
* each after a long pulse, which the pulse bench's charges take as their reference.
ibias vdda ibias 1u
xiotaload iota_steer iota_steer vdda vdda sg13_hv_pmos w=10u l=4u ng=10
xicmpload icmp_steer icmp_steer vdda vdda sg13_hv_pmos w=5u l=4u ng=5
xbias_shared vdda 0 ibias gb gpb vcp bias_shared
xbias vdda 0 ibias gb gpb vcp iota_steer icmp_steer feed bias
xirefn 0 ibias feed sink gp iref_n
xirefp vdda gp source iref_p
xswitch vdda vddd 0 dq sum_steer sink source ibias vcp switch_pair
vsumsteer sum_force 0 {vint}
rsumsteer sum_force sum_steer 1k
vclk clk_source 0 pwl(0 0 41u 0 41.005u {vddd} 43u {vddd} 43.005u 0 217u 0 217.005u {vddd} 219u {vddd} 219.005u 0)
rclk clk_source clk 200
vcmpsteer cmp_steer 0 pwl(0 0 100u 0 100.002u {vddd})
xff dq clk cmp_steer vddd vddd 0 sg13g2_dfrbpq_1
xload dcount dq vddd 0 sg13g2_inv_1 $ the counter's input, as in the loop bench
xcwdq dq 0 cparasitic c=5f
xcwsink sink 0 cparasitic c=8f
xcwsource source 0 cparasitic c=8f
xcwgp gp 0 cparasitic c=8f
xcwfeed feed 0 cparasitic c=8f
.nodeset v(ibias)=1.85 v(gb)=0.85 v(gpb)={vdd-0.95} v(vcp)={vdd-2} v(feed)=1.3 v(gp)={vdd-1.3}
.ic v(xff.net5)={vddd} v(xff.net1)=0 v(xff.net2)=0 v(xff.net6)=0 v(xff.net4)={vddd}
.ic v(xswitch.shifta)=0 v(xswitch.shiftb)={vdd}

* STEP CONTROL
* As in the cmp bench, Newton fails at the latch's trip with the default charge tolerance.
.option chgtol=1e-16 trtol=1

.control
set num_threads=1
op
let r_iso_kohm = -1e-3*0.01/i(vwe)
print r_iso_kohm
let out_d_high = v(vint) - 0.2
let out_d_low = v(vint) + 0.2
set out_d_high = "$&out_d_high"
set out_d_low = "$&out_d_low"
let vi = v(vint)
let sum_low = v(vint) - 2.5m
let sum_high = v(vint) + 2.5m
let sum_under = v(vint) - 0.05
set vi = "$&vi"
set sum_low = "$&sum_low"
set sum_high = "$&sum_high"
set sum_under = "$&sum_under"

* SWING LIMITS
let out_low_v = v(out_over)
print out_low_v
alter vsumover dc = $sum_under
op
let out_high_v = v(out_over)
print out_high_v

* CINT
alter vout acmag=1
ac lin 1 100k 100k
let c_int_pf = 1e12*imag(i(vsum))/(2*pi*100e3)
print c_int_pf
set cint = "$&c_int_pf"

* OUT TO EVERY NODE BUT SUM
* The comparator's input capacitance depends on its state, and at VINT its latch may settle
* between the two. OUT is therefore placed 0.2 V either side of VINT, beyond both trip points and
* within the loop's swing, and the mean of the two is taken.
alter vout dc = $out_d_high
op
ac lin 1 100k 100k
let c_out_d_high_pf = -1e12*imag(i(vout))/(2*pi*100e3) - $cint
print c_out_d_high_pf
set cout_high = "$&c_out_d_high_pf"
alter vout dc = $out_d_low
op
ac lin 1 100k 100k
let c_out_d_low_pf = -1e12*imag(i(vout))/(2*pi*100e3) - $cint
print c_out_d_low_pf
let c_out_pf = ($cout_high + c_out_d_low_pf)/2
print c_out_pf

* OTA EVEN-ORDER TERM
* In the loop SUM sits 2.5 mV above or below its balance, the step of Iref over gm + 1/R_ISO. An
* even-order term in the OTA's transfer then shifts its mean output current, and so the electrode,
* which the offset at balance does not show.
alter vout acmag=0
alter vout dc = $vi
dc vsum $sum_low $sum_high 2.5m
let ota_current = i(vout)
let ota_even_na = 1e9*((ota_current[0] + ota_current[2])/2 - ota_current[1])
print ota_even_na

* DELAY ON THE RAMP
* The comparator switches later on the fast ramp by its delay times 40 mV/us. The same run goes on
* to the second steering edge.
tran 10n 221u 0 50n
let half = 0.5*v(vddd)[0]
let u_ramp = v(ramp_inn) - v(vint)
let t_fast_fall = -1
let t_fast_rise = -1
let t_slow_fall = -1
let t_slow_rise = -1
meas tran t_fast_fall when v(cmp_ramp)=$&half fall=1
meas tran t_fast_rise when v(cmp_ramp)=$&half rise=1
meas tran t_slow_fall when v(cmp_ramp)=$&half fall=2
meas tran t_slow_rise when v(cmp_ramp)=$&half rise=2
if t_fast_fall gt 5u and t_fast_fall lt 17.5u and t_fast_rise gt 22.5u and t_fast_rise lt 35u and t_slow_fall gt 71u and t_slow_fall lt 121u and t_slow_rise gt 166u and t_slow_rise lt 216u
  meas tran u_fast_fall find u_ramp at=t_fast_fall
  meas tran u_fast_rise find u_ramp at=t_fast_rise
  meas tran u_slow_fall find u_ramp at=t_slow_fall
  meas tran u_slow_rise find u_ramp at=t_slow_rise
  let ramp_delay_fall_ns = 1e9*(u_fast_fall - u_slow_fall)/40e3
  let ramp_delay_rise_ns = 1e9*(u_slow_rise - u_fast_rise)/40e3
  print ramp_delay_fall_ns ramp_delay_rise_ns
else
  echo passives bench: the comparator missed a crossing of the ramps
  quit 1
end

* STEERING DELAY
* The charge that the steered current lacks after the edge, against a step at the start of the
* edge, over the step's height. The mean of both edges leaves the net charge of a pulse to the pulse
* bench.
let steer = i(vsumsteer)
let before_fall = 0
let after_fall = 0
let before_rise = 0
let after_rise = 0
meas tran before_fall find steer at=40.9u
meas tran after_fall find steer at=44.9u
meas tran before_rise find steer at=216.9u
meas tran after_rise find steer at=220.9u
meas tran charge_fall integ steer from=41u to=44.9u
meas tran charge_rise integ steer from=217u to=220.9u
let steer_delay_rise_ns = 1e9*(charge_rise - after_rise*3.9u)/(before_rise - after_rise)
let steer_delay_fall_ns = 1e9*(charge_fall - after_fall*3.9u)/(before_fall - after_fall)
if abs(before_rise - after_rise) gt 200n and abs(before_fall - after_fall) gt 200n
  print steer_delay_rise_ns steer_delay_fall_ns
else
  echo passives bench: the steered current did not follow Q
  quit 1
end
.endc
.end

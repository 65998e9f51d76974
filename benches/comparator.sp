ostium comparator bench

.param vdd=3.3 vddd=1.2
.param vint=1.5
* The triangle's ends, inn_low and inn_high, are offsets from VINT, as are the bands.
.param inn_low=-0.5 inn_high=0.5 band_near=0.04 band_far=0.18
.param step_start=0 step_near_fall=0 step_beyond_fall=0 step_near_rise=0 step_beyond_rise=0

.include ../blocks/comparator.spice
.include sg13g2_stdcell.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vddd_ff vddd_ff 0 {vddd}

* BIAS SINK
* The bias block's ICMP output is a cascoded sink, so the bench draws its 0.25 uA from an ideal source.
* A plain bench mirror would add a mismatch draw of its own to the tail current.
isink icmp 0 250n

* INP AT VINT
* The step source is zero during the triangle and carries the overdrive steps in the delay run.
vint vint_source 0 {vint}
vstep vstep vint_source pwl(0 {step_start} 2u {step_start} 4u {step_near_fall} 8u {step_near_fall} 8.005u {step_beyond_fall}
+ 12u {step_beyond_fall} 14u {step_near_rise} 18u {step_near_rise} 18.005u {step_beyond_rise})
rint vstep inp 1k

* INN FROM THE INTEGRATOR
* 30 kOhm and 2.5 pF stand for the integrator's closed-loop output impedance. Each ramp runs at 2 mV/us
* where its trip point can lie, |U| from 40 to 180 mV, and at 10 mV/us elsewhere.
vout out_source 0 pwl(0 {vint+inn_low} 20u {vint+inn_low} 74u {vint+band_near} 144u {vint+band_far} 176u {vint+inn_high}
+ 230u {vint-band_near} 300u {vint-band_far} 332u {vint+inn_low}) ac 1
rout out_source inn 30k
cout inn 0 2.5p

xdut vdda vddd 0 inp inn icmp cmp comparator

* DECISION FLIP-FLOP
* CLK is held low, so the flip-flop loads CMP through its open master latch and starts with D high.
vclk clk 0 0
xff q clk cmp vddd_ff vddd_ff 0 sg13g2_dfrbpq_1
.ic v(xff.net6)=0 v(xff.net4)={vddd} v(xff.net5)={vddd} v(xff.net2)=0 v(xff.net1)=0

* STEP CONTROL
* The latch regenerates within a few ns. With the default charge tolerance its nodes hold too little
* charge to limit the step, and Newton then fails at the trip and never recovers on the kit's OSDI models
* ("timestep too small"). A 0.1 fC charge tolerance, trtol 1 and a 100 ns ceiling on the triangle keep
* every step short there.
.option chgtol=1e-16 trtol=1

.control
set num_threads=1
save v(inp) v(inn) v(cmp) v(vddd) i(vdda) i(vddd) i(vout)

* TRIANGLE ON INN
tran 0.2u 332u 0 100n
let half = 0.5*v(vddd)[0]
let u = v(inp) - v(inn)
let t_fall = -1
let t_rise = -1
let u_fall = 1
let u_rise = -1
meas tran t_fall when v(cmp)=$&half fall=1
meas tran t_rise when v(cmp)=$&half rise=1
meas tran u_fall find u when v(cmp)=$&half fall=1
meas tran u_rise find u when v(cmp)=$&half rise=1
if t_fall gt 20u and t_fall lt 176u and t_rise gt 176u and t_rise lt 332u and u_rise gt u_fall
  let delta_mv = 500*(u_rise - u_fall)
  let offset_mv = 500*(u_rise + u_fall)
  print delta_mv offset_mv
else
  echo cmp bench: a trip point was not found
  quit 1
end

* OVERDRIVE STEPS ON INP
* INN sits at VINT behind the integrator impedance, so the current in rout is the kickback alone.
let near_fall = u_fall + 0.03
let beyond_fall = u_fall - 0.02
let near_rise = u_rise - 0.03
let beyond_rise = u_rise + 0.02
alterparam inn_low = 0
alterparam inn_high = 0
alterparam band_near = 0
alterparam band_far = 0
alterparam step_start = 0.3
alterparam step_near_fall = $&near_fall
alterparam step_beyond_fall = $&beyond_fall
alterparam step_near_rise = $&near_rise
alterparam step_beyond_rise = $&beyond_rise
reset

* INPUT CAPACITANCE
* Taken with U = +0.3 V, where the INN device carries the whole tail.
ac lin 1 100k 100k
let cin_inn_ff = 1e15*(imag(-i(vout)/v(inn))/(2*pi*100e3) - 2.5e-12)
print cin_inn_ff

tran 10n 22u
let half = 0.5*v(vddd)[0]
let t_step_fall = -1
let t_step_rise = -1
meas tran t_step_fall when v(cmp)=$&half fall=1 td=8u
meas tran t_step_rise when v(cmp)=$&half rise=1 td=18u
meas tran i_high avg i(vdda) from=6u to=8u
meas tran i_high_d avg i(vddd) from=6u to=8u
meas tran i_low avg i(vdda) from=16u to=18u
meas tran i_low_d avg i(vddd) from=16u to=18u
meas tran kick_fall integ i(vout) from=7.9u to=11.9u
meas tran kick_rise integ i(vout) from=17.9u to=21.9u
if t_step_fall gt 8u and t_step_fall lt 12u and t_step_rise gt 18u and t_step_rise lt 22u
  let delay_fall_ns = 1e9*(t_step_fall - 8.0025u)
  let delay_rise_ns = 1e9*(t_step_rise - 18.0025u)
  let delay_ns = max(delay_fall_ns, delay_rise_ns)
  let supply_high_ua = -1e6*(i_high + i_high_d)
  let supply_low_ua = -1e6*(i_low + i_low_d)
  let supply_ua = max(supply_high_ua, supply_low_ua)
  let kickback_fall_fc = 1e15*kick_fall
  let kickback_rise_fc = 1e15*kick_rise
  print delay_fall_ns delay_rise_ns delay_ns
  print supply_high_ua supply_low_ua supply_ua
  print kickback_fall_fc kickback_rise_fc
else
  echo cmp bench: the comparator missed an overdrive step
  quit 1
end
.endc

.end

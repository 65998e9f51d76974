ostium comparator bench

.param vdd=3.3 vddd=1.2
.param vint=1.5
* The triangle's ends, inn_low and inn_high, are offsets from VINT, as are the bands.
.param inn_low=-0.5 inn_high=0.5 band_near=0.04 band_far=0.18
.param step_start=0 step_near_fall=0 step_beyond_fall=0 step_near_rise=0 step_beyond_rise=0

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

* INP AT VINT
* FB is held on VINT too, so Cint does not load OUT.
vint vint 0 {vint}

* ELECTRODE
* WE sits 0.1 V below VINT, so the open-loop OTA rests at one rail and puts a small, steady current
* into OUT.
vwe we 0 {vint-0.1}

* INN ON OUT
* OUT is held stiffly, so the OTA cannot bend the triangle. Each ramp runs at 2 mV/us where its trip
* point can lie, |U| from 40 to 180 mV, and at 10 mV/us elsewhere. The step source is zero during the
* triangle and carries the overdrive steps, U = VINT - OUT, in the delay run.
vout out_source 0 pwl(0 {vint+inn_low} 20u {vint+inn_low} 74u {vint+band_near} 144u {vint+band_far} 176u {vint+inn_high}
+ 230u {vint-band_near} 300u {vint-band_far} 332u {vint+inn_low}) ac 1
vstep out_source out pwl(0 {step_start} 2u {step_start} 4u {step_near_fall} 8u {step_near_fall} 8.005u {step_beyond_fall}
+ 12u {step_beyond_fall} 14u {step_near_rise} 18u {step_near_rise} 18.005u {step_beyond_rise})

* DECISION FLIP-FLOP
* CLK is held low, so the flip-flop loads CMP through its open master latch, and D stays high with
* the sink on SUM.
vclk clk 0 0

* DEVICE UNDER TEST
xbias_shared vdda 0 ibias gb gpb vcp bias_shared
xdut vdda vddd 0 gb gpb vcp ibias vint we clk d out vint channel

* STARTING GUESSES AND LATCH STATES
.nodeset v(ibias)=1.85 v(gb)=0.85 v(gpb)={vdd-0.95} v(vcp)={vdd-2} v(xdut.ifeed)=1.3 v(xdut.gp)={vdd-1.3}
.ic v(xdut.xff_net6)=0 v(xdut.xff_net4)={vddd} v(xdut.xff_net5)={vddd} v(xdut.xff_net2)=0 v(xdut.xff_net1)=0
.ic v(xdut.xswitch_pair_shifta)=0 v(xdut.xswitch_pair_shiftb)={vdd}

* STEP CONTROL
* The latch regenerates within a few ns. With the default charge tolerance its nodes hold too little
* charge to limit the step, and Newton then fails at the trip and never recovers on the kit's OSDI models
* ("timestep too small"). A 0.1 fC charge tolerance, trtol 1 and a 100 ns ceiling on the triangle keep
* every step short there.
.option chgtol=1e-16 trtol=1

.control
set num_threads=1
save v(vint) v(out) v(xdut.cmp) v(vddd) i(vdda) i(vddd) i(vout)

* TRIANGLE ON OUT
tran 0.2u 332u 0 100n
let half = 0.5*v(vddd)[0]
let u = v(vint) - v(out)
let t_fall = -1
let t_rise = -1
let u_fall = 1
let u_rise = -1
meas tran t_fall when v(xdut.cmp)=$&half fall=1
meas tran t_rise when v(xdut.cmp)=$&half rise=1
meas tran u_fall find u when v(xdut.cmp)=$&half fall=1
meas tran u_rise find u when v(xdut.cmp)=$&half rise=1
if t_fall gt 20u and t_fall lt 176u and t_rise gt 176u and t_rise lt 332u and u_rise gt u_fall
  let delta_mv = 500*(u_rise - u_fall)
  let offset_mv = 500*(u_rise + u_fall)
  print delta_mv offset_mv
else
  echo cmp bench: a trip point was not found
  quit 1
end

* OVERDRIVE STEPS ON OUT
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
* Taken with U = +0.3 V, where the INN device carries the whole tail. It holds every capacitance at
* OUT but Cint: the comparator's input, the OTA's output and the wiring.
ac lin 1 100k 100k
let cin_inn_ff = 1e15*imag(-i(vout)/v(out))/(2*pi*100e3)
print cin_inn_ff

* DELAY AND SUPPLY
* i(vdda) and i(vddd) carry bias_shared and the whole channel, of which only the comparator changes
* with CMP.
tran 10n 22u
let half = 0.5*v(vddd)[0]
let t_step_fall = -1
let t_step_rise = -1
meas tran t_step_fall when v(xdut.cmp)=$&half fall=1 td=8u
meas tran t_step_rise when v(xdut.cmp)=$&half rise=1 td=18u
meas tran i_high avg i(vdda) from=6u to=8u
meas tran i_high_d avg i(vddd) from=6u to=8u
meas tran i_low avg i(vdda) from=16u to=18u
meas tran i_low_d avg i(vddd) from=16u to=18u

* KICKBACK INTO OUT
* Each step's own charge into OUT has settled 0.1 us after its edge, well ahead of the decision. The
* OTA's steady current into vout, taken after the decision, is subtracted.
meas tran kick_fall integ i(vout) from=8.1u to=11.9u
meas tran kick_rise integ i(vout) from=18.1u to=21.9u
meas tran steady_fall avg i(vout) from=11u to=11.9u
meas tran steady_rise avg i(vout) from=21u to=21.9u
if t_step_fall gt 8u and t_step_fall lt 11u and t_step_rise gt 18u and t_step_rise lt 21u
  let delay_fall_ns = 1e9*(t_step_fall - 8.0025u)
  let delay_rise_ns = 1e9*(t_step_rise - 18.0025u)
  let delay_ns = max(delay_fall_ns, delay_rise_ns)
  let supply_high_ua = -1e6*(i_high + i_high_d)
  let supply_low_ua = -1e6*(i_low + i_low_d)
  let supply_ua = max(supply_high_ua, supply_low_ua)
  let kickback_fall_fc = 1e15*(kick_fall - 3.8u*steady_fall)
  let kickback_rise_fc = 1e15*(kick_rise - 3.8u*steady_rise)
  print delay_fall_ns delay_rise_ns delay_ns
  print supply_high_ua supply_low_ua supply_ua
  print kickback_fall_fc kickback_rise_fc
else
  echo cmp bench: the comparator missed an overdrive step
  quit 1
end
.endc

.end

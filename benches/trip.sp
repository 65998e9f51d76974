ostium comparator trip points

* THE TRIANGLE OF THE CMP BENCH ALONE
* The mismatch rows of the hysteresis take 30 samples at nine settings and the model's spread bench
* takes 30 more, and they need the trip points alone. This deck is the triangle run of
* benches/cmp.sp, whose delay, input capacitance and kickback runs stay at the nominal draws, with
* the same macro, sources, starting states and step control.

.param vdd=3.3 vddd=1.2
.param vint=1.5
* The triangle's ends, inn_low and inn_high, are offsets from VINT, as are the bands.
.param inn_low=-0.5 inn_high=0.5 band_near=0.04 band_far=0.18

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
* point can lie, |U| from 40 to 180 mV, and at 10 mV/us elsewhere.
vout out 0 pwl(0 {vint+inn_low} 20u {vint+inn_low} 74u {vint+band_near} 144u {vint+band_far} 176u {vint+inn_high}
+ 230u {vint-band_near} 300u {vint-band_far} 332u {vint+inn_low})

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
save v(vint) v(out) v(xdut.cmp) v(vddd)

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
  echo trip bench: a trip point was not found
  quit 1
end
.endc

.end

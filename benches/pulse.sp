ostium pulse bench: net charge per steered pulse into SUM held at VINT

.param vdd=3.3 vddd=1.2
.param vint=1.5
.param dstart=0
* The VINT port sits vint_lift above SUM, so the open-loop OTA rests at one rail and its input
* charge does not follow D. OUT steps swing either side of the VINT port, well beyond the hysteresis.
.param vint_lift=0.1 swing=0.3
.param background={vint+vint_lift+swing*(1-2*dstart)} pulse={vint+vint_lift-swing*(1-2*dstart)}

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

* CLOCK
* The loop bench's edges and source resistance, rising every 4 us from 4 us.
vclk clk_source 0 pulse(0 {vddd} 4u 5n 5n 1.995u 4u)
rclk clk_source clk 200

* DECISION PULSES OF 1, 2, 5 AND 8 CYCLES
* OUT crosses VINT at the falling CLK edge before each change of D, so the flip-flop takes the
* comparator's settled decision. D is high while OUT is below VINT. A warm-up pulse comes first, and
* every measured pulse follows 16 us of rest, as in the loop. FB stays on VINT, so Cint carries no
* charge from OUT's steps into SUM.
vout out 0 pwl(0 {background} 6u {background} 6.1u {pulse} 10u {pulse} 10.1u {background}
+ 26u {background} 26.1u {pulse} 30u {pulse} 30.1u {background}
+ 46u {background} 46.1u {pulse} 54u {pulse} 54.1u {background}
+ 70u {background} 70.1u {pulse} 90u {pulse} 90.1u {background}
+ 106u {background} 106.1u {pulse} 138u {pulse} 138.1u {background})

* D AT DC
* The DC references take D from an ideal source through rdforce, which overrides the flip-flop's
* output. The transients open it, and the first rising CLK edge loads D from the comparator.
.param dforce_ohm=1
vdforce dforce 0 {dstart*vddd}
rdforce dforce d {dforce_ohm}

* COUNTER INPUT LOAD
xload dcount d vddd 0 sg13g2_inv_1

* SUMMING NODE
* Held at the electrode potential VINT through its inner net, where the integrator holds it in the
* loop. WE is left open, so every steered current flows in vsum.
vsum sumforce 0 {vint}
rsum sumforce xdut.sum 1k

* DEVICE UNDER TEST
xbias_shared vdda 0 ibias gb gpb vcp bias_shared
xdut vdda vddd 0 gb gpb vcp ibias vint we clk d out vint channel

* STARTING GUESSES
.nodeset v(ibias)=1.85 v(gb)=0.85 v(gpb)={vdd-0.95} v(vcp)={vdd-2} v(xdut.ifeed)=1.3 v(xdut.gp)={vdd-1.3}
.nodeset v(xdut.xswitch_pair_shifta)={vdd*(1-dstart)} v(xdut.xswitch_pair_shiftb)={vdd*dstart}
.nodeset v(xdut.xswitch_pair_dhigh)={vdd*dstart} v(xdut.xswitch_pair_dlow)={vdd*(1-dstart)}
* LATCH STATES
* The flip-flop's slave starts in the state of dstart, which CLK, low until 4 us, holds.
.ic v(xdut.xff_net5)={dstart*vddd} v(xdut.xff_net1)={(1-dstart)*vddd} v(xdut.xff_net2)={(1-dstart)*vddd}

* STEP CONTROL
* The comparator's latch regenerates within a few ns when OUT crosses VINT, and with the default
* charge tolerance Newton fails there ("timestep too small"). A 0.1 fC charge tolerance and trtol 1
* keep the steps short, as in the cmp bench.
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=1

.control
set num_threads=1
save vsum#branch vdda#branch d vddd xdut.xswitch_pair_dhigh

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
alterparam dforce_ohm=1e12
reset
tran 10n 156u
* Each window starts 3 us ahead of its pulse and holds both of its OUT steps and whole CLK cycles,
* so their coupling into SUM cancels.
meas tran charge1 integ vsum#branch from=25u to=45u
meas tran charge2 integ vsum#branch from=45u to=69u
meas tran charge5 integ vsum#branch from=69u to=105u
meas tran charge8 integ vsum#branch from=105u to=153u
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
meas tran supplycharge integ vdda#branch from=25u to=153u
meas tran drise when v(d)=$&halfd rise=1
meas tran dfall when v(d)=$&halfd fall=1
let halfa = vecmax(v(xdut.xswitch_pair_dhigh))/2
meas tran hrise when v(xdut.xswitch_pair_dhigh)=$&halfa rise=1
meas tran hfall when v(xdut.xswitch_pair_dhigh)=$&halfa fall=1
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
meas tran charge1 integ vsum#branch from=25u to=45u
meas tran charge2 integ vsum#branch from=45u to=69u
meas tran charge5 integ vsum#branch from=69u to=105u
meas tran charge8 integ vsum#branch from=105u to=153u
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

ostium model bench: R_ISO, capacitance at OUT, OTA curvature, OUT's swing limits, comparator delay on a ramp and steering delay
.include ../../blocks/bias_shared.spice
.include ../../blocks/bias.spice
.include ../../blocks/integrator.spice
.include ../../blocks/riso.spice
.include ../../blocks/comparator.spice
.include ../../blocks/iref_n.spice
.include ../../blocks/iref_p.spice
.include ../../blocks/switch_pair.spice
.include ../../blocks/channel.spice
.include sg13g2_stdcell.spice
.param vdd=3.3 vddd=1.2 vint=1.5 low_limit=1 cmp_high=1

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vint vint 0 {vint}

* MACRO WITH SUM AND OUT DRIVEN
* Each macro sits beside its own bias_shared, and its own wiring is the load of every node
* measured here. SUM is held at VINT inside the macro by vsum, and OUT by vout, with FB on OUT as
* in the product. WE is 10 mV above SUM, the drop of 100 nA across R_ISO. At DC and AC, a drive on
* OUT or SUM returns the capacitance between the driven node and the rest in the current of vsum
* or vout. In the transient, vout gives the comparator its ramps and the flip-flop clocks the
* steered current into vsum. OUT is driven by an ideal source there, since the OTA behind it would
* add its output current to the ramp. D comes from the macro's flip-flop, loaded by the counter's
* input, and CLK stays low up to the transient's two edges.
vwe we 0 {vint+0.01}
vsum xdut.sum 0 dc {vint} ac 0
vout out 0 dc {vint} ac 0 pwl(0 {vint-0.25} 5u {vint-0.25} 17.5u {vint+0.25} 22.5u {vint+0.25} 35u {vint-0.25}
+ 40u {vint-0.25} 71u {vint+0.06} 121u {vint+0.16} 130u {vint+0.25} 135u {vint+0.25} 166u {vint-0.06} 216u {vint-0.16})
vclk clk_source 0 pwl(0 0 130.5u 0 130.505u {vddd} 132.5u {vddd} 132.505u 0 217u 0 217.005u {vddd} 219u {vddd} 219.005u 0)
rclk clk_source clk 200
ibias vdda ibias 1u
xshared vdda 0 ibias gb gpb vcp bias_shared
xdut vdda vddd 0 gb gpb vcp ibias vint we clk d out out channel
xload dcount d vddd 0 sg13g2_inv_1 $ the counter's input, as in the loop bench

* SWING LIMITS
* A second macro has SUM held 50 mV from VINT inside the macro, as an input beyond the references
* drives it, and OUT free into its own load, so OUT rests at the limit of its swing: the low one
* with SUM above VINT (low_limit=1), the high one with SUM below. WE is left open, D is held high
* by an ideal source and CLK is tied low.
vsumover xover.sum 0 {vint+0.05*(2*low_limit-1)}
vdecision d_high 0 {vddd}
ibiasover vdda ibias_over 1u
xsharedover vdda 0 ibias_over gb_over gpb_over vcp_over bias_shared
xover vdda vddd 0 gb_over gpb_over vcp_over ibias_over vint we_over 0 d_high out_over out_over channel

* STARTING GUESSES
* They follow VDDA across the corners, as in benches/ota.sp, with D high and CMP high in xdut.
* The transient starts the flip-flop with Q high, as in the loop bench.
.param step={vdd-3.3}
.nodeset v(ibias)={1.82-0.61*step} v(gb)={0.83-0.29*step} v(gpb)={2.36+1.31*step} v(vcp)={1.32+1.85*step}
.nodeset v(xdut.ifeed)={1.31-0.14*step} v(xdut.gp)={2+1.19*step} v(xdut.iota)={2.56+1.39*step}
.nodeset v(xdut.icmp)={2.5+1.37*step} v(xdut.sink)={0.99-0.25*step} v(xdut.source)={2.36+1.31*step}
.nodeset v(xdut.xiref_p_diode_1)={vdd-0.291*(1+0.35*step)} v(xdut.xiref_p_source_1)={vdd-0.291*(1+0.35*step)}
.nodeset v(xdut.xiref_p_diode_2)={vdd-0.222*(1+0.35*step)} v(xdut.xiref_p_source_2)={vdd-0.222*(1+0.35*step)}
.nodeset v(xdut.xiref_p_diode_3)={vdd-0.171*(1+0.35*step)} v(xdut.xiref_p_source_3)={vdd-0.171*(1+0.35*step)}
.nodeset v(xdut.xiref_p_diode_4)={vdd-0.128*(1+0.35*step)} v(xdut.xiref_p_source_4)={vdd-0.128*(1+0.35*step)}
.nodeset v(xdut.xiref_p_diode_5)={vdd-0.091*(1+0.35*step)} v(xdut.xiref_p_source_5)={vdd-0.091*(1+0.35*step)}
.nodeset v(xdut.xiref_p_diode_6)={vdd-0.058*(1+0.35*step)} v(xdut.xiref_p_source_6)={vdd-0.058*(1+0.35*step)}
.nodeset v(xdut.xiref_p_diode_7)={vdd-0.028*(1+0.35*step)} v(xdut.xiref_p_source_7)={vdd-0.028*(1+0.35*step)}
.nodeset v(xdut.xintegrator_tail)={vint+0.5-0.5*step} v(xdut.xintegrator_mirror)={0.78-0.3*step}
.nodeset v(xdut.xintegrator_foldl)={0.39+0.07*step} v(xdut.xintegrator_foldr)={0.39+0.07*step}
.nodeset v(xdut.xintegrator_vcn)={1.05-0.27*step}
* The comparator's guesses follow the side of VINT that OUT is held on: CMP high below VINT
* (cmp_high=1), low above it.
.nodeset v(xdut.xcomparator_left)={(1-cmp_high)*0.89} v(xdut.xcomparator_right)={cmp_high*(0.79-0.28*step)}
.nodeset v(xdut.xcomparator_gain)={cmp_high*vdd} v(xdut.xcomparator_shift)={(1-cmp_high)*vdd}
.nodeset v(xdut.cmp)={cmp_high*vddd}
.nodeset v(xdut.xswitch_pair_shifta)=0 v(xdut.xswitch_pair_shiftb)={vdd}
.nodeset v(xdut.xswitch_pair_dhigh)={vdd} v(xdut.xswitch_pair_dlow)=0
.nodeset v(xdut.xswitch_pair_sink_out)={0.99-0.25*step} v(xdut.xswitch_pair_sink_dump)={1.65-0.88*step}
.nodeset v(xdut.xswitch_pair_source_out)={vint} v(xdut.xswitch_pair_source_dump)={2.36+1.31*step}
.nodeset v(xdut.xff_net5)={vddd} v(xdut.xff_net1)=0 v(xdut.xff_net2)=0 v(d)={vddd}
.nodeset v(ibias_over)={1.82-0.61*step} v(gb_over)={0.83-0.29*step} v(gpb_over)={2.36+1.31*step}
.nodeset v(vcp_over)={1.32+1.85*step} v(xover.ifeed)={1.31-0.14*step} v(xover.gp)={2+1.19*step}
.nodeset v(xover.iota)={2.56+1.39*step} v(xover.icmp)={2.5+1.37*step} v(xover.sink)={0.99-0.25*step}
.nodeset v(xover.source)={2.36+1.31*step}
.nodeset v(xover.xiref_p_diode_1)={vdd-0.291*(1+0.35*step)} v(xover.xiref_p_source_1)={vdd-0.291*(1+0.35*step)}
.nodeset v(xover.xiref_p_diode_2)={vdd-0.222*(1+0.35*step)} v(xover.xiref_p_source_2)={vdd-0.222*(1+0.35*step)}
.nodeset v(xover.xiref_p_diode_3)={vdd-0.171*(1+0.35*step)} v(xover.xiref_p_source_3)={vdd-0.171*(1+0.35*step)}
.nodeset v(xover.xiref_p_diode_4)={vdd-0.128*(1+0.35*step)} v(xover.xiref_p_source_4)={vdd-0.128*(1+0.35*step)}
.nodeset v(xover.xiref_p_diode_5)={vdd-0.091*(1+0.35*step)} v(xover.xiref_p_source_5)={vdd-0.091*(1+0.35*step)}
.nodeset v(xover.xiref_p_diode_6)={vdd-0.058*(1+0.35*step)} v(xover.xiref_p_source_6)={vdd-0.058*(1+0.35*step)}
.nodeset v(xover.xiref_p_diode_7)={vdd-0.028*(1+0.35*step)} v(xover.xiref_p_source_7)={vdd-0.028*(1+0.35*step)}
.nodeset v(out_over)={(1-low_limit)*vdd} v(xover.xintegrator_foldr)={low_limit*0.04+(1-low_limit)*(vint+0.48)}
.nodeset v(xover.xintegrator_tail)={vint+0.5-0.5*step} v(xover.xintegrator_mirror)={0.8-0.3*step}
.nodeset v(xover.xintegrator_foldl)={0.39+0.07*step} v(xover.xintegrator_vcn)={1.05-0.27*step}
.nodeset v(xover.xcomparator_left)={(1-low_limit)*0.89} v(xover.xcomparator_right)={low_limit*0.89}
.nodeset v(xover.xcomparator_gain)={low_limit*vdd} v(xover.xcomparator_shift)={(1-low_limit)*vdd}
.nodeset v(xover.cmp)={low_limit*vddd}
.nodeset v(xover.xswitch_pair_shifta)=0 v(xover.xswitch_pair_shiftb)={vdd}
.nodeset v(xover.xswitch_pair_dhigh)={vdd} v(xover.xswitch_pair_dlow)=0
.nodeset v(xover.xswitch_pair_sink_out)={0.99-0.25*step} v(xover.xswitch_pair_sink_dump)={1.65-0.88*step}
.nodeset v(xover.xswitch_pair_source_out)={vint} v(xover.xswitch_pair_source_dump)={2.36+1.31*step}
.nodeset v(xover.xff_net5)={vddd} v(xover.xff_net1)=0 v(xover.xff_net2)=0
.ic v(xdut.xff_net5)={vddd} v(xdut.xff_net1)=0 v(xdut.xff_net2)=0 v(xdut.xff_net6)=0 v(xdut.xff_net4)={vddd}
.ic v(xdut.xswitch_pair_shifta)=0 v(xdut.xswitch_pair_shiftb)={vdd}

* STEP CONTROL
* As in the cmp bench, Newton fails at the latch's trip with the default charge tolerance. gmin as
* in benches/ota.sp.
.option gmin=1e-15 chgtol=1e-16 trtol=1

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
set vi = "$&vi"
set sum_low = "$&sum_low"
set sum_high = "$&sum_high"

* SUM INSIDE XOVER
* With D high the sink draws Iref from SUM, which vsumover supplies only if it holds SUM itself.
let steered_na = -1e9*i(vsumover)
if steered_na lt 100 or steered_na gt 150
  echo passives bench: vsumover does not carry the steered current
  quit 1
end

* SWING LIMITS
* The high limit is taken after a reset, which gives xover the starting guesses of that side.
let out_low_v = v(out_over)
print out_low_v
alterparam low_limit=0
reset
op
let out_high_v = v(out_over)
print out_high_v

* CINT
alter vout acmag=1
ac lin 1 100k 100k
let c_int_pf = 1e12*imag(i(vsum))/(2*pi*100e3)
print c_int_pf
set cint = "$&c_int_pf"

* SUM INSIDE XDUT
* vsum sees Cint only if it holds SUM itself.
if c_int_pf lt 1
  echo passives bench: vsum does not reach SUM
  quit 1
end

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
* The operating point above VINT starts from the comparator's guesses of that side, after a reset,
* and the deck's own guesses come back for the runs that follow.
alterparam cmp_high=0
reset
alter vout acmag=1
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
alterparam cmp_high=1
reset
alter vout acmag=0
alter vout dc = $vi
dc vsum $sum_low $sum_high 2.5m
let ota_current = i(vout)
let ota_even_na = 1e9*((ota_current[0] + ota_current[2])/2 - ota_current[1])
print ota_even_na

* DELAY ON THE RAMP
* OUT's ramp at zero input, Iref over Cint less the fifth that flows through R_ISO, 40 mV/us, goes
* up through one trip point and down through the other. Then the cmp bench's 2 mV/us crosses the
* same trip points, which the model takes as its static ones. The comparator switches later on
* the fast ramp by its delay times 40 mV/us.
tran 10n 221u 0 50n
let half = 0.5*v(vddd)[0]
let u_ramp = v(out) - v(vint)
let t_fast_fall = -1
let t_fast_rise = -1
let t_slow_fall = -1
let t_slow_rise = -1
meas tran t_fast_fall when v(xdut.cmp)=$&half fall=1
meas tran t_fast_rise when v(xdut.cmp)=$&half rise=1
meas tran t_slow_fall when v(xdut.cmp)=$&half fall=2
meas tran t_slow_rise when v(xdut.cmp)=$&half rise=2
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
* The clock has the loop bench's edges and source resistance but only two rising edges, each
* where OUT rests and 4 us after the comparator's last decision, so Cint carries no current into
* vsum. Q falls at the edge at 130.5 us and rises at the edge at 217 us, each after a long pulse,
* which the pulse bench's charges take as their reference. The charge that the steered current
* lacks after the edge, against a step at the start of the edge, over the step's height, gives
* the delay. The mean of both edges leaves the net charge of a pulse to the pulse bench. R_ISO's
* 100 nA adds the same current before and after each edge.
let steer = i(vsum)
let before_fall = 0
let after_fall = 0
let before_rise = 0
let after_rise = 0
meas tran before_fall find steer at=130.4u
meas tran after_fall find steer at=134.4u
meas tran before_rise find steer at=216.9u
meas tran after_rise find steer at=220.9u
meas tran charge_fall integ steer from=130.5u to=134.4u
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

ostium input-referred current noise on the channel macro, an estimate from .noise in both switch states
.include ../blocks/bias_shared.spice
.include ../blocks/bias.spice
.include ../blocks/integrator.spice
.include ../blocks/riso.spice
.include ../blocks/comparator.spice
.include ../blocks/iref_n.spice
.include ../blocks/iref_p.spice
.include ../blocks/switch_pair.spice
.include ../blocks/channel.spice
.param vdd=3.3 vddd=1.2 vint=1.5 decision=0

* SUPPLIES
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 2
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 2
ibias vdda ibias 1u

* ELECTRODE POTENTIAL
vint vint_source 0 {vint}
rint vint_source vint 1k
cint vint 0 10p

* SENSOR
vce ce 0 {vint}
csensor we ce 5n
iin ce we dc 0 ac 1

* DECISION HELD
* D is held by an ideal source, which the flip-flop's output cannot move, and CLK is held low, so
* the slave latch keeps the state of the nodesets.
vdecision d 0 {decision*vddd}
vclock clk 0 0

* CHANNEL
xbias_shared vdda 0 ibias gb gpb vcp bias_shared
xchannel vdda vddd 0 gb gpb vcp ibias vint we clk d out fb channel

* DC PATH
* The 1e15 H inductor from OUT to WE closes the integrator's DC path only, through R_ISO to SUM,
* and its corner with the 5 nF sensor lies below 0.1 mHz. The level shift holds OUT 0.2 V from
* VINT, beyond the trip point on the side that leads to the held decision (below VINT for D high),
* so the comparator has one state.
vshift we_dc out {0.4*decision-0.2}
ldc we_dc we 1e15

* CINT CURRENT PROBE
* The conversion averages the current into Cint, so its noise is read there, as a noiseless
* 1 V/A transresistance. Referred to the input at DC, where one ampere in Iin is one in Cint.
vsense out fb 0
hsense sense 0 vsense 1

* STARTING GUESSES
* As in benches/ota.sp, they follow VDDA across the corners. The switches, the comparator and the
* flip-flop's slave latch follow the held decision.
.param step={vdd-3.3}
.nodeset v(ibias)={1.82-0.61*step} v(gb)={0.83-0.29*step} v(gpb)={2.36+1.31*step} v(vcp)={1.32+1.85*step}
.nodeset v(xchannel.ifeed)={1.31-0.14*step} v(xchannel.gp)={2+1.19*step} v(xchannel.iota)={2.56+1.39*step}
.nodeset v(xchannel.icmp)={2.5+1.37*step} v(xchannel.sink)={0.99-0.25*step} v(xchannel.source)={2.36+1.31*step}
.nodeset v(xchannel.sum)={vint} v(out)={vint+0.2-0.4*decision} v(we)={vint}
.nodeset v(xchannel.xiref_p_diode_1)={vdd-0.291*(1+0.35*step)} v(xchannel.xiref_p_source_1)={vdd-0.291*(1+0.35*step)}
.nodeset v(xchannel.xiref_p_diode_2)={vdd-0.222*(1+0.35*step)} v(xchannel.xiref_p_source_2)={vdd-0.222*(1+0.35*step)}
.nodeset v(xchannel.xiref_p_diode_3)={vdd-0.171*(1+0.35*step)} v(xchannel.xiref_p_source_3)={vdd-0.171*(1+0.35*step)}
.nodeset v(xchannel.xiref_p_diode_4)={vdd-0.128*(1+0.35*step)} v(xchannel.xiref_p_source_4)={vdd-0.128*(1+0.35*step)}
.nodeset v(xchannel.xiref_p_diode_5)={vdd-0.091*(1+0.35*step)} v(xchannel.xiref_p_source_5)={vdd-0.091*(1+0.35*step)}
.nodeset v(xchannel.xiref_p_diode_6)={vdd-0.058*(1+0.35*step)} v(xchannel.xiref_p_source_6)={vdd-0.058*(1+0.35*step)}
.nodeset v(xchannel.xiref_p_diode_7)={vdd-0.028*(1+0.35*step)} v(xchannel.xiref_p_source_7)={vdd-0.028*(1+0.35*step)}
.nodeset v(xchannel.xintegrator_tail)={vint+0.5-0.5*step} v(xchannel.xintegrator_mirror)={0.78-0.3*step}
.nodeset v(xchannel.xintegrator_foldl)={0.39+0.07*step} v(xchannel.xintegrator_foldr)={0.39+0.07*step}
.nodeset v(xchannel.xintegrator_vcn)={1.05-0.27*step}
.nodeset v(xchannel.xcomparator_left)={(1-decision)*(0.79-0.28*step)} v(xchannel.xcomparator_right)={decision*(0.79-0.28*step)}
.nodeset v(xchannel.xcomparator_gain)={decision*vdd} v(xchannel.xcomparator_shift)={(1-decision)*vdd}
.nodeset v(xchannel.cmp)={decision*vddd}
.nodeset v(xchannel.xswitch_pair_shifta)={(1-decision)*vdd} v(xchannel.xswitch_pair_shiftb)={decision*vdd}
.nodeset v(xchannel.xswitch_pair_dhigh)={decision*vdd} v(xchannel.xswitch_pair_dlow)={(1-decision)*vdd}
.nodeset v(xchannel.xff_net5)={decision*vddd} v(xchannel.xff_net1)={(1-decision)*vddd} v(xchannel.xff_net2)={(1-decision)*vddd}

* OPERATING POINT
* With the default gmin of 1e-12 S the operating point of the earlier core bench failed every gmin
* and source step at VINT = 2.0 V at tt, and 1e-15 S cured it. itl1 as in benches/ota.sp.
.option gmin=1e-15 itl1=300

.control
set num_threads=1
alterparam decision=0
reset
noise v(sense) iin dec 20 0.05 1meg
setplot noise1
wrdata noise_d0.txt onoise_spectrum
alterparam decision=1
reset
noise v(sense) iin dec 20 0.05 1meg
setplot noise3
wrdata noise_d1.txt onoise_spectrum
.endc
.end

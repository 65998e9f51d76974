ostium integrator, OTA offset on the channel macro
.include ../blocks/bias_shared.spice
.include ../blocks/bias.spice
.include ../blocks/integrator.spice
.include ../blocks/riso.spice
.include ../blocks/comparator.spice
.include ../blocks/iref_n.spice
.include ../blocks/iref_p.spice
.include ../blocks/switch_pair.spice
.include ../blocks/channel.spice
.param vdd=3.3 vddd=1.2 vint=1.5

* OFFSET AT ZERO INPUT
* The mismatch rows of the electrode offset take 30 samples at nine settings, so the offset has a
* bench of its own: one macro beside its bias_shared in the mid arrangement of benches/ota.sp, and
* an operating point alone. D is held high by an ideal source and CLK is held low. The DC path from
* OUT to SUM is closed inside the macro by a 1e15 H inductor behind a unity-gain buffer, so the OTA
* sits in unity-gain feedback at zero output current and supplies the sink's Iref through the
* inductor. WE hangs on a 1 kF capacitor, as in the gain arrangement, so R_ISO carries no current.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vint vint_source 0 {vint}
rint vint_source vint 1k $ VINT's own source resistance, as each macro of benches/ota.sp has
ibias vdda ibias 1u
xbias_shared vdda 0 ibias gb gpb vcp bias_shared
xchannel vdda vddd 0 gb gpb vcp ibias vint we clk d out out channel
vdecision d 0 {vddd}
vclock clk 0 0
ebuffer buffer 0 out 0 1
lfeed buffer xchannel.sum 1e15
cwe we 0 1k

* STARTING GUESSES
* Those of the macros of benches/ota.sp, which follow VDDA across the corners, with CMP high as D.
.param step={vdd-3.3}
.nodeset v(ibias)={1.82-0.61*step} v(gb)={0.83-0.29*step} v(gpb)={2.36+1.31*step} v(vcp)={1.32+1.85*step}
.nodeset v(xchannel.ifeed)={1.31-0.14*step} v(xchannel.gp)={2+1.19*step} v(xchannel.iota)={2.56+1.39*step}
.nodeset v(xchannel.icmp)={2.5+1.37*step} v(xchannel.sink)={0.99-0.25*step} v(xchannel.source)={2.36+1.31*step}
.nodeset v(xchannel.sum)={vint} v(out)={vint}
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
.nodeset v(xchannel.xcomparator_left)=0 v(xchannel.xcomparator_right)={0.79-0.28*step}
.nodeset v(xchannel.xcomparator_gain)={vdd} v(xchannel.xcomparator_shift)=0 v(xchannel.cmp)={vddd}
.nodeset v(xchannel.xswitch_pair_shifta)=0 v(xchannel.xswitch_pair_shiftb)={vdd}
.nodeset v(xchannel.xswitch_pair_dhigh)={vdd} v(xchannel.xswitch_pair_dlow)=0
.nodeset v(xchannel.xswitch_pair_sink_out)={0.99-0.25*step} v(xchannel.xswitch_pair_sink_dump)={1.65-0.88*step}
.nodeset v(xchannel.xswitch_pair_source_out)={vint} v(xchannel.xswitch_pair_source_dump)={2.36+1.31*step}
.nodeset v(xchannel.xff_net5)={vddd} v(xchannel.xff_net1)=0 v(xchannel.xff_net2)=0
.option gmin=1e-15 itl1=300 $ as in benches/ota.sp

.control
set num_threads=1
op
let offset_mv = 1e3 * (v(xchannel.sum) - v(vint))
echo "offset_mv = $&offset_mv"

* INNER CONNECTION
* The buffer carries the sink's Iref only if its inductor reaches SUM.
let feedback_na = 1e9 * abs(i(lfeed))
echo "feedback_na = $&feedback_na"
if feedback_na lt 100
  echo offset bench: the feedback inductor does not reach SUM
  quit 1
end
.endc
.end

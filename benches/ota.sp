ostium integrator, OTA gain and loop stability on the channel macro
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

* CHANNEL WITH THE DECISION HELD
* bias_shared beside one channel macro. D is held high by an ideal source, which the flip-flop's
* output cannot move, and CLK is held low, so the slave latch keeps the state of the nodesets.
.subckt held_channel vdda vddd vint we out fb
ibias vdda ibias 1u
xbias_shared vdda 0 ibias gb gpb vcp bias_shared
xchannel vdda vddd 0 gb gpb vcp ibias vint we clk d out fb channel
vdecision d 0 {vddd}
vclock clk 0 0

* STARTING GUESSES
* Newton converges only from close guesses. One node 0.15 V off sent it into gmin steps, which
* made the run four times as long, so the guesses follow VDDA, which moves with the corner's
* process and temperature (3.0 V at ss_cold, 3.6 V at ff_hot). CMP is high, as D.
.param step={vdd-3.3}
.nodeset v(ibias)={1.82-0.61*step} v(gb)={0.83-0.29*step} v(gpb)={2.36+1.31*step} v(vcp)={1.32+1.85*step}
.nodeset v(xchannel.ifeed)={1.31-0.14*step} v(xchannel.gp)={2+1.19*step} v(xchannel.iota)={2.56+1.39*step}
.nodeset v(xchannel.icmp)={2.5+1.37*step} v(xchannel.sink)={0.99-0.25*step} v(xchannel.source)={2.36+1.31*step}
.nodeset v(xchannel.sum)={vint}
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
.ends

* SUPPLIES AND REFERENCES
* Each macro takes VINT through its own 1 kOhm, so that the gain drive and the loop injection,
* which share one AC run, cannot reach each other.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vint vint_source 0 {vint}
rint vint_source vint 1k
rintlow vint_source vint_low 1k
rintmid vint_source vint_mid 1k
rinthigh vint_source vint_high 1k
rintgm vint_source vint_gm 1k

* OPEN-LOOP GAIN AT THREE OUTPUT LEVELS
* Each macro has its DC path closed from OUT to SUM inside the macro by a 1e15 H inductor behind a
* unity-gain buffer. With D held high the sink draws Iref from SUM, and the buffer supplies it, so
* the OTA is measured at zero output current. Fed from OUT itself, SUM would sit 3 mV off balance.
* R_ISO carries no current, and a level shift puts OUT exactly 0.6 V below, at or 0.6 V above SUM.
* A 1 kF capacitor drives WE at the analysis frequencies, and the gain is taken from SUM.
ebufferlow buffer_low 0 out_low 0 1
ebuffermid buffer_mid 0 out_mid 0 1
ebufferhigh buffer_high 0 out_high 0 1
vshiftlow sum_low buffer_low 0.6
vshifthigh sum_high buffer_high -0.6
lfeedlow sum_low xgainlow.xchannel.sum 1e15
lfeedmid buffer_mid xgainmid.xchannel.sum 1e15
lfeedhigh sum_high xgainhigh.xchannel.sum 1e15
vdrive drive 0 dc 0 ac 0
cdrivelow drive we_low 1k
cdrivemid drive we_mid 1k
cdrivehigh drive we_high 1k
xgainlow vdda vddd vint_low we_low out_low out_low held_channel
xgainmid vdda vddd vint_mid we_mid out_mid out_mid held_channel
xgainhigh vdda vddd vint_high we_high out_high out_high held_channel
.nodeset v(out_low)={vint-0.6} v(out_mid)={vint} v(out_high)={vint+0.6}
.nodeset v(xgainhigh.xchannel.xcomparator_left)=0.9 v(xgainhigh.xchannel.xcomparator_right)=0
.nodeset v(xgainhigh.xchannel.xcomparator_gain)=0 v(xgainhigh.xchannel.xcomparator_shift)={vdd}
.nodeset v(xgainhigh.xchannel.cmp)=0 $ OUT above VINT

* TRANSCONDUCTANCE
* OUT is held at AC ground through a 1 kF capacitor, so its current is gm times v(SUM). The DC path
* is buffered as above.
ebuffergm buffer_gm 0 out_gm 0 1
lfeedgm buffer_gm xgm.xchannel.sum 1e15
cdrivegm drive we_gm 1k
vshort out_gm short 0
cshort short 0 1k
xgm vdda vddd vint_gm we_gm out_gm out_gm held_channel
.nodeset v(out_gm)={vint}

* LOOP WITH THE SENSOR NETWORK
* The whole macro with FB as its own port, broken from OUT below. The 1e15 H inductor from OUT to
* WE closes the DC path only, through R_ISO to SUM, and the OTA supplies the sink's Iref through
* it, as in the loop's cycles with D high. The level shift holds OUT about 0.2 V below VINT, beyond
* the lower trip point, so the comparator has one state, CMP high, the one that leads to D high.
* With OUT at VINT the operating point at ss_cold landed with the comparator's latch balanced
* between its states.
vce ce 0 {vint}
csensor we ce 5n
iin ce we dc 0
xloop vdda vddd vint we out fb held_channel
vshift we_dc out 0.2
lfeed we_dc we 1e15
.nodeset v(out)={vint-0.2} v(we)={vint}

* LOOP BREAK
vbreak fb out dc 0 ac 0
ibreak 0 out dc 0 ac 0

* OPERATING POINT
* With the default gmin of 1e-12 S the operating point of the earlier core bench failed every gmin
* and source step at some VINT (tt 1.95 to 2.05 V, ss_cold 1.7 V), and 1e-15 S cured it. At ss_cold
* Newton needs more than the default 100 iterations for the five macros. An operating point costs
* more than an AC run, so the gain shares the run of the voltage injection, and the offset is read
* from that run's operating point.
.option gmin=1e-15 keepopinfo itl1=300

.save v(vint) v(vint_mid) i(vshort) v(out) v(fb) i(vbreak)
.save i(lfeedlow) i(lfeedmid) i(lfeedhigh) i(lfeedgm)
.save v(out_low) v(out_mid) v(out_high) v(xgainlow.xchannel.sum) v(xgainmid.xchannel.sum)
.save v(xgainhigh.xchannel.sum) v(xgm.xchannel.sum)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* GAIN AND VOLTAGE INJECTION
* The gain is read at 1 mHz, the sweep's first point.
alter vdrive acmag=1
alter vbreak acmag=1
ac dec 40 1m 1g
let gain_low = db(v(out_low)/v(xgainlow.xchannel.sum))
let gain_mid = db(v(out_mid)/v(xgainmid.xchannel.sum))
let gain_high = db(v(out_high)/v(xgainhigh.xchannel.sum))
let gain_low_db = gain_low[0]
let gain_mid_db = gain_mid[0]
let gain_high_db = gain_high[0]
* lowest of the three levels
let gain_db = gain_mid_db
if gain_low_db < gain_db
  let gain_db = gain_low_db
end
if gain_high_db < gain_db
  let gain_db = gain_high_db
end
echo "gain_db = $&gain_db"
let gm_us = 1e6 * mag(i(vshort)[0] / v(xgm.xchannel.sum)[0])
echo "gm_us = $&gm_us"
wrdata loop_voltage.txt v(out) v(fb)

* OFFSET
* SUM - VINT of the macro at OUT = VINT, in that run's operating point, the deck's first.
setplot op1
let offset_mv = 1e3 * (v(xgainmid.xchannel.sum) - v(vint_mid))
echo "offset_mv = $&offset_mv"

* INNER CONNECTIONS
* Each buffer carries the sink's Iref only if its inductor reaches SUM.
let feedback_na = 1e9 * abs(i(lfeedlow))
let feedback = 1e9 * abs(i(lfeedmid))
if feedback lt feedback_na
  let feedback_na = feedback
end
let feedback = 1e9 * abs(i(lfeedhigh))
if feedback lt feedback_na
  let feedback_na = feedback
end
let feedback = 1e9 * abs(i(lfeedgm))
if feedback lt feedback_na
  let feedback_na = feedback
end
echo "feedback_na = $&feedback_na"
if feedback_na lt 100
  echo ota bench: a feedback inductor does not reach SUM
  quit 1
end

* CURRENT INJECTION
alter vdrive acmag=0
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 40 1m 1g
wrdata loop_current.txt i(vbreak)
.endc
.end

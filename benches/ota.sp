ostium integrator, OTA gain and loop stability
.include ../blocks/bias_shared.spice
.include ../blocks/bias.spice
.include ../blocks/integrator.spice
.include ../blocks/riso.spice
.include ../blocks/comparator.spice
.include ../blocks/iref_n.spice
.include ../blocks/iref_p.spice
.include ../blocks/switch_pair.spice
.include ../blocks/ostium.spice
.param vdd=3.3 vddd=1.2 vint=1.5

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vint vint_source 0 {vint}
rint vint_source vint 1k

* OPEN-LOOP GAIN AT THREE OUTPUT LEVELS
* Each copy has its DC path closed by a 1e15 H inductor through a level shift, which puts OUT
* 0.6 V below, at or 0.6 V above VINT. A 1 kF capacitor drives SUM at the analysis frequencies.
vshiftlow sum_low_dc out_low 0.6
vshifthigh sum_high_dc out_high -0.6
lfeedlow sum_low_dc sum_low 1e15
lfeedmid out_mid sum_mid 1e15
lfeedhigh sum_high_dc sum_high 1e15
vdrive drive 0 dc 0 ac 0
cdrivelow drive sum_low 1k
cdrivemid drive sum_mid 1k
cdrivehigh drive sum_high 1k
iotalow iota_low 0 0.5u
iotamid iota_mid 0 0.5u
iotahigh iota_high 0 0.5u
xgainlow vdda 0 iota_low vint sum_low out_low out_low integrator
vmid vdda vdda_mid 0
xgainmid vdda_mid 0 iota_mid vint sum_mid out_mid out_mid integrator
xgainhigh vdda 0 iota_high vint sum_high out_high out_high integrator

* TRANSCONDUCTANCE
* OUT is held at AC ground through a 1 kF capacitor, so its current is gm times v(SUM).
lfeedgm out_gm sum_gm 1e15
cdrivegm drive sum_gm 1k
vshort out_gm short 0
cshort short 0 1k
iotagm iota_gm 0 0.5u
xgm vdda 0 iota_gm vint sum_gm out_gm out_gm integrator

* LOOP WITH THE SENSOR NETWORK
* The whole core is the load: switch_pair cascodes on SUM, the comparator on OUT, D held high.
vce ce 0 {vint}
csensor we ce 5n
iin ce we dc 0
ibias vdda ibias 1u
vdecision dq_source 0 {vddd}
rdecision dq_source dq 1k
xcore vdda vddd 0 ibias vint we sum out fb dq cmp ostium_core
lfeed out sum 1e15
.nodeset v(ibias)=1.85 v(xcore.gb)=0.85 v(xcore.gpb)={vdd-0.95}
.nodeset v(xcore.vcp)={vdd-2} v(xcore.ifeed)=1.3 v(xcore.gp)={vdd-1.3}
.nodeset v(xcore.xswitch_pair.shifta)=0 v(xcore.xswitch_pair.shiftb)={vdd}

* LOOP BREAK
vbreak fb out dc 0 ac 0
ibreak 0 out dc 0 ac 0

* OPERATING POINT
* With the default gmin of 1e-12 S the operating point failed every gmin and source step at some VINT
* (tt 1.95 to 2.05 V, ss_cold 1.7 V), and the transient op then stopped. With 1e-15 S it converged at every
* VINT from 1.0 to 2.3 V in steps of 50 mV, with SUM - VINT the same to six digits wherever both converged.
.option gmin=1e-15

.save v(vint) i(vshort) v(sum_gm) v(out) v(fb) i(vbreak) i(vmid) v(out_low) v(out_mid) v(out_high) v(sum_low) v(sum_mid) v(sum_high)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let offset_mv = 1e3 * (v(sum_mid) - v(vint))
let integrator_ua = 1e6 * i(vmid)
echo "offset_mv = $&offset_mv"
echo "integrator_ua = $&integrator_ua"

* GAIN
alter vdrive acmag=1
ac dec 5 1m 10
let gain_low = db(v(out_low)/v(sum_low))
let gain_mid = db(v(out_mid)/v(sum_mid))
let gain_high = db(v(out_high)/v(sum_high))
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
let gm_us = 1e6 * mag(i(vshort)[0] / v(sum_gm)[0])
echo "gm_us = $&gm_us"
alter vdrive acmag=0

* VOLTAGE INJECTION
alter vbreak acmag=1
ac dec 40 10 1g
wrdata loop_voltage.txt v(out) v(fb)

* CURRENT INJECTION
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 40 10 1g
wrdata loop_current.txt i(vbreak)
.endc
.end

ostium integrator alone, OTA DC gain at three output levels
.include ../blocks/integrator.spice
.param vdd=3.3 vint=1.5

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vint vint 0 {vint}
iota iota 0 0.5u

* LOADS
* SUM carries the 100 kOhm isolation resistor and the 5 nF electrode, OUT the comparator input.
rsensor sum we 100k
csensor we vint 5n
cload out 0 20f

* DC PATH AND DRIVE
* The 1e15 H inductor closes the DC loop through a level shift, so OUT settles at SUM minus the
* shift. The 1 kF capacitor drives SUM at the analysis frequencies.
vshift shifted out dc 0
lfeed shifted sum 1e15
vdrive drive 0 dc 0 ac 1
cdrive drive sum 1k

xdut vdda 0 iota vint sum out out integrator

.save v(sum) v(out)

.control
set num_threads=1

* OUT 0.6 V BELOW, AT AND ABOVE VINT
* Each level runs in a plot of its own, so the gains are kept in variables.
alter vshift dc=0.6
ac dec 5 1m 10
let gain = db(v(out)[0]/v(sum)[0])
set gain_low = $&gain
alter vshift dc=0
ac dec 5 1m 10
let gain = db(v(out)[0]/v(sum)[0])
set gain_mid = $&gain
alter vshift dc=-0.6
ac dec 5 1m 10
let gain = db(v(out)[0]/v(sum)[0])
set gain_high = $&gain
echo "gain_low_db = $gain_low"
echo "gain_mid_db = $gain_mid"
echo "gain_high_db = $gain_high"

* LOWEST OF THE THREE
let gain_db = $gain_mid
if $gain_low < gain_db
  let gain_db = $gain_low
end
if $gain_high < gain_db
  let gain_db = $gain_high
end
echo "gain_db = $&gain_db"
.endc
.end

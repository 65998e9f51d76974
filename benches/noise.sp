ostium input-referred current noise, an estimate from .noise in both switch states
.include ../blocks/bias_shared.spice
.include ../blocks/bias.spice
.include ../blocks/integrator.spice
.include ../blocks/riso.spice
.include ../blocks/comparator.spice
.include ../blocks/iref_n.spice
.include ../blocks/iref_p.spice
.include ../blocks/switch_pair.spice
.include ../blocks/ostium.spice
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
vdecision dq_source 0 {decision*vddd}
rdecision dq_source dq 200

* CORE
* The 1e15 H inductor closes the integrator's DC path only; its corner with Cint lies near 3 mHz.
xcore vdda vddd 0 ibias vint we sum out fb dq cmp ostium_core
ldc out sum 1e15

* CINT CURRENT PROBE
* The conversion averages the current into Cint, so its noise is read there, as a noiseless
* 1 V/A transresistance. Referred to the input at DC, where one ampere in Iin is one in Cint.
vsense out fb 0
hsense sense 0 vsense 1

* STARTING GUESSES
.nodeset v(ibias)=1.85 v(xcore.gb)=0.85 v(xcore.gpb)={vdd-0.95}
.nodeset v(xcore.vcp)={vdd-2} v(xcore.ifeed)=1.3 v(xcore.gp)={vdd-1.3}
.nodeset v(xcore.xswitch_pair.shifta)={vdd*(1-decision)} v(xcore.xswitch_pair.shiftb)={vdd*decision}

* OPERATING POINT
* As in benches/ota.sp: with the default gmin of 1e-12 S the operating point failed every gmin and source
* step at VINT = 2.0 V at tt, and with 1e-15 S it converges.
.option gmin=1e-15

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

ostium capacitances bench: Cint and the capacitance at SUM on the whole core
.include ../../blocks/bias_shared.spice
.include ../../blocks/bias.spice
.include ../../blocks/integrator.spice
.include ../../blocks/riso.spice
.include ../../blocks/comparator.spice
.include ../../blocks/iref_n.spice
.include ../../blocks/iref_p.spice
.include ../../blocks/switch_pair.spice
.include ../../blocks/ostium.spice
.param vdd=3.3 vddd=1.2 vint=1.5

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 1u
vint vint 0 {vint}

* CORE WITH SUM AND OUT HELD
* The whole core loads SUM: R_ISO with its body, the switch_pair's output cascodes, the OTA's
* input and the wire load. WE is held at VINT, since the 5 nF electrode is a short at 100 kHz.
* An AC drive on OUT or SUM returns the capacitance between the driven node and the rest in the
* current of vsum. D is held high, as in the loop bench's first cycles.
vwe we 0 {vint}
vsum sum 0 dc {vint} ac 0
vout out 0 dc {vint} ac 0
vdecision dq_source 0 {vddd}
rdecision dq_source dq 1k
xcore vdda vddd 0 ibias vint we sum out out dq cmp ostium_core
.nodeset v(ibias)=1.85 v(xcore.gb)=0.85 v(xcore.gpb)={vdd-0.95}
.nodeset v(xcore.vcp)={vdd-2} v(xcore.ifeed)=1.3 v(xcore.gp)={vdd-1.3}
.nodeset v(xcore.xswitch_pair.shifta)=0 v(xcore.xswitch_pair.shiftb)={vdd}
.option gmin=1e-15

.control
set num_threads=1
op

* CINT
alter vout acmag=1
ac lin 1 100k 100k
let c_int_pf = 1e12*imag(i(vsum))/(2*pi*100e3)
print c_int_pf
set cint = "$&c_int_pf"

* SUM TO EVERY OTHER NODE
alter vout acmag=0
alter vsum acmag=1
ac lin 1 100k 100k
let c_sum_pf = -1e12*imag(i(vsum))/(2*pi*100e3) - $cint
print c_sum_pf
.endc
.end

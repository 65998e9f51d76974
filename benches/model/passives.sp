ostium model bench: R_ISO, Cint and the summing node's capacitance
.include ../../blocks/riso.spice
.include ../../blocks/integrator.spice
.param vdd=3.3 vint=1.5

* R_ISO
* 10 mV across it, the drop of 100 nA
vwe we 0 {vint+0.01}
vsumr sum_r 0 {vint}
xriso we sum_r 0 riso

* INTEGRATOR
* SUM and OUT each sit on a source at VINT, with FB on OUT as in the core. An AC drive on OUT or
* SUM returns the capacitance between the driven node and the rest in the current of vsum.
vdda vdda 0 {vdd}
vint vint 0 {vint}
iota iota 0 0.5u
vsum sum 0 dc {vint} ac 0
vout out 0 dc {vint} ac 0
xint vdda 0 iota vint sum out out integrator

.control
set num_threads=1
op
let r_iso_kohm = -1e-3*0.01/i(vwe)
print r_iso_kohm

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

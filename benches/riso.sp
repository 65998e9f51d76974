ostium riso bench: R_ISO from the current at 10 mV across it
.include ../blocks/riso.spice
.param vint=1.5

* 10 mV across R_ISO, the drop of 100 nA, with SUM at VINT
vwe we 0 {vint+0.01}
vsum sum 0 {vint}
xdut we sum 0 riso

.control
set num_threads=1
op
let r_iso_kohm = -1e-3*0.01/i(vwe)
print r_iso_kohm
.endc
.end

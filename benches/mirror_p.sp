ostium iref_p bench: source against a bench current out of the diode

.lib cornerMOShv.lib mos_tt
.param vdd=3.3

.include ../blocks/iref_p.spice

* SUPPLY AND DIODE FEED
vdda vdda 0 {vdd}
ifeed gp 0 125n

* OUTPUT
* SOURCE is held near its level at the switch cascode's source in the iref bench at tt.
vsource source_force 0 {vdd-0.95}
rsource source_force source 10k

* DEVICE UNDER TEST
xdut vdda gp source iref_p

.option method=gear reltol=1e-4

.control
set num_threads=1
save vsource#branch gp
op
let source_na = 1e9*vsource#branch
let source_error_pct = 100*(source_na/125 - 1)
let gate_v = v(gp)
print source_na source_error_pct gate_v
.endc
.end

ostium bias_shared bench: reference leg against a quarter of IBIAS

.lib cornerMOShv.lib mos_tt
.param vdd=3.3

.include ../blocks/bias_shared.spice

* SUPPLIES AND REFERENCE
* IBIAS comes from a supply of its own, so the VDDA pin carries only the reference leg.
vdda vdda 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u

* STARTING GUESSES
.nodeset v(ibias)=1.85 v(gb)=0.85 v(gpb)={vdd-0.95} v(vcp)={vdd-2}

* DEVICE UNDER TEST
xdut vdda 0 ibias gb gpb vcp bias_shared

.option method=gear reltol=1e-4

.control
set num_threads=1
save vdda#branch gb gpb vcp ibias
op
let reference_na = -1e9*vdda#branch
let reference_error_pct = 100*(reference_na/250 - 1)
let gb_v = v(gb)
let gpb_v = v(gpb)
let vcp_v = v(vcp)
let vcn_v = v(ibias)
print reference_na reference_error_pct gb_v gpb_v vcp_v vcn_v
.endc
.end

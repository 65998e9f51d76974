ostium bias bench: feed out of IFEED against the shared PMOS diode

.lib cornerMOShv.lib mos_tt
.param vdd=3.3

.include ../blocks/bias_shared.spice
.include ../blocks/bias.spice

* SUPPLIES AND REFERENCE
* bias_shared has a VDDA supply of its own, which carries only the PMOS diode's current, and
* IBIAS comes from a third supply.
vdda vdda 0 {vdd}
vshared vdda_shared 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u

* LOADS AT IOTA AND ICMP
xiotaload iota iota vdda vdda sg13_hv_pmos w=10u l=4u ng=10
xicmpload icmp icmp vdda vdda sg13_hv_pmos w=5u l=4u ng=5

* FEED
* Held where iref_n's diode sits in the iref bench at tt.
vfeed feed 0 1.3

* STARTING GUESSES
.nodeset v(ibias)=1.85 v(gb)=0.85 v(gpb)={vdd-0.95} v(vcp)={vdd-2} v(iota)={vdd-1} v(icmp)={vdd-1}

* DEVICE UNDER TEST
xbias_shared vdda_shared 0 ibias gb gpb vcp bias_shared
xdut vdda 0 ibias gb gpb vcp iota icmp feed bias

.option method=gear reltol=1e-4

.control
set num_threads=1
save vshared#branch vfeed#branch gb gpb vcp xdut.feed_drain
op
let diode_na = -1e9*vshared#branch
let feed_na = 1e9*vfeed#branch
let feed_error_pct = 100*(2*feed_na/diode_na - 1)
let feed_drain_v = v(xdut.feed_drain)
print diode_na feed_na feed_error_pct feed_drain_v
.endc
.end

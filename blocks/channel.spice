.subckt channel VDDA VDDD VSS GB GPB VCP VCN VINT WE CLK D OUT FB

* One converter channel: every cell but bias_shared, which feeds one channel or four through the
* gate lines GB, GPB, VCP and VCN. FB is the integrator's feedback plate; the level above joins it
* to OUT, so a bench can break the loop there.

* BIAS
* The channel's own output units from the shared gate lines.
xbias VDDA VSS VCN GB GPB VCP IOTA ICMP IFEED bias

* INTEGRATOR
xriso WE SUM VSS riso
xintegrator VDDA VSS IOTA VINT SUM OUT FB integrator

* REFERENCE SOURCES
xiref_n VSS VCN IFEED SINK GP iref_n
xiref_p VDDA GP SOURCE iref_p
xswitch_pair VDDA VDDD VSS D SUM SINK SOURCE VCN VCP switch_pair

* COMPARATOR
xcomparator VDDA VDDD VSS VINT OUT ICMP CMP comparator

* DECISION FLIP-FLOP
* RESET_B is tied high: a held decision would saturate the integrator and drag the electrode.
xff D CLK CMP VDDD VDDD VSS sg13g2_dfrbpq_1
.ends

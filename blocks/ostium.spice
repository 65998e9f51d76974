.subckt ostium_core VDDA VDDD VSS IBIAS VINT WE SUM OUT FB DQ CMP

* BIAS
* IBIAS is also the NMOS cascode gate line. bias_shared holds the diodes and the reference leg, and
* the channel's bias holds its own output units from GB and GPB.
xbias_shared VDDA VSS IBIAS GB GPB VCP bias_shared
xbias VDDA VSS IBIAS GB GPB VCP IOTA ICMP IFEED bias

* INTEGRATOR
xriso WE SUM VSS riso
xintegrator VDDA VSS IOTA VINT SUM OUT FB integrator

* REFERENCE SOURCES
xiref_n VSS IBIAS IFEED SINK GP iref_n
xiref_p VDDA GP SOURCE iref_p
xswitch_pair VDDA VDDD VSS DQ SUM SINK SOURCE IBIAS VCP switch_pair

* COMPARATOR
xcomparator VDDA VDDD VSS VINT OUT ICMP CMP comparator

* WIRE LOADS
* Between the cells, until the channel is drawn whole. bias abuts bias_shared with the gate lines
* running straight on, so GB, GPB, VCP and VCN carry the cells' own extracted wiring alone.
xcwsum SUM VSS cparasitic c=15f
xcwout OUT VSS cparasitic c=10f
xcwfb FB VSS cparasitic c=5f
xcwvint VINT VSS cparasitic c=10f
xcwsink SINK VSS cparasitic c=8f
xcwsource SOURCE VSS cparasitic c=8f
xcwgp GP VSS cparasitic c=8f
xcwfeed IFEED VSS cparasitic c=8f
xcwiota IOTA VSS cparasitic c=5f
xcwicmp ICMP VSS cparasitic c=5f
xcwdq DQ VSS cparasitic c=5f
xcwcmp CMP VSS cparasitic c=5f
.ends

.subckt ostium VDDA VDDD VSS IBIAS VINT WE CLK D
xcore VDDA VDDD VSS IBIAS VINT WE SUM OUT OUT D CMP ostium_core

* DECISION FLIP-FLOP
* RESET_B is tied high: a held decision would saturate the integrator and drag the electrode.
xff D CLK CMP VDDD VDDD VSS sg13g2_dfrbpq_1
.ends

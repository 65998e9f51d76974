.subckt bias VDDA VSS IBIAS IOTA ICMP IFEED VCP

* NMOS REFERENCE
* IBIAS doubles as the NMOS cascode gate line (VCN) for iref_n and switch_pair, one VGS of xvcn above GB.
* Unit arrays here use m, since none of them sets I+ against I-; the kit scales their mismatch by sqrt(m).
xvcn IBIAS IBIAS GB VSS sg13_hv_nmos w=1u l=2u ng=1 $ moderate inversion at 1 uA, lifts weak cascode sources about 0.15 V above GB
xdiode GB GB VSS VSS sg13_hv_nmos w=4u l=96u ng=1 m=8 $ eight units of 125 nA at gm/ID 7; 4 um keeps the shared width error at 0.08 %

* IOTA AND ICMP SINKS
xiota iota_drain GB VSS VSS sg13_hv_nmos w=4u l=96u ng=1 m=4 $ four diode units, 0.5 uA
xiotacascode IOTA IBIAS iota_drain VSS sg13_hv_nmos w=0.5u l=2u ng=1 $ density of xvcn, so the drain sits at GB
xicmp icmp_drain GB VSS VSS sg13_hv_nmos w=4u l=96u ng=1 m=2 $ two diode units, 0.25 uA
xicmpcascode ICMP IBIAS icmp_drain VSS sg13_hv_nmos w=0.5u l=4u ng=1 $ density of xvcn

* PMOS REFERENCE SINK
* No cascode here, since two PMOS VSG and a cascoded NMOS do not fit in 3.0 V at ss and -40 C.
* This leg sets Iref, the converter's gain, so it is two separate instances: copies made with m
* share one draw, and a single unit gave Iref a sigma of 0.58 % at ss_cold against 0.35 % now.
xreference1 VCP GB VSS VSS sg13_hv_nmos w=4u l=96u ng=1 $ two separate diode units, 250 nA, set Iref
xreference2 VCP GB VSS VSS sg13_hv_nmos w=4u l=96u ng=1

* PMOS REFERENCE AND VCP
xpdiode GPB GPB VDDA VDDA sg13_hv_pmos w=2.5u l=90u ng=1 m=8 $ eight units at gm/ID 6.5, 250 nA
xvcp VCP VCP GPB VDDA sg13_hv_pmos w=4u l=1u ng=1 $ density of the PMOS cascodes, so their sources sit at GPB

* FEED TO IREF_N
xfeed feed_drain GPB VDDA VDDA sg13_hv_pmos w=2.5u l=90u ng=1 m=4 $ half of xpdiode, 125 nA
xfeedcascode IFEED VCP feed_drain VDDA sg13_hv_pmos w=2u l=1u ng=1 $ weak inversion at 125 nA, density of xvcp

* WIRE LOADS
xcvcn IBIAS VSS cparasitic c=10f
xcgb GB VSS cparasitic c=20f
xcgpb GPB VDDA cparasitic c=10f
xcvcp VCP VSS cparasitic c=10f
xcfeed IFEED VSS cparasitic c=5f
.ends

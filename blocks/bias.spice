.subckt bias VDDA VSS IBIAS GB GPB VCP IOTA ICMP IFEED

* IOTA AND ICMP SINKS
* Units of the shared NMOS diode. IBIAS is the cascode gate line (VCN).
xiota iota_drain GB VSS VSS sg13_hv_nmos w=4u l=96u ng=1 m=4 $ four diode units, 0.5 uA
xiotacascode IOTA IBIAS iota_drain VSS sg13_hv_nmos w=0.5u l=2u ng=1 $ density of xvcn, so the drain sits at GB
xicmp icmp_drain GB VSS VSS sg13_hv_nmos w=4u l=96u ng=1 m=2 $ two diode units, 0.25 uA
xicmpcascode ICMP IBIAS icmp_drain VSS sg13_hv_nmos w=0.5u l=4u ng=1 $ density of xvcn

* FEED TO IREF_N
* The feed sets the channel's Iref against the shared PMOS diode, so its four units are separate
* instances: copies made with m share one mismatch draw.
xfeed1 feed_drain GPB VDDA VDDA sg13_hv_pmos w=2.5u l=90u ng=1 $ four units of xpdiode's eight, 125 nA
xfeed2 feed_drain GPB VDDA VDDA sg13_hv_pmos w=2.5u l=90u ng=1
xfeed3 feed_drain GPB VDDA VDDA sg13_hv_pmos w=2.5u l=90u ng=1
xfeed4 feed_drain GPB VDDA VDDA sg13_hv_pmos w=2.5u l=90u ng=1
xfeedcascode IFEED VCP feed_drain VDDA sg13_hv_pmos w=2u l=1u ng=1 $ weak inversion at 125 nA, density of xvcp
.ends

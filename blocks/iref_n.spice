.subckt iref_n VSS VCN GN SINK OUT2

* DIODE
xdiode1 GN GN diode_1 VSS sg13_hv_nmos w=1.2u l=28u ng=1 $ gm/ID 3 at 125 nA, eight 1.2/28 segments, WL 269 um2 for matching
xdiode2 diode_1 GN diode_2 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xdiode3 diode_2 GN diode_3 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xdiode4 diode_3 GN diode_4 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xdiode5 diode_4 GN diode_5 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xdiode6 diode_5 GN diode_6 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xdiode7 diode_6 GN diode_7 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xdiode8 diode_7 GN VSS VSS sg13_hv_nmos w=1.2u l=28u ng=1

* SINK
xsink1 SINK GN sink_1 VSS sg13_hv_nmos w=1.2u l=28u ng=1 $ copy of the diode, segment for segment
xsink2 sink_1 GN sink_2 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xsink3 sink_2 GN sink_3 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xsink4 sink_3 GN sink_4 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xsink5 sink_4 GN sink_5 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xsink6 sink_5 GN sink_6 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xsink7 sink_6 GN sink_7 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xsink8 sink_7 GN VSS VSS sg13_hv_nmos w=1.2u l=28u ng=1

* SECOND OUTPUT
xsecond1 drain2 GN second_1 VSS sg13_hv_nmos w=1.2u l=28u ng=1 $ copy of the diode, segment for segment
xsecond2 second_1 GN second_2 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xsecond3 second_2 GN second_3 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xsecond4 second_3 GN second_4 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xsecond5 second_4 GN second_5 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xsecond6 second_5 GN second_6 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xsecond7 second_6 GN second_7 VSS sg13_hv_nmos w=1.2u l=28u ng=1
xsecond8 second_7 GN VSS VSS sg13_hv_nmos w=1.2u l=28u ng=1
xcascode2 OUT2 VCN drain2 VSS sg13_hv_nmos w=1u l=1u ng=1 $ density of the switch_pair cascodes, so drain2 sits with SINK
.ends

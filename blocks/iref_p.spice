.subckt iref_p VDDA GP SOURCE

* DIODE
xdiode1 GP GP diode_1 VDDA sg13_hv_pmos w=2.5u l=14u ng=1 $ gm/ID 3 at 125 nA, eight 2.5/14 segments, WL 280 um2 for matching
xdiode2 diode_1 GP diode_2 VDDA sg13_hv_pmos w=2.5u l=14u ng=1
xdiode3 diode_2 GP diode_3 VDDA sg13_hv_pmos w=2.5u l=14u ng=1
xdiode4 diode_3 GP diode_4 VDDA sg13_hv_pmos w=2.5u l=14u ng=1
xdiode5 diode_4 GP diode_5 VDDA sg13_hv_pmos w=2.5u l=14u ng=1
xdiode6 diode_5 GP diode_6 VDDA sg13_hv_pmos w=2.5u l=14u ng=1
xdiode7 diode_6 GP diode_7 VDDA sg13_hv_pmos w=2.5u l=14u ng=1
xdiode8 diode_7 GP VDDA VDDA sg13_hv_pmos w=2.5u l=14u ng=1

* SOURCE
xsource1 SOURCE GP source_1 VDDA sg13_hv_pmos w=2.5u l=14u ng=1 $ copy of the diode, segment for segment
xsource2 source_1 GP source_2 VDDA sg13_hv_pmos w=2.5u l=14u ng=1
xsource3 source_2 GP source_3 VDDA sg13_hv_pmos w=2.5u l=14u ng=1
xsource4 source_3 GP source_4 VDDA sg13_hv_pmos w=2.5u l=14u ng=1
xsource5 source_4 GP source_5 VDDA sg13_hv_pmos w=2.5u l=14u ng=1
xsource6 source_5 GP source_6 VDDA sg13_hv_pmos w=2.5u l=14u ng=1
xsource7 source_6 GP source_7 VDDA sg13_hv_pmos w=2.5u l=14u ng=1
xsource8 source_7 GP VDDA VDDA sg13_hv_pmos w=2.5u l=14u ng=1
.ends

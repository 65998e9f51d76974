.subckt bias_shared VDDA VSS IBIAS GB GPB VCP

* NMOS REFERENCE
* IBIAS doubles as the NMOS cascode gate line (VCN) of every channel, one VGS of xvcn above GB.
xvcn IBIAS IBIAS GB VSS sg13_hv_nmos w=1u l=2u ng=1 $ moderate inversion at 1 uA, lifts weak cascode sources about 0.15 V above GB
xdiode GB GB VSS VSS sg13_hv_nmos w=4u l=96u ng=1 m=8 $ eight units of 125 nA at gm/ID 7; 4 um keeps the shared width error at 0.08 %

* PMOS REFERENCE SINK
* No cascode here, since two PMOS VSG and a cascoded NMOS do not fit in 3.0 V at ss and -40 C.
* This leg sets Iref of every channel, so it is two separate instances: copies made with m
* share one draw, and a single unit gave Iref a sigma of 0.58 % at ss_cold against 0.35 %.
xreference1 VCP GB VSS VSS sg13_hv_nmos w=4u l=96u ng=1 $ two separate diode units, 250 nA, set Iref
xreference2 VCP GB VSS VSS sg13_hv_nmos w=4u l=96u ng=1

* PMOS REFERENCE AND VCP
xpdiode GPB GPB VDDA VDDA sg13_hv_pmos w=2.5u l=90u ng=1 m=8 $ eight units at gm/ID 6.5, 250 nA
xvcp VCP VCP GPB VDDA sg13_hv_pmos w=4u l=1u ng=1 $ density of the PMOS cascodes, so their sources sit at GPB
.ends

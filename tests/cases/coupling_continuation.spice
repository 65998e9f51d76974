* channel, extracted by Magic, with long lines wrapped
.subckt channel VDDA VDDD VSS GB GPB VCP VCN VINT WE CLK D OUT
+ FB
X0 xswitch_pair_dbar D VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X1 xswitch_pair_shifta D VSS VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X2 xswitch_pair_shiftb xswitch_pair_dbar VSS VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X3 xswitch_pair_dhigh xswitch_pair_shifta VSS VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X4 xswitch_pair_dlow xswitch_pair_shiftb VSS VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X5 xswitch_pair_sink_out xswitch_pair_dhigh SINK VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X7 xcomparator_RIGHT OUT xcomparator_TAIL xcomparator_TAIL sg13_hv_pmos ad=0.41p pd=3.08u as=0.41p ps=3.08u w=1.2u l=5u pre_layout=0
X8 xcomparator_LEFT xcomparator_RIGHT VSS VSS sg13_hv_nmos ad=0.22p pd=1.98u as=0.22p ps=1.98u w=0.65u l=5u pre_layout=0
X9 xcomparator_GAIN xcomparator_LEFT VSS VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
X10 xcomparator_SHIFT xcomparator_GAIN xcomparator_HEAD VDDA sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X11 CMP xcomparator_SHIFT VSS VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X12 xff_net5 xff_clkneg xff_net12 VSS sg13_lv_nmos ad=0.14p pd=1.5u as=0.08p ps=0.8u w=0.42u l=0.13u
X13 xff_clkneg CLK VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=0.74u l=0.13u
X14 D xff_net1 VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=0.74u l=0.13u
X15 xff_net1 xff_net5 VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=0.74u l=0.13u
X16 xff_net12 CMP VSS VSS sg13_lv_nmos ad=0.14p pd=1.5u as=0.14p ps=1.5u w=0.42u l=0.13u
X17 SUM FB cap_cmim l=40.77u w=40.77u
X18 WE SUM VSS rhigh w=1u l=16.8u b=0
X19 OUT xintegrator_FOLDR VDDA VDDA sg13_hv_pmos ad=1.7p pd=11u as=1.7p ps=11u w=5u l=4u pre_layout=0
X6 SUM VCN
+ xswitch_pair_sink_out VSS sg13_hv_nmos ad=0.34p pd=2.68u
+ as=0.34p ps=2.68u w=1u l=1u pre_layout=0
Cw0 SUM
+ CLK 0.012f
Cw1 CLK SUM 3a
Cw2 sum xswitch_pair_dhigh
* Comment lines between continuations are skipped.
+ 2.5e-6p
Cw3 OUT CMP 4e-8n
Cw4 OUT
+ xcomparator_SHIFT
+ 1.5e-11u
Cw5 SUM xff_net5 1e-15m
Cw6 D OUT 7e-24meg
Cw7 OUT xswitch_pair_dbar 20aF
Cw8 SUM xcomparator_GAIN 0.5e-18 m=2
Cw9 OUT xcomparator_LEFT 1e-18 $ trailing comment
Cw10 SUM VSS 0.6p
.ends channel

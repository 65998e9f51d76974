* channel, extracted by Magic
.subckt bias_shared VDDA VSS IBIAS GB GPB VCP
X0 GB GB VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
Cw0 GB VSS 1.2e-15
Cw1 a_1210_n340# CLK 1e-12
.ends bias_shared
.subckt channel VDDA VDDD VSS GB GPB VCP VCN VINT WE CLK D OUT FB
X0 xswitch_pair_dbar D VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X1 xswitch_pair_shifta D VSS VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X2 xswitch_pair_shiftb xswitch_pair_dbar VSS VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X3 xswitch_pair_dhigh xswitch_pair_shifta VSS VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X4 xswitch_pair_dlow xswitch_pair_shiftb VSS VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X5 xswitch_pair_sink_out xswitch_pair_dhigh SINK VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X6 a_1210_n340# VCN xswitch_pair_sink_out VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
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
X17 a_1210_n340# FB cap_cmim l=40.77u w=40.77u
X18 WE a_1210_n340# VSS rhigh w=1u l=16.8u b=0
X19 OUT xintegrator_FOLDR VDDA VDDA sg13_hv_pmos ad=1.7p pd=11u as=1.7p ps=11u w=5u l=4u pre_layout=0
Cw0 a_1210_n340# CLK 1.2e-17
Cw1 CLK a_1210_n340# 3e-18
Cw2 a_1210_n340# xswitch_pair_DHIGH 2.5e-18
Cw3 OUT CMP 4e-17
Cw4 OUT xcomparator_SHIFT 1.5e-17
Cw5 a_1210_n340# xff_net5 1e-18
Cw6 D OUT 7e-18
Cw7 a_1210_n340# VSS 6.1428e-16
Cw8 CLK D 5e-16
Cw9 a_1210_n340# OUT 2e-17
Cw10 xcomparator_TAIL OUT 3e-17
Xc0 OUT xswitch_pair_dbar cparasitic c=0.02f
.ends channel
.subckt comparator VDDA VDDD VSS INP INN ICMP CMP
X0 CMP SHIFT VSS VSS sg13_hv_nmos w=0.5u l=0.45u
Cw0 INN CMP 1e-12
Cw1 a_1210_n340# CLK 1e-12
.ends comparator

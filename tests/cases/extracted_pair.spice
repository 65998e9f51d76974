* pair, extracted by Magic
.subckt pair VDD VSS IN OUT
X0 out IN tail VDD sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X1 tail IN out VDD sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X2 tail tail tail tail sg13_hv_pmos ad=3.4p pd=20.68u as=100p ps=970u w=10u l=0.45u pre_layout=0
X3 tail VSS VDD VDD sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X4 VDD VSS tail VDD sg13_hv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X5 OUT VSS VDD VDD sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X6 out IN VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X7 out IN VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=2u l=4u pre_layout=0
X8 IN OUT cap_cmim l=10u w=10u
Cw0 out VSS 1.5e-15
.ends pair

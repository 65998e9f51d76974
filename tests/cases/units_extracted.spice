* units, four fingers of two separate instances and two of one instance with m=2
.subckt units VDD OUT IN
X0 MID IN VDD VDD sg13_hv_pmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=90u
X1 VDD IN MID VDD sg13_hv_pmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=90u
X2 DRAIN IN VDD VDD sg13_hv_pmos ad=1.7p pd=11.36u as=1.7p ps=11.36u w=5u l=90u ng=2
X3 DRAIN IN VDD VDD sg13_hv_pmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=90u
.ends

.subckt units VDD OUT IN
xpair MID IN VDD VDD feed
xone DRAIN IN VDD VDD sg13_hv_pmos w=2.5u l=90u ng=1 m=2
.ends

.subckt feed D G S B
xunit1 D G S B sg13_hv_pmos w=2.5u l=90u ng=1
xunit2 D G S B sg13_hv_pmos w=2.5u l=90u ng=1
.ends

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@VDDA @@VDDD @@VSS @@GB @@GPB @@VCP @@VCN @@VINT @@WE @@CLK @@D @@OUT @@FB channel"
template="name=x1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 -120 120 120 120 {}
L 4 -120 -120 -120 120 {}
L 4 120 -120 120 120 {}
L 4 -40 -140 -40 -120 {}
L 4 80 -140 80 -120 {}
L 4 -40 120 -40 140 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 120 -80 140 -80 {}
L 4 120 -60 140 -60 {}
L 4 120 0 140 0 {}
L 4 120 40 140 40 {}
L 4 120 60 140 60 {}
B 5 -42.5 -142.5 -37.5 -137.5 {name=VDDA dir=inout}
B 5 77.5 -142.5 82.5 -137.5 {name=VDDD dir=inout}
B 5 -42.5 137.5 -37.5 142.5 {name=VSS dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=GB dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=GPB dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=VCP dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=VCN dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VINT dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=WE dir=inout}
B 5 137.5 -82.5 142.5 -77.5 {name=CLK dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=D dir=out}
B 5 137.5 37.5 142.5 42.5 {name=OUT dir=out}
B 5 137.5 57.5 142.5 62.5 {name=FB dir=inout}
T {@symname} -40 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -145 0 0 0.2 0.2 {}
T {VDDA} -40 -115 0 0 0.2 0.2 {hcenter=true}
T {VDDD} 80 -115 0 0 0.2 0.2 {hcenter=true}
T {VSS} -40 103 0 0 0.2 0.2 {hcenter=true}
T {VINT} -115 -64 0 0 0.2 0.2 {}
T {GB} -115 -4 0 0 0.2 0.2 {}
T {GPB} -115 16 0 0 0.2 0.2 {}
T {VCP} -115 36 0 0 0.2 0.2 {}
T {VCN} -115 56 0 0 0.2 0.2 {}
T {CLK} 115 -84 0 1 0.2 0.2 {}
T {D} 115 -64 0 1 0.2 0.2 {}
T {WE} 115 -4 0 1 0.2 0.2 {}
T {OUT} 115 36 0 1 0.2 0.2 {}
T {FB} 115 56 0 1 0.2 0.2 {}

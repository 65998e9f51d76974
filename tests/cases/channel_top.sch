v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 140 40 160 40 {lab=OUT}
N 160 40 180 40 {lab=OUT}
N 160 40 160 60 {lab=OUT}
N 140 60 160 60 {lab=OUT}
C {channel.sym} 0 0 0 0 {name=x1}
C {iopin.sym} -40 -140 3 0 {name=p1 lab=VDDA}
C {iopin.sym} 80 -140 3 0 {name=p2 lab=VDDD}
C {iopin.sym} -40 140 1 0 {name=p3 lab=VSS}
C {iopin.sym} -140 -60 0 1 {name=p4 lab=VINT}
C {iopin.sym} -140 0 0 1 {name=p5 lab=GB}
C {iopin.sym} -140 20 0 1 {name=p6 lab=GPB}
C {iopin.sym} -140 40 0 1 {name=p7 lab=VCP}
C {iopin.sym} -140 60 0 1 {name=p8 lab=VCN}
C {ipin.sym} 140 -80 0 1 {name=p9 lab=CLK}
C {opin.sym} 140 -60 0 0 {name=p10 lab=D}
C {iopin.sym} 140 0 0 0 {name=p11 lab=WE}
C {opin.sym} 180 40 0 0 {name=p12 lab=OUT}

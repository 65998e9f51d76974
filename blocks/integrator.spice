.subckt integrator VDDA VSS IOTA VINT SUM OUT FB

* REFERENCE AND CASCODE BIAS
xmref IOTA IOTA VDDA VDDA sg13_hv_pmos w=10u l=4u ng=10 $ 0.5 uA diode, gm/ID 13, L 4 um for mirror accuracy
xmleg VCN IOTA VDDA VDDA sg13_hv_pmos w=2u l=4u ng=2 $ 0.1 uA, two reference fingers
xmcn VCN VCN VSS VSS sg13_hv_nmos w=0.5u l=40u ng=1 $ gm/ID 4.5, 1.05 V at tt, holds the sink drains near 0.39 V

* INPUT PAIR
* The pair sits in its own n-well tied to TAIL, so the input common mode has no body effect.
xmtail TAIL IOTA VDDA VDDA sg13_hv_pmos w=66u l=4u ng=66 $ 3.3 uA, 66 reference fingers
xminn FOLDR SUM TAIL TAIL sg13_hv_pmos w=120u l=0.45u ng=12 $ gm/ID 25 at tt and 20 at ff_hot, gm*R_ISO above 2
xminp FOLDL VINT TAIL TAIL sg13_hv_pmos w=120u l=0.45u ng=12 $ matches xminn

* FOLDED CASCODE
xmsinkl FOLDL MIRROR VSS VSS sg13_hv_nmos w=4u l=4u ng=1 $ 1.9 uA at gm/ID 8.5, small gate area keeps the mirror pole high
xmsinkr FOLDR MIRROR VSS VSS sg13_hv_nmos w=4u l=4u ng=1 $ matches xmsinkl
xmcascl MIRROR VCN FOLDL VSS sg13_hv_nmos w=10u l=2u ng=1 $ 0.25 uA at gm/ID 25, its gm sets the folding pole
xmcascr OUT VCN FOLDR VSS sg13_hv_nmos w=10u l=2u ng=1 $ matches xmcascl
xmloadl MIRROR IOTA VDDA VDDA sg13_hv_pmos w=5u l=4u ng=5 $ 0.25 uA at gm/ID 13, gm/gds above 6000, so no cascode
xmloadr OUT IOTA VDDA VDDA sg13_hv_pmos w=5u l=4u ng=5 $ matches xmloadl

* CAPACITORS
* PLUS is the top plate. It faces SUM on both capacitors, so the bottom plate's capacitance to
* the substrate loads FB, which the OTA drives, and not the summing node.
xcint SUM FB cap_cmim w=40.77u l=40.77u $ 2.5 pF with the fringe term, one plate on the 5 nm grid
xcsum SUM VSS cap_cmim w=36.46u l=36.46u $ 2 pF, sets the loop crossover

.ends

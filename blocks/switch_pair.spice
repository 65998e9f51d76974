.subckt switch_pair VDDA VDDD VSS D SUM SINK SOURCE VCN VCP

* INPUT INVERTER ON VDDD
xinvn dbar D VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ drives one pull-down gate only
xinvp dbar D VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 $ twice the NMOS width for a balanced trip point

* LEVEL SHIFTER
* The pull-downs see only VDDD on their gates, 1.08 V at ss and -40 C, so they are wide and the latch PMOS long.
xpulla shifta D VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ overpowers xlatcha with VGS at VDDD
xpullb shiftb dbar VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ matches xpulla
xlatcha shifta shiftb VDDA VDDA sg13_hv_pmos w=0.3u l=3u ng=1 $ weak, so the pull-downs win
xlatchb shiftb shifta VDDA VDDA sg13_hv_pmos w=0.3u l=3u ng=1 $ matches xlatcha

* DRIVERS
* Equal inverters on both latch nodes make the two gate lines cross near VDDA/2, so the steering overlaps.
xdrvan dhigh shifta VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ drives two switch gates
xdrvap dhigh shifta VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the NMOS width
xdrvbn dlow shiftb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ matches xdrvan
xdrvbp dlow shiftb VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 $ matches xdrvap

* SINK STEERING
xsinkon sink_out dhigh SINK VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, its channel charge lands on the cascode source
xsinkoff sink_dump dlow SINK VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ matches xsinkon
xsinkcascode SUM VCN sink_out VSS sg13_hv_nmos w=1u l=1u ng=1 $ weak inversion at 125 nA, small source node
xsinkdump VDDA VCN sink_dump VSS sg13_hv_nmos w=1u l=1u ng=1 $ matches xsinkcascode

* SOURCE STEERING
xsourceon source_out dhigh SOURCE VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 $ minimum, its channel charge lands on the cascode source
xsourceoff source_dump dlow SOURCE VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 $ matches xsourceon
xsourcecascode SUM VCP source_out VDDA sg13_hv_pmos w=2u l=1u ng=1 $ weak inversion at 125 nA, density of the bias xvcp
xsourcedump VSS VCP source_dump VDDA sg13_hv_pmos w=2u l=1u ng=1 $ matches xsourcecascode

.ends

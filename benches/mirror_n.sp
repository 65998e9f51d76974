ostium iref_n bench: sink and second output against a bench current into the diode

.lib cornerMOShv.lib mos_tt
.param vdd=3.3

.include ../blocks/iref_n.spice

* FEED AND CASCODE GATE LINE
* VCN and the output levels below are those of the iref bench at tt.
vdda vdda 0 {vdd}
ifeed vdda gn 125n
vcn vcn 0 1.85

* OUTPUTS
* SINK sits at the switch cascode's source and OUT2 one PMOS diode below VDDA.
vsink sink_force 0 1.0
rsink sink_force sink 10k
vout2 out2_force 0 {vdd-1.3}
rout2 out2_force out2 10k

* DEVICE UNDER TEST
xdut 0 vcn gn sink out2 iref_n

.option method=gear reltol=1e-4

.control
set num_threads=1
save vsink#branch vout2#branch gn
op
let sink_na = -1e9*vsink#branch
let second_na = -1e9*vout2#branch
let sink_error_pct = 100*(sink_na/125 - 1)
let second_error_pct = 100*(second_na/125 - 1)
let gate_v = v(gn)
print sink_na second_na sink_error_pct second_error_pct gate_v
.endc
.end

.subckt ostium VDDA VDDD VSS IBIAS VINT WE CLK D

* The single-channel IP: bias_shared beside one channel macro. IBIAS is also the NMOS cascode gate
* line VCN. FB joins OUT here, one level above the macro.
xbias_shared VDDA VSS IBIAS GB GPB VCP bias_shared
xchannel VDDA VDDD VSS GB GPB VCP IBIAS VINT WE CLK D OUT OUT channel
.ends

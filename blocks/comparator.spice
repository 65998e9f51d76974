.subckt comparator VDDA VDDD VSS INP INN ICMP CMP

* BIAS MIRROR
xmbias ICMP ICMP VDDA VDDA sg13_hv_pmos w=2.5u l=4u ng=1 $ gm/ID 10 at 0.25 uA, L 4 um for output resistance
xmtail TAIL ICMP VDDA VDDA sg13_hv_pmos w=3u l=4u ng=1 $ 0.3 uA tail, 6/5 of the diode
* The bias line is held to VDDA by 150 fF so that the switching drains of the starved stages
* do not kick the mirror gates.
xcdecouple ICMP VDDA cap_cmim w=10u l=10u

* INPUT PAIR
* Two units a side, drawn A B B A.
xminp1 LEFT INP TAIL TAIL sg13_hv_pmos w=1.2u l=5u ng=1 $ gm/ID 10 to 17 over the trip, sets delta with the load ratio
xminp2 LEFT INP TAIL TAIL sg13_hv_pmos w=1.2u l=5u ng=1 $ second unit of xminp
xminn1 RIGHT INN TAIL TAIL sg13_hv_pmos w=1.2u l=5u ng=1 $ matches xminp1
xminn2 RIGHT INN TAIL TAIL sg13_hv_pmos w=1.2u l=5u ng=1 $ matches xminp1

* HYSTERESIS LOAD
* The latch trips where the current of one diode, mirrored by the two cross-coupled devices on its gate
* (4.3 times its width), equals the current on the other side. The Vt mismatch of these devices moves
* delta almost one to one. At L 5 um they run at gm/ID about 12 at the trip. Longer devices slow the
* decision towards 0.4 us.
xmdiodel LEFT LEFT VSS VSS sg13_hv_nmos w=0.3u l=5u ng=1 $ WL 1.5 um2
xmdioder RIGHT RIGHT VSS VSS sg13_hv_nmos w=0.3u l=5u ng=1 $ WL 1.5 um2
xmcrossl1 LEFT RIGHT VSS VSS sg13_hv_nmos w=0.65u l=5u ng=1 $ half of the mirror on RIGHT, drawn either side of the diodes
xmcrossl2 LEFT RIGHT VSS VSS sg13_hv_nmos w=0.65u l=5u ng=1 $ other half
xmcrossr1 RIGHT LEFT VSS VSS sg13_hv_nmos w=0.65u l=5u ng=1 $ half of the mirror on LEFT, drawn either side of the diodes
xmcrossr2 RIGHT LEFT VSS VSS sg13_hv_nmos w=0.65u l=5u ng=1 $ other half

* STARVED GAIN STAGE
xmsource GAIN ICMP VDDA VDDA sg13_hv_pmos w=1.3u l=4u ng=1 $ 0.13 uA pull-up, sets the rising edge of GAIN
xmsink GAIN LEFT VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 $ eight times the diode's W/L, short for a small load on LEFT

* STARVED INVERTER
xmhead HEAD ICMP VDDA VDDA sg13_hv_pmos w=5u l=4u ng=1 $ 0.5 uA limit, flows only while switching
xmup SHIFT GAIN HEAD VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1 $ as narrow as xmdown, so SHIFT falls early on the slow rise of GAIN
xmdown SHIFT GAIN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum L for a small gate load

* OUTPUT INVERTER ON VDDD
xmoutp CMP SHIFT VDDD VDDD sg13_hv_pmos w=1u l=0.45u ng=1 $ drives the flip-flop D input from 1.08 V
xmoutn CMP SHIFT VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum L, gate swings to VDDA

.ends

.subckt comparator VDDA VDDD VSS INP INN ICMP CMP

* BIAS MIRROR
xmbias ICMP ICMP VDDA VDDA sg13_hv_pmos w=2.5u l=4u ng=1 $ gm/ID 10 at 0.25 uA, L 4 um for output resistance
xmtail TAIL ICMP VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 $ 0.2 uA tail, 4/5 of the diode
* The bias line is held to VDDA by 150 fF so that the switching drains of the starved stages
* do not kick the mirror gates.
xcdecouple ICMP VDDA cap_cmim w=10u l=10u

* INPUT PAIR
xminp LEFT INP TAIL TAIL sg13_hv_pmos w=1.6u l=6u ng=1 $ gm/ID 10 to 15 over the trip, sets delta with the load ratio
xminn RIGHT INN TAIL TAIL sg13_hv_pmos w=1.6u l=6u ng=1 $ matches xminp, narrow for low kickback

* HYSTERESIS LOAD
xmdiodel LEFT LEFT VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 $ unit load, gm/ID 12 to 19, WL 1 um2
xmdioder RIGHT RIGHT VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 $ unit load, gm/ID 12 to 19, WL 1 um2
xmcrossl LEFT RIGHT VSS VSS sg13_hv_nmos w=1.5u l=2u ng=3 $ three units, trip at a 3:1 current ratio
xmcrossr RIGHT LEFT VSS VSS sg13_hv_nmos w=1.5u l=2u ng=3 $ three units, trip at a 3:1 current ratio

* STARVED GAIN STAGE
xmsource GAIN ICMP VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 $ 0.1 uA pull-up
xmsink GAIN LEFT VSS VSS sg13_hv_nmos w=1.5u l=2u ng=3 $ three units, 0.15 uA against 0.1 uA at the trip

* STARVED INVERTER
xmhead HEAD ICMP VDDA VDDA sg13_hv_pmos w=5u l=4u ng=1 $ 0.5 uA limit, flows only while switching
xmup SHIFT GAIN HEAD VDDA sg13_hv_pmos w=1u l=0.45u ng=1 $ minimum L for a small gate load
xmdown SHIFT GAIN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum L for a small gate load

* OUTPUT INVERTER ON VDDD
xmoutp CMP SHIFT VDDD VDDD sg13_hv_pmos w=1u l=0.45u ng=1 $ drives the flip-flop D input from 1.08 V
xmoutn CMP SHIFT VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum L, gate swings to VDDA

* WIRE LOADS
xcbias ICMP VSS cparasitic c=5f
xcleft LEFT VSS cparasitic c=3f
xcright RIGHT VSS cparasitic c=3f
xctail TAIL VSS cparasitic c=2f
xcgain GAIN VSS cparasitic c=3f
xcshift SHIFT VSS cparasitic c=3f

.ends

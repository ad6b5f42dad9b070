* cuadra-window top level, joins the five leaves

.subckt wc_top VDD VSS INP INN WINP WINN IBIAS PD ABOVE BELOW INBAND
xcore VDD VSS INP INN TAIL UP DN VTG wc_core
xrep VDD VSS WINP WINN TAIL VTG X wc_replica
xea VDD VSS X VTRIP PB VTG wc_ea
xout VDD VSS UP DN VTRIP VTG PD PDB READY ABOVE BELOW INBAND wc_out
xbias VDD VSS IBIAS PD PDB PB VTG X VTRIP READY wc_bias
xroute VSS TAIL UP DN VTRIP VTG X PB PD PDB READY wc_routes
.ends wc_top

* route loads between the blocks until the top level is drawn, from the floorplan of the
* document "Layout": 0.12 fF a micrometre of minimum-width metal2 or metal3 with its
* neighbours taken as ground, rounded up, and wire resistance left out (under 100 ohm a route)
.subckt wc_routes VSS TAIL UP DN VTRIP VTG X PB PD PDB READY
CTAIL TAIL VSS 10f ; 70 um from the replica's tail row to the pair, 1 um wide
CUP UP VSS 9f ; 75 um from the core's top edge to the first inverter, as DN
CDN DN VSS 9f ; 75 um, routed as UP so both edges see the same load
CVTRIP VTRIP VSS 18f ; 150 um from the trip reference to the amplifier and on beside X to the reset gate
CVTG VTG VSS 40f ; 330 um from the master diode to the amplifier, the bias block, the hold units and the core's follower sinks
CX X VSS 20f ; 170 um from cx to the amplifier and to the reset switch
CPB PB VSS 6f ; 50 um from the bias block to the amplifier tail
CPD PD VSS 24f ; 200 um from the pin to the output stage and the bias block
CPDB PDB VSS 16f ; 130 um from the bias block to the output stage
CREADY READY VSS 16f ; 130 um from the bias block to the output stage
.ends wc_routes

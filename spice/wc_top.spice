* cuadra-window top level, joins the five leaves

.subckt wc_top VDD VSS INP INN WINP WINN IBIAS PD ABOVE BELOW INBAND
xcore VDD VSS INP INN TAIL UP DN wc_core
xrep VDD VSS WINP WINN TAIL VTG X wc_replica
xea VDD VSS X VTRIP PB VTG wc_ea
xout VDD VSS UP DN VTRIP VTG PD PDB READY ABOVE BELOW INBAND wc_out
xbias VDD VSS IBIAS PD PDB PB VTG X READY wc_bias
.ends wc_top

* kc_bias, kc_uvlo and kc_track as netlisted, ports only
.subckt kc_bias VIN VSS IBIAS VBG PD CHEN EN ENB CHG IBOA IBCORE IBDET IBCHAIN
+ UTAP
.ends
.subckt kc_uvlo VIN VSS BAT IBIAS PD UTAP
.ends
.subckt kc_track VIN VSS BAT VBG EN ENB IBIAS VSET
.ends

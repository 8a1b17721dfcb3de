* kc_uvlo with a port named twice, ports only
.subckt kc_bias VIN VSS IBIAS VBG PD CHEN EN ENB CHG IBOA IBCORE IBDET IBCHAIN UTAP
.ends
.subckt kc_uvlo VIN VSS BAT IBIAS PD UTAP UTAP
.ends

* kc_bias with the cell port of an earlier UVLO and no UTAP, ports only
.subckt kc_bias VIN VSS BAT IBIAS VBG PD CHEN EN ENB CHG IBOA IBCORE IBDET IBCHAIN
.ends
.subckt kc_uvlo VIN VSS BAT IBIAS PD UTAP
.ends

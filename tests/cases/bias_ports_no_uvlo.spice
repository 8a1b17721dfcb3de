* kc_bias alone, ports only
.subckt kc_bias VIN VSS IBIAS VBG PD CHEN EN ENB CHG IBOA IBCORE IBDET IBCHAIN UTAP
.ends

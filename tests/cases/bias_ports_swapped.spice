* kc_bias and kc_uvlo with their ports in another order, ports only
.subckt kc_bias UTAP VIN VSS IBIAS VBG PD CHEN EN ENB CHG IBOA IBCORE IBDET IBCHAIN
.ends
.subckt kc_uvlo BAT VIN VSS IBIAS PD UTAP
.ends

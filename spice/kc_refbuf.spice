* kc_refbuf: reference buffer, VREF = 3.5 * VBG from kc_opamp and the 5:2 divider kc_rdiv
* VIN supply, VSS ground, VBG reference input (1.2 V), VREF buffered output (4.2 V),
* IB bias current sunk by kc_bias (100 nA), ENB high powers the buffer down with VREF at VSS
.subckt kc_refbuf VIN VSS VBG VREF IB ENB
xop VIN VSS VBG FB VREF IB ENB kc_opamp
xdiv VREF FB VSS kc_rdiv
.ends kc_refbuf

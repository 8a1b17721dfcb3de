* kc_charger: every block, with the OTA's sense input on its own port BATS
.subckt kc_charger VIN VSS BAT BATS VBG IBIAS PD CHEN EOC TRK
xbias VIN VSS IBIAS VBG PD CHEN EN ENB CHG IBOA IBCORE IBDET IBCHAIN kc_bias
xref VIN VSS VBG VREF IBOA ENB kc_refbuf
xcore VIN VSS VREF BATS TRK IBCORE EN EOC CG kc_core
xchain VIN VSS BAT CG EOC CHG EN IBCHAIN WELL kc_chain
xdet BAT VSS VBG EN IBDET TRK kc_det

* wire estimates between blocks
cw1 VREF VSS 30f
cw2 CG VSS 50f
cw3 EOC VSS 30f
cw4 TRK VSS 30f
cw5 EN VSS 50f
.ends

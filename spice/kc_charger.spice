* kc_charger: every block, with the OTA's sense input on its own port BATS
* kc_track and kc_uvlo come last, so the mismatch draws of the blocks before them stay as they were
.subckt kc_charger VIN VSS BAT BATS VBG IBIAS PD CHEN EOC TRK VSET
xbias VIN VSS IBIAS VBG PD CHEN EN ENB CHG IBOA IBCORE IBDET IBCHAIN UTAP kc_bias
xref VIN VSS VBG VREF IBOA ENB kc_refbuf
xcore VIN VSS VREF BATS TRK IBCORE EN EOC CG kc_core
xchain VIN VSS BAT CG EOC CHG EN IBCHAIN WELL kc_chain
xdet BAT VSS VBG EN IBDET TRK kc_det
xtrack VIN VSS BAT VBG EN ENB IBIAS VSET kc_track
xuvlo VIN VSS BAT IBIAS PD UTAP kc_uvlo

* wire estimates between blocks
cw1 VREF VSS 30f
cw2 CG VSS 50f
cw3 EOC VSS 30f
cw4 TRK VSS 30f
cw5 EN VSS 50f
cw6 VSET VSS 30f
cw7 UTAP VSS 20f
.ends

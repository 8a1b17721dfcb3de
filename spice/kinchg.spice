* kinchg: the charger with its sense input tied to the cell pin
.subckt kinchg VIN VSS BAT VBG IBIAS PD CHEN EOC TRK
xcharger VIN VSS BAT BAT VBG IBIAS PD CHEN EOC TRK kc_charger
.ends

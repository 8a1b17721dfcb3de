* kinchg: the charger with its sense input tied to the cell pin
.subckt kinchg VIN VSS BAT VBG IBIAS PD CHEN EOC TRK VSET
xcharger VIN VSS BAT BAT VBG IBIAS PD CHEN EOC TRK VSET kc_charger
.ends

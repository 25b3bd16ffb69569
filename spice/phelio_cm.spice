* phelio_cm: Miller capacitor, bottom plate on vout

.subckt phelio_cm vout gate

* 6 pF
XC1 gate vout cap_cmim w=63u l=63u

.ends phelio_cm

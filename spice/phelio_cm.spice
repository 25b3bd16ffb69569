* phelio_cm: Miller capacitor, bottom plate on vout

.subckt phelio_cm vout gate

* 6 pF as nine 21 x 21 um units: the layout generator draws no MIM over 30 um a side, and the
* units keep the area of one 63 x 63 um device
XC1 gate vout cap_cmim w=21u l=21u
XC2 gate vout cap_cmim w=21u l=21u
XC3 gate vout cap_cmim w=21u l=21u
XC4 gate vout cap_cmim w=21u l=21u
XC5 gate vout cap_cmim w=21u l=21u
XC6 gate vout cap_cmim w=21u l=21u
XC7 gate vout cap_cmim w=21u l=21u
XC8 gate vout cap_cmim w=21u l=21u
XC9 gate vout cap_cmim w=21u l=21u

.ends phelio_cm

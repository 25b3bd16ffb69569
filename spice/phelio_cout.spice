* phelio_cout: 50 pF on-chip output capacitor

.subckt phelio_cout vout vss

* sixteen 3.13 pF units, 50.0 pF at typical; bottom plates on vss
XC1 vout vss cap_cmim w=45.6u l=45.6u
XC2 vout vss cap_cmim w=45.6u l=45.6u
XC3 vout vss cap_cmim w=45.6u l=45.6u
XC4 vout vss cap_cmim w=45.6u l=45.6u
XC5 vout vss cap_cmim w=45.6u l=45.6u
XC6 vout vss cap_cmim w=45.6u l=45.6u
XC7 vout vss cap_cmim w=45.6u l=45.6u
XC8 vout vss cap_cmim w=45.6u l=45.6u
XC9 vout vss cap_cmim w=45.6u l=45.6u
XC10 vout vss cap_cmim w=45.6u l=45.6u
XC11 vout vss cap_cmim w=45.6u l=45.6u
XC12 vout vss cap_cmim w=45.6u l=45.6u
XC13 vout vss cap_cmim w=45.6u l=45.6u
XC14 vout vss cap_cmim w=45.6u l=45.6u
XC15 vout vss cap_cmim w=45.6u l=45.6u
XC16 vout vss cap_cmim w=45.6u l=45.6u

.ends phelio_cout

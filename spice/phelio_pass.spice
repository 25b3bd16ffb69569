* phelio_pass: common-source PMOS pass device

* MOS junction areas are left to the kit, which computes them when as and ad are zero.

.subckt phelio_pass vin gate vout

* 2 mA at 50 mV with the gate at 0.15 V (ss, -40 C); under 40 uA at 0.2 V source-gate (ff, 105 C)
XMP vout gate vin vin sg13_lv_pmos w=200u l=0.13u ng=40

.ends phelio_pass

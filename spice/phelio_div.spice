* phelio_div: 1 : 4 rhigh divider, fb at 0.8 of vout

.subckt phelio_div vout fb vss

* five equal units, about 100 kOhm each at typical
XRT vout fb vss rhigh w=1u l=70u
XRB1 fb n1 vss rhigh w=1u l=70u
XRB2 n1 n2 vss rhigh w=1u l=70u
XRB3 n2 n3 vss rhigh w=1u l=70u
XRB4 n3 vss vss rhigh w=1u l=70u

* feed-forward capacitor, about four times the capacitance on fb, flattens the divider
XCFF vout fb cap_cmim w=20u l=20u

.ends phelio_div

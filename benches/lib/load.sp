* CDR load: v(setting) sets the current in amps, and it falls to nothing below 0.2 V as a real
* load does. An ideal current sink also admits a DC solution with vout below ground, which the
* operating point reached at ss, -40 C once the test load had its slow stages.

.subckt cdr_load out setting
BLOAD out 0 I = v(setting) * min(1, max(0, v(out) / 0.2))
.ends cdr_load

Design notes
============

Each design failure met while building Phelio, with its cause and the fix that went in. Figures
are from schematic runs (signoff sim on signoff/phelio.toml, or hand runs of the same netlists).

Error amplifier gain and systematic offset
------------------------------------------

The first EA had a plain NMOS mirror from the d6 diode to the output. It gave 35 dB of DC gain
and put vout 10 mV high at typical and 20 mV high at ff, 105 C (hand DC run of the core at
1 mA). The cause is the NMOS output resistance at 4 uA, about 0.6 MOhm at l=2u and barely better
at l=8u, together with the 0.4 V difference between the diode's drain and the output. The
mirror became a wide-swing cascode (M7, M7C, M8, M8C), which raised the gain to about 50 dB and
made the two bottom devices see the same drain voltage.

Cascode bias that did not track
-------------------------------

The cascode gate was first taken from a long (l=10u) diode at 1 uA. Its voltage stayed near
0.56 V at every corner, while the mirror's gate fell to 0.2 V at ff, 105 C, so M7C dropped into
triode and the two mirror halves saw 0.19 V and 0.40 V. vout was still 8 mV high there. The bias
is now a diode of the cascodes' own density plus 200 kOhm of rhigh at 1 uA, and M7 and M8 moved
to moderate inversion (w=2u l=4u) so that their gate leaves the cascodes room at every corner.

Pass device leakage
-------------------

A 500 um pass device carries 20 mA at 110 mV with the gate at 0.15 V, far more than needed, and
leaks 90 uA at a source-gate voltage of 0.2 V at ff, 105 C, 1.32 V. That would leave the EA no
room to regulate a 0.1 mA load. The device is 200 um at l=0.13u, which leaks about 36 uA there
and still gives 34 mV of dropout at 2 mA at typical.

Test load ratio over corners
----------------------------

Sinks at l=2u with 5 um fingers gave 31 % more current than their w/l ratio to the bias diode
predicts, and sinks at l=0.5u to 1u with narrow fingers swung by 17 to 30 % over the corners.
Narrow-width and channel-length effects differ between the sinks and the diode's 2 um fingers.
The sinks are now l=1u with 19.5 um fingers, whose loss of current when hot cancels the rise of
their drain voltage at the fast corner, and the ratio holds within 1 % (tload bench, three
corners).

Test load top code above 2 mA
-----------------------------

With the drain switches' gates at vin, code 15 reached 1.944 mA at ff, -40 C, 1.32 V, because the
switch set the sink drains from vin and DIBL added to the wide fingers' extra current when cold.
The switch gates are now driven from vout through the bit inverters, so the switches act as
cascodes referred to vout and the load no longer depends on the supply.

Test load kick on the bias line
-------------------------------

Turning on code 15 lifted the sink gates by 36 to 56 mV through the sinks' channel charge, so
the load briefly reached 2.8 mA, and it left 0.5 to 1.1 % on the EA tail 1 us later. Each bit's
inverse now drives 19 fF of MIM per unit onto the filtered bias node to take that charge back,
behind a 28 kOhm filter. The tail moves by 0.11 % or less 1 us after an edge.

Mux resistor capacitance on fb
------------------------------

A single 10 MOhm rhigh piece put 160 fF on fb, because the kit's model puts half of a
resistor's capacitance at each end. The resistor is ten 1 MOhm pieces in series, which leaves
36 fF on fb at 2 MHz.

Mux leakage onto fb
-------------------

One minimum NMOS in the fb transmission gate leaked 0.87 nA at ff, 105 C with the pin at 0 V.
In this kit longer lv NMOS leak more, so a stack of two minimum devices is used, which gives
0.31 nA.

Mux break-before-make delay
---------------------------

The first delay of the enable's turn-on was only 3 ns. A weaker PMOS (0.15u/20u) and a larger
MOS capacitor give 16 to 35 ns of turn-on against about 1 ns of turn-off.

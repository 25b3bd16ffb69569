# Phelio

Phelio is a 1.000 V, 2 mA capacitor-less low-dropout regulator for the clock and data-recovery
domain of an optical-link transceiver, built on IHP SG13G2 from sg13_lv devices. It runs from the
1.2 V core rail, which may sag to 1.14 V and rise to 1.32 V, between -40 and 105 C, and feeds the
CDR and VCO bias with loads from 0.1 to 2 mA. A self-test on the chip steps a known load and judges
the output, so a production tester can check load regulation through a few pins.

```
 vin ──┬──────────────────────────┬───────────────────────────────┐
       │                    ┌─────┴──────┐   gate   ┌─────────────┴─┐
 vref ─┼──────────────── (-)│ phelio_ea  ├────┬─────┤ phelio_pass   ├──┬──────────── vout
       │         fb_ea ─(+) │ sym. OTA   │    │     │ PMOS, src vin │  │
       │                    └─────┬──────┘    └──[ phelio_cm ]─────────┤
 ibias ┴── NMOS bias diode ───────┴──── RC ── phelio_tload ◄─ tl[3:0] ─┤
                                                                       ├── phelio_cout 50 pF
                        fb ◄──── phelio_div (1 top : 4 bottom, Cff) ───┘
 fb ─► phelio_cmp lo (preamp, StrongARM; fb > vlo) ─► flag_lo ─┐
 fb ─► phelio_cmp hi (preamp, StrongARM; vhi > fb) ─► flag_hi ─┼─► phelio_seq ─► test_en, tl[3:0], done, pass
 clk, ibias ─► both comparators, clocked and biased only while test_en is high   ▲ clk, rst_n, start
 vout, fb, gate (each through rhigh and a transmission gate) ─► phelio_mux (msel[1:0]) ─► atest
```

The core (phelio_core) holds the error amplifier, the pass device, the Miller capacitor and the
divider. The analog macro (phelio) adds the output capacitor, the test load, the two window
comparators and the test mux. The self-test sequencer (phelio_seq) is SystemVerilog and runs in
the benches through ngspice's d_cosim with Verilator. Inside the macro fb and fb_ea are one net;
the loop bench breaks it there.

The core is drawn in Magic from the kit's device generators (layout/, picture below), and every
bench simulates its extracted netlist with the other blocks as schematics. The EA's input pair is
common-centroid over two rows, the divider's units sit between dummies, and the divider's top is
taken from the vout pin on its own wire. The core is 200 x 92 um.

![phelio_core layout](doc/phelio_core_layout.png)

The specified load is 0.1 to 2 mA. The test load block also holds a 16 uA bleed on vout that is
always on, so the loop keeps about 30 degrees of phase margin with no external load at all, as
on the tester and after the self-test drops its load. Below 0.1 mA the part is stable but is not
held to the specification's 50 degrees.

## Results

Every figure below comes from the schematic (estimated wire loads, no layout yet), in one run
of `signoff run signoff/phelio.toml` (the CI run of `make test`) at the three corners tt, 1.20 V,
27 C; ss, 1.14 V, -40 C; and ff, 1.32 V, 105 C. The worst corner is given.

| figure | limit | worst | where |
|---|---|---|---|
| output error after power-up at 1 mA | 30 mV | 1.9 mV | ff |
| output error from 0.1 to 2 mA | 30 mV | 2.6 mV | ff |
| output error, 40 mismatch seeds at each corner | 30 mV | 9.4 mV | ff, seed 3 |
| dropout at 2 mA | 120 mV (stretch 80 mV) | 36.4 mV | ss |
| phase margin, 0.1 to 2 mA | 50 deg | 57.4 deg | ff, 0.1 mA |
| undershoot, 0.1 to 2 mA in 1 us | 100 mV | 41.7 mV | ff |
| supply rejection at 1 kHz, 2 mA, vin 1.2 and 1.32 V | 40 dB | 48.4 dB | ff, 1.2 V |
| supply rejection at 1 MHz (stretch) | 20 dB | 5.4 dB, missed | ff, 1.2 V |
| quiescent current, test off | 40 uA | 18.2 uA | tt only |
| self-test on a good part | pass | pass | every corner |
| self-test with vref raised by 60 mV | fail | fail, run finished | every corner |
| self-test with vref lowered by 60 mV | fail | fail, run finished | tt only |
| phase margin with the test mux on and 20 pF on atest | 50 deg | 57.4 deg | ff, 0.1 mA, fb |
| vout movement while the mux selects | 30 mV | 9.5 mV | ff |
| comparator trip error, kickback on fb | 3 mV, 2 mV | 0.5 mV, 0.19 mV | tt, ff |
| comparator offset sigma, 10 seeds | 3 mV | 1.8 mV | tt |
| test load code 1 and code 15 | 0.100 mA min, 2.000 mA max | 0.112 mA, 1.765 mA | ss, tt |

Not built yet, and listed in signoff/pending: the layout of the core and every run on its
extracted netlist, the Verilog-A model, the sequencer's own bench, reset test and routed
flow, and the datasheet. The 1 MHz rejection row is a stretch row and gates nothing. We did not
expect the first cut to meet it, because the gate does not follow vin above the loop's
bandwidth.

## Pins

| pin | direction | use |
|---|---|---|
| vin, vss | supply | 1.2 V core rail and ground |
| vout | output | 1.000 V for loads of 0.1 to 2 mA |
| vref | input | 0.800 V reference, a gate input |
| ibias | input | 10 uA bias, sunk by an NMOS diode |
| clk | input | 5 MHz clock for the comparators and the sequencer |
| vlo, vhi | input | window levels, 0.76 V and 0.84 V |
| test_en, tl[3:0] | input from phelio_seq | test mode and load code |
| flag_lo, flag_hi | output to phelio_seq | window flags, 1 on the good side |
| msel1, msel0 | input | test mux (00 open, 01 vout, 10 fb, 11 gate) |
| atest | output | analog test pin |
| rst_n, start | input of phelio_seq | reset (active low) and start |
| done, pass | output of phelio_seq | self-test finished, and 1 when the part passed |

## Using it

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Magic, Tcl 8.6, GNU make,
Python with the klayout module (`$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, and the
sign-off command `signoff`, which judges every figure
against the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed stands in signoff/pending.

```
make sim        # the main job: the whole circuit at typical, powered up and running its self-test
make test       # what CI runs: the measurement tests, then signoff run on every configuration
make crossings  # outside CI: each block's shortest bench at the crossings, into doc/crossings.rst
make layout-png # the layout picture in doc/, from the drawn core
```

Both build what they need first: the co-simulation library of the sequencer in build/cosim, and
the core's GDS in build/gds (`make layout`). `make test` also runs layout/rules.py, our own
measurement of the kit's rules LU.b and wide-metal spacing, on the drawn core.
`make test` ends by printing signoff/pending, the list of what is not met or not built yet.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit for each block, and the macro phelio.spice |
| layout/ | a Magic Tcl script for each drawn block and the core, the rhigh layer fix, the rule script and the picture script |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | ngspice decks, their Tcl post scripts in post/, and shared pieces in lib/ |
| signoff/ | the locked limits (copied unchanged), the configurations of the macro and of the drawn core, and the pending list |
| tests/ | tests of the measurement code, their inputs in cases/, and planted faults in faults/ |
| crossings/ | the configuration of the crossings, which adds two corners of passives to signoff/phelio.toml |
| doc/ | design review, design notes, and the crossings' results with their generator |

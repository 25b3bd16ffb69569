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

## Results

RESULTS_TABLE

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

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Tcl 8.6, GNU make, the IHP
SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure
against the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed stands in signoff/pending.

```
make sim     # the main job: the whole circuit at typical, powered up and running its self-test
make test    # what CI runs: the measurement tests, then signoff run on every configuration
```

Both build what they need first (the co-simulation library of the sequencer in build/cosim).
`make test` ends by printing signoff/pending, the list of what is not met or not built yet.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit for each block, and the macro phelio.spice |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | ngspice decks, their Tcl post scripts in post/, and shared pieces in lib/ |
| signoff/ | the locked limits (copied unchanged), our configuration and the pending list |
| tests/ | tests of the measurement code, their inputs in cases/, and planted faults in faults/ |
| doc/ | design review and design notes |

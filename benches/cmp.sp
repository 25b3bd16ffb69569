* cmp: window comparator trip points, kickback and decision time

* supply, one meter for each comparator
Vdd vdd 0 {vdd}
Vmeter_lo vdd vin_lo 0
Vmeter_hi vdd vin_hi 0

* bench bias into a diode like the EA's, with the EA tail on the same node
Ibias vdd ibias 10u
XMB ibias ibias 0 0 sg13_lv_nmos w=10u l=2u ng=5
XMEA vdd ibias 0 0 sg13_lv_nmos w=4u l=2u ng=2

* 5 MHz clock and the enable, from logic through 1 kOhm
Vclk clk_src 0 PULSE(0 {vdd} 99.5n 1n 1n 99n 200n)
Rclk clk_src clk 1k
Cclk clk 0 20f
Ven en_src 0 PWL(0 0 509.5n 0 510.5n {vdd})
Ren en_src en 1k
Cen en 0 20f

* difference steps, 1 mV a clock, up then down, then 5 mV overdrive both ways
* Each step lands 10 ns after a falling edge, so fb has settled well before the next decision.
Vstep s 0 PWL(
+ 0 -12m 1610n -12m 1611n -11m 1810n -11m 1811n -10m 2010n -10m 2011n -9m 2210n -9m 2211n -8m
+ 2410n -8m 2411n -7m 2610n -7m 2611n -6m 2810n -6m 2811n -5m 3010n -5m 3011n -4m
+ 3210n -4m 3211n -3m 3410n -3m 3411n -2m 3610n -2m 3611n -1m 3810n -1m 3811n 0m 4010n 0m 4011n 1m
+ 4210n 1m 4211n 2m 4410n 2m 4411n 3m 4610n 3m 4611n 4m 4810n 4m 4811n 5m 5010n 5m 5011n 6m
+ 5210n 6m 5211n 7m 5410n 7m 5411n 8m 5610n 8m 5611n 9m 5810n 9m 5811n 10m 6010n 10m 6011n 11m
+ 6210n 11m 6211n 12m 6410n 12m 6411n 11m 6610n 11m 6611n 10m 6810n 10m 6811n 9m 7010n 9m 7011n 8m
+ 7210n 8m 7211n 7m 7410n 7m 7411n 6m 7610n 6m 7611n 5m 7810n 5m 7811n 4m 8010n 4m 8011n 3m
+ 8210n 3m 8211n 2m 8410n 2m 8411n 1m 8610n 1m 8611n 0m 8810n 0m 8811n -1m 9010n -1m 9011n -2m
+ 9210n -2m 9211n -3m 9410n -3m 9411n -4m 9610n -4m 9611n -5m 9810n -5m 9811n -6m
+ 10010n -6m 10011n -7m 10210n -7m 10211n -8m 10410n -8m 10411n -9m 10610n -9m 10611n -10m
+ 10810n -10m 10811n -11m 11010n -11m 11011n -12m 11210n -12m 11211n 5m 11410n 5m 11411n -5m
+ 11610n -5m 11611n 5m 11810n 5m 11811n -5m)

* low comparator, fb through the divider's Thevenin resistance, vlo through a pad
* The rhigh is 80 kOhm at typical and 116 kOhm at ss. The 110 fF stand for the EA input,
* the other comparator and the wiring, so fb carries about 0.15 pF with this comparator.
Vlevel_lo level_lo 0 0.76
Efb_lo fbsrc_lo level_lo s 0 1
XRfb_lo fbsrc_lo fb_lo 0 rhigh w=1u l=54u
Cfb_lo fb_lo 0 110f
Rpad_lo level_lo pad_lo 50
Cpad_lo pad_lo 0 2p
Resd_lo pad_lo vlo 200
Xlo vin_lo 0 clk en ibias fb_lo vlo out_lo phelio_cmp

* high comparator, fb on inn, so vhi - fb follows the same steps
Vlevel_hi level_hi 0 0.84
Efb_hi fbsrc_hi level_hi s 0 -1
XRfb_hi fbsrc_hi fb_hi 0 rhigh w=1u l=54u
Cfb_hi fb_hi 0 110f
Rpad_hi level_hi pad_hi 50
Cpad_hi pad_hi 0 2p
Resd_hi pad_hi vhi 200
Xhi vin_hi 0 clk en ibias vhi fb_hi out_hi phelio_cmp

* sequencer flip-flop inputs
XMLP_lo flag_lo out_lo vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XMLN_lo flag_lo out_lo 0 0 sg13_lv_nmos w=0.74u l=0.13u
Cout_lo out_lo 0 10f
XMLP_hi flag_hi out_hi vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XMLN_hi flag_hi out_hi 0 0 sg13_lv_nmos w=0.74u l=0.13u
Cout_hi out_hi 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The clock's edges are breakpoints, so each decision gets its small steps. Between edges a 5 ns
* largest step gives the trip points, kickback and decision time of a 1 ns one (cmp bench, three
* corners and 10 seeds, kickback within 0.006 mV).
tran 0.1n 12.2u 0 5n
wrdata cmp.txt v(clk) v(en) v(s) v(out_lo) v(out_hi) v(fb_lo) v(fb_hi) v(ibias) i(vmeter_lo) i(vmeter_hi)
.endc

.end

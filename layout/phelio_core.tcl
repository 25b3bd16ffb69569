# phelio_core: EA, pass device, Miller capacitor, divider and current limit placed and wired

# drawing helpers for every block, in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal3
    port make
}

set here [file dirname [file normalize [info script]]]
foreach block {phelio_ea phelio_pass phelio_cm phelio_div phelio_ilim} {
    source [file join $here $block.tcl]
}

proc core_pin {name x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    pin $name $x1 $y1 $x2 $y2
}

proc core_place {block x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $block
    identify x$block
}

# via3 between a metal3 and a metal4 wire
proc core_via {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 $x1 $y1 $x2 $y2
}

set ea_width [lindex [draw_phelio_ea] 0]
set div_width [lindex [draw_phelio_div] 2]
draw_phelio_pass
draw_phelio_cm
draw_phelio_ilim

load phelio_core
box values 0 0 0 0

# floorplan: divider at the left, EA beside it, Miller capacitor at the right, pass device above
# the EA's right half with its vout strap facing down, current limit against the pass device's
# right end and over the capacitor
set ea_x 45
set pass_x 100
set pass_y 70
set cm_x 130
set ilim_x [expr {$pass_x + 23.8}]
set ilim_y $pass_y
core_place phelio_div 0 0
core_place phelio_ea $ea_x 0
core_place phelio_pass $pass_x $pass_y
core_place phelio_cm $cm_x 0
core_place phelio_ilim $ilim_x $ilim_y

# vss: the EA's and the divider's bottom rails
rect metal3 $div_width 0 $ea_x 1.5

# vin: the pass device's strap up to a bus, the EA's top rail up to it on metal4 over vout
rect metal3 101.6 77.6 124.4 86
rect metal3 88 82 124.4 86
rect metal4 90 60.8 96 86
core_via 90 60.8 96 62
core_via 90 82.2 96 85.8

# vout: a bus under the pass device's strap, down the channel to the Miller capacitor
rect metal3 58 64 129.5 70
rect metal4 127.5 11 129.5 70
core_via 127.5 64.2 129.5 69.8
core_via 127.5 11 129.5 15
rect metal3 129.5 11 $cm_x 15

# The divider's top is taken from the vout pin on its own wire, so the bus resistance between
# the pass device and the pin stays inside the loop.
core_via 58.5 64.5 60 66
rect metal4 7.25 64.5 60 66
rect metal4 7.25 64.5 8.75 78.2
core_via 7.25 77 8.75 78.2

# gate: the EA's output up the channel, across to the Miller capacitor, and over the pass
# device's vin strap to its gate pin on the left
set out_x [expr {$ea_x + $ea_width}]
rect metal3 $out_x 39.4 126.5 40.6
core_via 125 39.4 126.5 40.6
rect metal4 125 39.4 126.5 80.5
core_via 125 55 126.5 59
rect metal3 126.5 55 $cm_x 59
rect metal4 97 79 126.5 80.5
rect metal4 97 73 98.5 80.5
core_via 97 73 98.5 74.6
rect metal3 98.5 73 [expr {$pass_x + 0.6}] 74.6

# ibias: from the EA's right edge down past the capacitor's corner to the bottom
rect metal3 $out_x 21.2 124.4 22
rect metal3 123.6 -6 124.4 22

# current limit, vss: the EA's bottom rail out and up on metal2 beside the EA
rect metal2 $out_x 0.2 125 1.4
rect metal2 124.6 0.2 125 70.5

# current limit, ibias: up on metal2 right of the vss riser, then along the capacitor's top
# edge to the limit's bias devices
rect metal3 124.4 21.2 126.2 22
rect via2 125.8 21.2 126.2 22
rect metal2 125.8 21.2 126.2 67.8
rect metal2 125.8 67.4 152.95 67.8
rect via2 152.65 67.4 152.95 67.8
rect metal3 152.65 67.4 152.95 70.6

# The sense finger's gate is the pass device's upper gate row carried on to it, and the servo's
# vout is taken off the right end of the pass device's vout strap, not from the bus. The limit's
# vin plate abuts the pass device's vin strap and the bus above it.
rect metal2 123.11 76.365 124.925 76.655
rect metal3 124.4 71 126.55 71.6

# Bus resistance between the pass device's straps and the pins, worst-case Metal3 sheet
# resistance of the SG13G2 Process Specification (Rev. 1.2, section 2.13). vout runs from the
# strap's middle along the 6 um bus to the pin, vin up the full strap width to the bus.
set sheet_m3 0.103
set vout_bus [expr {$sheet_m3 * ($pass_x + 13.0 - 62.0) / 6.0}]
set vin_bus [expr {$sheet_m3 * (82.0 - 77.6) / 22.8}]
puts [format "core bus resistance vin = %.3f ohm, vout = %.3f ohm" $vin_bus $vout_bus]
puts [format "core bus drop at 2 mA = %.2f mV" [expr {2.0 * ($vin_bus + $vout_bus)}]]

# ports
core_pin vin 110 83 114 86
core_pin vss 40 0 44 1.5
core_pin vout 58 64 62 70
core_pin gate 98.5 73 99.5 74.6
core_pin fb 0 3.6 1.5 4.8
core_pin fb_ea [expr {$ea_x - 1}] 22.62 $ea_x 22.98
core_pin vref [expr {$ea_x - 1}] 22.02 $ea_x 22.38
core_pin ibias 123.6 -6 124.4 -4

select top cell
gds write phelio_core.gds
quit -noprompt

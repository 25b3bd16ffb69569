# phelio_pass: 40-finger PMOS pass device with n-well guard ring, straps on metal3

# Cuts in one column of a Magic contact, from the squares-grid rule of the kit's cifout (border
# 5 nm, cut 0.19 um, spacing 0.22 um)
proc pass_cuts {length} {
    return [expr {int(($length - 0.01 + 0.22) / 0.41)}]
}

proc draw_phelio_pass {} {
    load phelio_pass
    box values 0 0 0 0

    # device origin, so that the gate pad's left edge and the vout strap's bottom sit at zero
    set ox 2.2
    set oy 0.7
    set fingers 40
    set pitch 0.51
    box ${ox}um ${oy}um ${ox}um ${oy}um
    magic::gencell sg13g2::sg13_lv_pmos xmp w 5 l 0.13 nf $fingers \
        guard 1 topc 1 botc 1 conn_gates 1

    # source and drain strips of the generator: metal2 x 0.41 to 0.61 + k * pitch, y 0.725 to 5.455;
    # even strips (21, both ends) are vin, odd strips (20) are vout
    set strip_y1 0.725
    set strip_y2 5.455
    set vout_via [list 0.83 2.6]
    set vin_via [list 3.6 5.35]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x1 [expr {$ox + 0.41 + $k * $pitch}]
        set x2 [expr {$x1 + 0.2}]
        set span [expr {$k % 2 ? $vout_via : $vin_via}]
        rect via2 $x1 [expr {$oy + [lindex $span 0]}] $x2 [expr {$oy + [lindex $span 1]}]
    }

    # straps: vout below the middle of the fingers, vin above; 0.9 um apart for the wide-metal rule
    set strap_x1 [expr {$ox - 0.6}]
    set strap_x2 [expr {$ox + 22.2}]
    set vout_y1 0
    set vout_y2 [expr {$oy + 2.65}]
    set vin_y1 [expr {$oy + 3.55}]
    set vin_y2 [expr {$oy + 6.9}]
    rect metal3 $strap_x1 $vout_y1 $strap_x2 $vout_y2
    rect metal3 $strap_x1 $vin_y1 $strap_x2 $vin_y2

    # guard ring to vin on its right side; the ring's metal1 is only 0.16 um wide, the via widens it
    set ring_x1 [expr {$ox + 21.30}]
    set ring_x2 [expr {$ox + 21.70}]
    rect via1 $ring_x1 [expr {$oy + 3.8}] $ring_x2 [expr {$oy + 5.3}]
    rect via2 $ring_x1 [expr {$oy + 3.8}] $ring_x2 [expr {$oy + 5.3}]

    # gate: both poly contact rows out to a metal2 spine on the left, then up to the metal3 pin; the
    # rows are covered whole, because the generator's pads leave notches at the row's end
    rect metal2 0 [expr {$oy + 5.665}] [expr {$ox + 20.91}] [expr {$oy + 5.955}]
    rect metal2 0 [expr {$oy + 0.225}] [expr {$ox + 20.91}] [expr {$oy + 0.515}]
    rect metal2 0 [expr {$oy + 0.225}] 1.2 [expr {$oy + 5.955}]
    rect via2 0.1 [expr {$oy + 2.4}] 1.1 [expr {$oy + 3.8}]
    rect metal3 0 [expr {$oy + 2.3}] 1.2 [expr {$oy + 3.9}]

    # pins
    pin vin $strap_x1 [expr {$vin_y2 - 1}] $strap_x2 $vin_y2
    pin vout $strap_x1 0 $strap_x2 1
    pin gate 0 [expr {$oy + 2.3}] 1.2 [expr {$oy + 3.9}]

    # strap resistance, worst-case sheet and via resistance of the SG13G2 Process Specification
    # (Rev. 1.2, sections 2.13 and 2.14): Metal1 0.135, Metal2 and Metal3 0.103 ohm per square,
    # 20 ohm per via2. Each strip feeds its contacts along the finger (metal1 and metal2 in
    # parallel, a line fed from one end with uniform load is r * L / 3), through one via2 column,
    # into the metal3 strap, which runs from the via columns' far end to the pin edge.
    set rs_m1 0.135
    set rs_m2 0.103
    set rs_m3 0.103
    set r_via 20.0
    set r_per_um [expr {1.0 / (0.26 / $rs_m1 + 0.2 / $rs_m2)}]
    set r_finger [expr {$r_per_um * ($strip_y2 - $strip_y1) / 3.0}]
    set width [expr {$strap_x2 - $strap_x1}]
    foreach net {vin vout} strips {21 20} {
        set span [expr {$net eq "vin" ? $vin_via : $vout_via}]
        set cuts [pass_cuts [expr {[lindex $span 1] - [lindex $span 0]}]]
        set r_column [expr {$r_via / $cuts + $r_finger}]
        if {$net eq "vin"} {
            set run [expr {$vin_y2 - ($oy + [lindex $span 0])}]
        } else {
            set run [expr {$oy + [lindex $span 1] - $vout_y1}]
        }
        set r($net) [expr {$rs_m3 * $run / $width + $r_column / $strips}]
    }
    puts [format "pass strap resistance vin = %.3f ohm, vout = %.3f ohm" $r(vin) $r(vout)]
    puts [format "pass strap drop at 2 mA = %.2f mV" [expr {2.0 * ($r(vin) + $r(vout))}]]

    select top cell
    return [box values]
}

# phelio_div: five rhigh units and two dummies in a row, feed-forward MIM to the right

proc draw_phelio_div {} {
    load phelio_div
    box values 0 0 0 0

    # Units at a 2 um pitch. The top unit sits in the middle, so that a linear gradient along
    # the row moves the top and bottom halves alike. Bottom-to-top chain: vss, RB4, RB3, RB2,
    # RB1, fb, RT, vout.
    set pitch 2.0
    set x0 1.0
    set y0 5.0
    set length 70.0
    set order {dummy rb2 rb1 rt rb3 rb4 dummy}
    set index 0
    foreach unit $order {
        set x($index) [expr {$x0 + $index * $pitch}]
        box values 0 0 0 0
        box $x($index)um ${y0}um $x($index)um ${y0}um
        magic::gencell sg13g2::rhigh xr$index w 1 l $length bar 0 guard 0
        incr index
    }

    # terminal pads of a unit (generator): metal1 x 0.02 to 0.98, metal2 x 0.07 to 0.93;
    # bottom pad y 0.045 to 0.375, top pad from the body's end at length + 0.43
    set bottom [expr {$y0 + 0.045}]
    set bottom_top [expr {$y0 + 0.335}]
    set top [expr {$y0 + $length + 0.43 + 0.095}]
    set top_top [expr {$y0 + $length + 0.43 + 0.385}]
    set pad_top [expr {$y0 + $length + 0.43 + 0.375}]

    # series links on metal1: fb (RT to RB1) below, n1 (RB1 to RB2) and n3 (RB3 to RB4) above
    rect metal1 [expr {$x(2) + 0.02}] $bottom [expr {$x(3) + 0.98}] $bottom_top
    rect metal1 [expr {$x(1) + 0.02}] $top [expr {$x(2) + 0.98}] $top_top
    rect metal1 [expr {$x(4) + 0.02}] $top [expr {$x(5) + 0.98}] $top_top

    # n2 (RB2 to RB3) on metal2, under the fb link
    foreach i {1 4} {
        rect metal2 [expr {$x($i) + 0.07}] 2.8 [expr {$x($i) + 0.93}] [expr {$y0 + 0.375}]
    }
    rect metal2 [expr {$x(1) + 0.07}] 2.8 [expr {$x(4) + 0.93}] 3.2

    # substrate ties along the bottom, under the vss strap
    set row_x2 [expr {$x(6) + 1.0}]
    rect ptap $x(0) 0.3 $row_x2 1.2
    rect metal1 $x(0) 0.3 $row_x2 1.2
    rect ptapc [expr {$x(0) + 0.1}] 0.45 [expr {$row_x2 - 0.1}] 1.05

    # vss: RB4's lower end and both dummies, which are shorted end to end on metal2
    foreach i {0 5 6} {
        set y2 [expr {$i == 5 ? $y0 + 0.375 : $pad_top}]
        rect metal2 [expr {$x($i) + 0.07}] 0.3 [expr {$x($i) + 0.93}] $y2
        rect via1 [expr {$x($i) + 0.12}] 0.4 [expr {$x($i) + 0.88}] 1.1
        rect via2 [expr {$x($i) + 0.12}] 1.3 [expr {$x($i) + 0.88}] 1.9
    }

    # feed-forward capacitor, bottom plate on fb, top plate on vout
    set xc 18.2
    set yc 5.4
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim xcff w 20 l 20
    select cell xcff
    move to ${xc}um ${yc}um
    set right [expr {$xc + 21.2}]

    # fb: from RB1's lower pad to the left edge and to the capacitor. The bottom plate reaches
    # down past the MIM for via4, which keeps 0.81 um from the MIM (Magic's MIM.i).
    rect metal2 [expr {$x(2) + 0.07}] 3.6 [expr {$x(2) + 0.93}] [expr {$y0 + 0.375}]
    rect via2 [expr {$x(2) + 0.12}] 3.7 [expr {$x(2) + 0.88}] 4.7
    rect metal5 [expr {$xc + 2}] 3.6 [expr {$xc + 8}] $yc
    rect metal4 [expr {$xc + 2}] 3.6 [expr {$xc + 8}] 4.8
    rect via4 [expr {$xc + 2.1}] 3.7 [expr {$xc + 4.5}] 4.7
    rect via3 [expr {$xc + 5.0}] 3.7 [expr {$xc + 7.9}] 4.7
    rect metal3 0 3.6 [expr {$xc + 8}] 4.8

    # vout: RT's upper pad up to the top strap, which runs right and down to the top plate's
    # stack on a metal5 island left of the capacitor
    set strap_y1 [expr {$y0 + $length + 1.4}]
    set strap_y2 [expr {$strap_y1 + 2.0}]
    rect metal2 [expr {$x(3) + 0.07}] $top [expr {$x(3) + 0.93}] [expr {$strap_y1 + 1.0}]
    rect via2 [expr {$x(3) + 0.12}] [expr {$strap_y1 + 0.1}] [expr {$x(3) + 0.88}] [expr {$strap_y1 + 0.9}]
    set island_x1 [expr {$xc - 3.6}]
    set island_x2 [expr {$xc - 0.6}]
    rect metal3 $x(3) $strap_y1 $island_x2 $strap_y2
    rect metal3 $island_x1 [expr {$yc + 10}] $island_x2 $strap_y2
    rect metal6 [expr {$xc - 4.1}] [expr {$yc + 14.5}] [expr {$xc + 2}] [expr {$yc + 19.5}]
    rect metal5 $island_x1 [expr {$yc + 10}] $island_x2 [expr {$yc + 20}]
    rect via5 [expr {$island_x1 + 0.1}] [expr {$yc + 15.0}] [expr {$island_x2 - 0.1}] [expr {$yc + 19.0}]
    rect metal4 $island_x1 [expr {$yc + 10}] $island_x2 [expr {$yc + 14}]
    rect via4 [expr {$island_x1 + 0.1}] [expr {$yc + 10.1}] [expr {$island_x1 + 1.3}] [expr {$yc + 13.9}]
    rect via3 [expr {$island_x2 - 1.3}] [expr {$yc + 10.1}] [expr {$island_x2 - 0.1}] [expr {$yc + 13.9}]

    # vss strap along the bottom edge
    rect metal3 0 0 $right 2.0

    # pins: vout on the top edge, fb on the left edge, vss along the bottom edge
    pin vout $x(3) [expr {$strap_y2 - 1.5}] [expr {$x(3) + 2.0}] $strap_y2
    pin fb 0 3.6 1.5 4.8
    pin vss 0 0 $right 1.5

    select top cell
    return [box values]
}

# phelio_cm: Miller capacitor as nine 21 x 21 um cap_cmim units in three columns

proc draw_phelio_cm {} {
    load phelio_cm
    box values 0 0 0 0

    # Columns of three units each (the generator joins plates along a column). Between the
    # left and middle columns a 2.8 um channel holds both via stacks, so that everything above
    # metal3 stays inside the capacitor; the middle and right columns sit at the MIM spacing.
    set unit_w 21
    set unit_l 21
    set column_w [expr {$unit_w + 1.2}]
    set channel 2.8
    set gap 0.6
    set xa 0
    set xb [expr {$xa + $column_w + $channel}]
    set xc [expr {$xb + $column_w + $gap}]
    foreach name {xca xcb xcc} x [list $xa $xb $xc] {
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w $unit_w l $unit_l nx 1 ny 3
        select cell $name
        move to ${x}um 0um
    }
    select cell xca
    set height [lindex [box values] 3]

    # MIM rows of a column, from its lower edge: 0.9 um up, 1.8 um apart
    set rows {}
    for {set row 0} {$row < 3} {incr row} {
        lappend rows [expr {0.9 + $unit_l / 2.0 + $row * ($unit_l + 1.8)}]
    }

    # middle and right columns: bottom plates joined over the whole gap, top plates by a tab per row
    set gap_x1 [expr {$xb + $column_w}]
    rect metal5 $gap_x1 1 $xc [expr {$height - 1}]
    foreach center $rows {
        rect metal6 [expr {$gap_x1 - 1.2}] [expr {$center - 3}] \
            [expr {$xc + 1.2}] [expr {$center + 3}]
    }

    # channel, lower part: bottom plates of the left and middle columns joined on metal5, then
    # down to the vout strip on metal3. The vias keep 0.81 um from the MIM (Magic's MIM.i).
    set ch_x1 [expr {$xa + $column_w}]
    set ch_x2 $xb
    rect metal5 $ch_x1 1 $ch_x2 30
    rect metal4 [expr {$ch_x1 + 0.5}] 3 [expr {$ch_x2 - 0.5}] 19
    rect via4 [expr {$ch_x1 + 0.5}] 3 [expr {$ch_x2 - 0.5}] 10
    rect via3 [expr {$ch_x1 + 0.5}] 11 [expr {$ch_x2 - 0.5}] 18
    rect metal3 0 8 [expr {$ch_x2 - 0.5}] 18

    # channel, upper part: a metal5 island under the top plate bridge of the top row, TopVia1
    # onto it, then metal4 and metal3 down to the gate strip
    set island_x1 [expr {$ch_x1 + 0.6}]
    set island_x2 [expr {$ch_x2 - 0.6}]
    set top [lindex $rows 2]
    rect metal5 $island_x1 30.6 $island_x2 [expr {$height - 1}]
    rect metal6 [expr {$ch_x1 - 1.2}] [expr {$top - 7}] [expr {$ch_x2 + 1.2}] [expr {$top + 7}]
    rect via5 $island_x1 [expr {$top - 6}] $island_x2 [expr {$top + 6}]
    rect metal4 $island_x1 32 $island_x2 [expr {$height - 2}]
    rect via4 $island_x1 32 $island_x2 44
    rect via3 $island_x1 [expr {$top - 6}] $island_x2 [expr {$top + 6}]
    rect metal3 0 [expr {$top - 6}] $island_x2 [expr {$top + 6}]

    # pins on the left edge, gate above vout
    pin gate 0 [expr {$top - 2}] 2 [expr {$top + 2}]
    pin vout 0 11 2 15

    select top cell
    return [box values]
}

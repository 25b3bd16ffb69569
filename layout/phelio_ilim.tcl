# phelio_ilim: current limit, placed against the pass device's right end

namespace eval phelio_ilim {
    # units: type, W and L (um), drain, gate, source; D* units are dummies
    variable dev {
        MO  {p 0.5 0.5 gate y vin}   MD  {p 0.5 0.5 y y vin}     DC {p 0.5 0.5 vin vin vin}
        MC1 {p 1 1 sn cg sd}         MC2 {p 1 1 cg cg vout}      DS {p 1 1 vin vin vin}
        MR  {p 5 2 y rb vin}         MRD {p 1 2 rb rb vin}       DR {p 5 2 vin vin vin}
        MN1 {n 1 1 sn sn vss}        MN2 {n 1 1 y sn vss}        DN {n 1 1 vss vss vss}
        MCT {n 0.4 1 cg sn vss}      MCB {n 0.5 4 cg ibias vss}  MRB {n 1 2 rb ibias vss}
    }

    # groups: first unit's x, the edge that holds the gates, that edge's active y, units, then
    # the track y of each drain and source net and of each gate net; vin and vss go to the rails.
    # The servo pair and the sense mirror are cut into 1 um units, narrower than the schematic's
    # fingers, so that both can be common-centroid.
    variable groups {
        {4.4 bottom 10.4 {DC MO MO MO MO MD MO MO MO MO DC}
            {gate 13.2 y 13.8} {y 9.8}}
        {23.2 bottom 10.4 {DS MC1 MC1 MC1 MC2 MC1 MC1 MC1 MC1 MC2 MC1 MC1 MC1 DS}
            {sd 12.0 vout 12.6 sn 13.2 cg 13.8} {cg 9.8}}
        {4.6 top 5.0 {DN MN1 MN2 MCT MN2 MN1 DN}
            {y 2.2 cg 2.8 sn 3.4} {sn 5.6}}
        {20.9 top 5.0 {MCB MRB}
            {cg 2.8 rb 2.8} {ibias 5.6}}
        {30.0 top 8.4 {DR MR MR MRD MR MR MR DR}
            {y 2.2 rb 2.8} {rb 9.0}}
    }

    # spines on metal3: net, x, bottom, top, and the tracks that they join
    variable spines {
        {vout 2.9 1.0 12.75 {12.6}}
        {sd 3.5 3.6 12.15 {3.75 12.0}}
        {gate 4.1 6.36 13.35 {6.51 13.2}}
        {sn 20.2 3.25 13.35 {3.4 5.6 13.2}}
        {y 22.1 2.05 13.95 {2.2 9.8 13.8}}
        {cg 22.7 2.65 13.95 {2.8 9.8 13.8}}
        {ibias 29.0 0 5.75 {5.6}}
        {rb 39.1 2.65 9.15 {2.8 9.0}}
        {vin 55.15 0 16.0 {}}
    }
}

proc phelio_ilim::rect {layer x1 y1 x2 y2} {
    ::rect $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3f $v}]
}

# a via of 0.2 um with 0.3 um pads on the metals below and above
proc phelio_ilim::via {n x y} {
    foreach layer [list metal$n metal[expr {$n + 1}]] {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a rail on metal1 to metal3 with via rows, over a tap strip
proc phelio_ilim::rail {x1 y1 x2 y2 metals tap tap_x1 tap_x2} {
    foreach layer $metals {
        rect $layer $x1 $y1 $x2 $y2
    }
    set middle [expr {($y1 + $y2) / 2.0}]
    rect via1 $x1 [expr {$middle - 0.45}] $x2 [expr {$middle - 0.25}]
    if {"metal3" in $metals} {
        rect via2 $x1 [expr {$middle + 0.25}] $x2 [expr {$middle + 0.45}]
    }
    set tap_y1 [expr {$middle - 0.4}]
    set tap_y2 [expr {$middle + 0.4}]
    rect ${tap}subdiff $tap_x1 $tap_y1 $tap_x2 $tap_y2
    rect ${tap}subdiffcont [expr {$tap_x1 + 0.15}] [expr {$tap_y1 + 0.15}] \
        [expr {$tap_x2 - 0.15}] [expr {$tap_y2 - 0.15}]
}

proc draw_phelio_ilim {} {
    namespace upvar phelio_ilim dev dev groups groups spines spines
    load phelio_ilim
    select top cell
    box values 0 0 0 0

    # sense finger: its upper gate pad lines up with the pass device's upper gate row and its
    # active with the top of the pass device's fingers. It needs gate contacts at both ends
    # like the pass device, because with one row the guard ring trims pSD to 0.22 um (pSD.i).
    box 0.46um 4.7um 0.46um 4.7um
    magic::gencell sg13g2::sg13_lv_pmos xms w 1 l 0.13 nf 1 guard 1 topc 1 botc 1

    # source and guard ring up to a vin plate, which meets the pass device's vin strap
    phelio_ilim::rect via2 1.38 5.5 1.58 6.1
    phelio_ilim::rect via1 1.84 5.45 2.14 6.15
    phelio_ilim::rect via2 1.84 5.45 2.14 6.15
    phelio_ilim::rect metal3 0.6 4.25 2.4 16.0

    # drain down past the lower gate pad and out to the sd spine, gate out to the gate spine
    phelio_ilim::rect metal2 0.71 5.425 1.07 5.725
    phelio_ilim::rect metal2 0.71 3.6 0.91 5.725
    phelio_ilim::rect metal2 0.71 3.6 3.65 3.9
    phelio_ilim::rect metal2 1.125 6.365 4.25 6.655

    # the lower gate pad leads nowhere, so it is widened to the metal2 minimum area
    phelio_ilim::rect metal2 1.125 4.925 1.725 5.215

    # units, with stubs to their tracks
    set unit 0
    foreach group $groups {
        lassign $group x edge y_edge units sd_tracks gate_tracks
        foreach name $units {
            lassign [dict get $dev $name] type w l drain gate source
            if {$edge eq "top"} {
                set y_top $y_edge
                set y_bottom [expr {$y_edge - $w}]
                set box_y [expr {$y_bottom - ($type eq "p" ? 0.31 : 0.18)}]
            } else {
                set y_bottom $y_edge
                set y_top [expr {$y_edge + $w}]
                set box_y [expr {$y_bottom - 0.37}]
            }
            set box_x [expr {$type eq "p" ? $x - 0.31 : $x}]
            box [format %.3fum $box_x] [format %.3fum $box_y] [format %.3fum $box_x] [format %.3fum $box_y]
            magic::gencell sg13g2::sg13_lv_${type}mos u$unit w $w l $l nf 1 \
                topc [expr {$edge eq "top"}] botc [expr {$edge eq "bottom"}] \
                viasrc 0 viadrn 0 viagate 0
            incr unit

            # drain and source, away from the gate
            foreach xc [list [expr {$x + 0.15}] [expr {$x + $l + 0.53}]] net [list $drain $source] {
                if {$net in {vin vss}} {
                    set y_track [expr {$edge eq "top" ? 1.5 : 14.5}]
                } else {
                    set y_track [dict get $sd_tracks $net]
                    phelio_ilim::via 1 $xc $y_track
                    lappend track_x($net,$y_track) $xc
                }
                set y_strip [expr {$edge eq "top" ? $y_bottom + 0.1 : $y_top - 0.1}]
                phelio_ilim::rect metal1 [expr {$xc - 0.15}] [expr {min($y_strip, $y_track)}] \
                    [expr {$xc + 0.15}] [expr {max($y_strip, $y_track)}]
            }

            # gate to its track; a dummy's gate goes across to its own source strip
            set xc [expr {$x + 0.34 + $l / 2.0}]
            set pad_y1 [expr {$edge eq "top" ? $y_top + 0.14 : $y_bottom - 0.30}]
            set pad_y2 [expr {$pad_y1 + 0.16}]
            if {$gate in {vin vss}} {
                set x_strip [expr {$x + $l + 0.4}]
                phelio_ilim::rect metal1 $xc $pad_y1 [expr {$x_strip + 0.26}] $pad_y2
                phelio_ilim::rect metal1 $x_strip [expr {min($pad_y1, $y_top - 0.1)}] \
                    [expr {$x_strip + 0.26}] [expr {max($pad_y2, $y_bottom + 0.1)}]
            } else {
                set y_track [dict get $gate_tracks $gate]
                set y_pad [expr {($pad_y1 + $pad_y2) / 2.0}]
                phelio_ilim::via 1 $xc $y_track
                phelio_ilim::rect metal1 [expr {$xc - 0.15}] [expr {min($y_pad, $y_track)}] \
                    [expr {$xc + 0.15}] [expr {max($y_pad, $y_track)}]
                lappend track_x($gate,$y_track) $xc
            }
            set x [expr {$x + $l + 1.1}]
        }
    }

    # spines, and the tracks out to them
    foreach spine $spines {
        lassign $spine net x y1 y2 joins
        phelio_ilim::rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        foreach y $joins {
            phelio_ilim::via 2 $x $y
            if {[info exists track_x($net,$y)]} {
                lappend track_x($net,$y) $x
            }
        }
    }
    foreach key [array names track_x] {
        set y [lindex [split $key ,] 1]
        set xs $track_x($key)
        phelio_ilim::rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
    }

    # rails: vin along the top, vss under the NMOS, vin under the reference
    phelio_ilim::rail 0.6 14.4 55.8 16.0 {metal1 metal2 metal3} n 4.0 55.4
    phelio_ilim::rail 0.8 0 28.6 1.6 {metal1 metal2} p 4.4 28.4
    phelio_ilim::rail 29.6 0 55.8 1.6 {metal1 metal2 metal3} n 30.0 55.4

    # The vss rail takes metal3 only right of the core's vout bus, whose corner is just below
    # its left end.
    phelio_ilim::rect metal3 6.4 0 28.0 1.6
    phelio_ilim::rect via2 6.4 1.05 28.0 1.25

    # n-well over the PMOS rows, down to the bottom under the reference
    phelio_ilim::rect nwell 3.6 9.3 55.8 16.0
    phelio_ilim::rect nwell 29.6 0 55.8 9.3

    # pins
    pin vin 0.6 14.4 2.4 16.0
    pin vss 6.4 0 8.4 1.6
    pin gate 3.95 6.36 4.25 6.66
    pin vout 2.75 1.0 3.05 1.6
    pin ibias 28.85 0 29.15 0.6

    select top cell
    return [box values]
}

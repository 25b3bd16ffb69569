# phelio_ea: error amplifier, common-centroid pair and interdigitated mirrors in single-finger units

# Write the GDS before any `drc check`. After one, Magic wrote the rhigh cells without their pSD,
# and rhigh_marks.py then had nothing to mark.

namespace eval phelio_ea {
    # device: type, unit W and L (um), drain, gate, source; DP* and DN* are dummies
    variable dev {
        M3  {p 4 2 s3 d1 vin}   M4  {p 4 2 s4 d2 vin}
        M5  {p 4 2 s5 d1 vin}   M6  {p 4 2 s6 d2 vin}
        MPB {p 2 2 pb pb vin}   MPC {p 2 2 vcn pb vin}  MPP {p 1 2 pc pc vin}
        M3C {p 4 1 d1 vcp s3}   M4C {p 4 1 d2 vcp s4}
        M5C {p 4 1 out vcp s5}  M6C {p 4 1 d6 vcp s6}
        M7C {n 4 1 d6 vcn s7}   M8C {n 4 1 out vcn s8}
        M7  {n 1 4 s7 d6 vss}   M8  {n 1 4 s8 d6 vss}
        M1  {n 4 1 d1 inp tail} M2  {n 4 1 d2 inn tail}
        MB  {n 2 2 ibias ibias vss} MT {n 2 2 tail ibias vss}
        MNB {n 1 2 pb ibias vss} MNP {n 1 2 vcp ibias vss} MNC {n 1 1 nc nc vss}
        DP2 {p 4 2 vin vin vin} DP1 {p 4 1 vin vin vin}
        DN1 {n 4 1 vss vss vss} DN4 {n 1 4 vss vss vss} DN2 {n 2 2 vss vss vss}
    }
    # rows: unit sequences, "|" leaves a gap
    variable rows {
        {DP2 M6 M5 M3 M6 M5 M4 M4 M5 M6 M3 M5 M6 DP2 | MPB MPC MPP}
        {DP1 M6C M5C M3C M6C M5C M4C M6C M5C M3C M6C M5C M4C
             M4C M5C M6C M3C M5C M6C M4C M5C M6C M3C M5C M6C DP1}
        {DN1 M7C M8C M8C M7C M7C M8C M8C M7C DN1 | DN4 M7 M8 M8 M7 DN4}
        {DN1 M1 M2 M2 M1 DN1 | DN2 MB MB MT MB MT MB MB DN2}
        {DN1 M2 M1 M1 M2 DN1 | MNB MNP MNC}
    }
    # spines: left and right Metal3 columns, outermost first
    variable left {inp inn vin vss d1 s3 tail d2 s4 s5 s6}
    variable right {vcn nc pc vcp pb d6 ibias out}
    # resistors: name, l, top net, bottom net
    variable res {{RC 51 vcn nc} {RP 34 pc vcp}}
    # pins on the left and right edges, ports in order
    variable pins {inp left inn left out right ibias right}
    variable ports {vin vss inp inn out ibias}
    variable TP 0.6 ;# track and spine pitch
}

proc phelio_ea::f {v} { format %.3fum $v }
proc phelio_ea::rect {layer x1 y1 x2 y2} {
    box [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}
# a via of 0.2 um with 0.3 um pads on the metals below and above
proc phelio_ea::via {n x y} {
    set lo [expr {$n + 0}]; set hi [expr {$n + 1}]
    rect metal$lo [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect metal$hi [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# a tap strip: diffusion, contact inset 0.15, Metal1 inset 0.1
proc phelio_ea::tap {kind x1 y1 x2 y2} {
    rect metal1 [expr {$x1+0.1}] [expr {$y1+0.1}] [expr {$x2-0.1}] [expr {$y2-0.1}]
    rect ${kind}subdiff $x1 $y1 $x2 $y2
    rect ${kind}subdiffcont [expr {$x1+0.15}] [expr {$y1+0.15}] [expr {$x2-0.15}] [expr {$y2-0.15}]
}
# a Metal4 jumper from (x1,y) to (x2,y), with Metal3-4 vias at both ends
proc phelio_ea::jumper {x1 x2 y} {
    via 3 $x1 $y; via 3 $x2 $y
    rect metal4 [expr {min($x1,$x2)-0.15}] [expr {$y-0.15}] [expr {max($x1,$x2)+0.15}] [expr {$y+0.15}]
}
proc phelio_ea::lappend_unique {listVar item} {
    upvar $listVar l
    if {$item ni $l} { lappend l $item }
}

proc draw_phelio_ea {} {
    namespace upvar phelio_ea dev dev rows rows left left right right res res pins pins \
        ports ports TP TP
    set gap 0.42 ;# between units
    set sep 1.6  ;# the gap of a "|"

    # --- plan in x: pins, left spines, tap ring, rows, tap ring, right spines, resistors, pins
    set xs 1.6
    foreach n $left { set spx($n) $xs; set xs [expr {$xs + $TP}] }
    set ringL [expr {$xs + 0.6}]                    ;# left tap strip, 0.6 wide
    set x0 [expr {$ringL + 0.6 + 1.2}]              ;# rows start
    set wmax 0
    foreach row $rows {
        set x $x0
        foreach u $row {
            if {$u eq "|"} { set x [expr {$x + $sep}]; continue }
            lassign [dict get $dev $u] t w l
            set x [expr {$x + $l + 0.68 + $gap}]
        }
        set wmax [expr {max($wmax, $x - $gap)}]
    }
    set ringR [expr {$wmax + 1.2}]
    set xs [expr {$ringR + 0.6 + 1.0}]
    foreach n $right { set spx($n) $xs; set xs [expr {$xs + $TP}] }
    set xres [expr {$xs + 1.6}]                      ;# first resistor's centre
    set xedge [expr {$xres + 2.0 * ([llength $res] - 1) + 2.2}]

    # --- plan in y, from the top (y = 0) down: rail, then per row gate tracks, row, s/d tracks
    set y -2.2
    set i 0
    foreach row $rows {
        set gnets {}; set sdnets {}; set wrow 0
        foreach u $row {
            if {$u eq "|"} continue
            lassign [dict get $dev $u] t w l d g s
            phelio_ea::lappend_unique gnets $g
            phelio_ea::lappend_unique sdnets $d
            phelio_ea::lappend_unique sdnets $s
            set wrow [expr {max($wrow, $w)}]
        }
        if {$i == 2} {                               ;# well edge: n-tap and p-tap strips
            set ywb [expr {$y + $TP - 1.05}]
            set y [expr {$y - 3.6}]
            set ypt [expr {$y + 0.45}]
        }
        foreach n $gnets { set trk($i,g,$n) $y; lappend ys($n) $y; set y [expr {$y - $TP}] }
        set yT($i) [expr {$y}]
        set y [expr {$y - $wrow - 0.6}]
        foreach n $sdnets { set trk($i,sd,$n) $y; lappend ys($n) $y; set y [expr {$y - $TP}] }
        set tracks($i) [concat [lmap n $gnets {list g $n}] [lmap n $sdnets {list sd $n}]]
        incr i
    }
    set ybot [expr {$y - 1.6}]
    # shift so that the cell's lower left is at (0, 0)
    set dy [expr {-$ybot}]
    set ytop $dy
    set ybot 0
    set ywb [expr {$ywb + $dy}]
    set ypt [expr {$ypt + $dy}]

    load phelio_ea
    select top cell
    box 0 0 0 0

    # --- units and their stubs and vias
    array set xlo {}; array set xhi {}
    set k 0
    foreach row $rows {
        set x $x0
        set yt [expr {$yT($k) + $dy}]
        set uidx 0
        foreach u $row {
            if {$u eq "|"} { set x [expr {$x + $sep}]; continue }
            lassign [dict get $dev $u] t w l d g s
            set h [expr {$w + ($t eq "p" ? 0.68 : 0.55)}]
            set ox [expr {$x - ($t eq "p" ? 0.31 : 0)}]
            box [phelio_ea::f $ox] [phelio_ea::f [expr {$yt + 0.37 - $h}]] \
                [phelio_ea::f $ox] [phelio_ea::f [expr {$yt + 0.37 - $h}]]
            magic::gencell sg13g2::sg13_lv_${t}mos u${k}_$uidx w $w l $l nf 1 \
                topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
            # drain (left) and source (right) down to their tracks, gate up to its track
            foreach {xc n} [list [expr {$x + 0.15}] $d [expr {$x + $l + 0.53}] $s] {
                set ty [expr {$trk($k,sd,$n) + $dy}]
                phelio_ea::rect metal1 [expr {$xc-0.15}] [expr {$ty-0.15}] [expr {$xc+0.15}] [expr {$yt-$w+0.1}]
                phelio_ea::via 1 $xc $ty
                set key $k,sd,$n
                set xlo($key) [expr {min([info exists xlo($key)] ? $xlo($key) : 1e9, $xc)}]
                set xhi($key) [expr {max([info exists xhi($key)] ? $xhi($key) : -1e9, $xc)}]
            }
            set xc [expr {$x + 0.34 + $l / 2.0}]
            set ty [expr {$trk($k,g,$g) + $dy}]
            phelio_ea::rect metal1 [expr {$xc-0.15}] [expr {$yt+0.2}] [expr {$xc+0.15}] [expr {$ty+0.15}]
            phelio_ea::via 1 $xc $ty
            set key $k,g,$g
            set xlo($key) [expr {min([info exists xlo($key)] ? $xlo($key) : 1e9, $xc)}]
            set xhi($key) [expr {max([info exists xhi($key)] ? $xhi($key) : -1e9, $xc)}]
            set x [expr {$x + $l + 0.68 + $gap}]
            incr uidx
        }
        incr k
    }

    # --- resistors, upright at the right, above the vss rail (bottoms staggered)
    set rx $xres
    set ll [expr {$ybot + 2.4}]
    foreach r $res {
        lassign $r name l ntop nbot
        box [phelio_ea::f $rx] [phelio_ea::f $ll] [phelio_ea::f $rx] [phelio_ea::f $ll]
        magic::gencell sg13g2::rhigh $name w 0.5 l $l bar 0 guard 0
        select cell $name
        lassign [box values] bx0 by0 bx1 by1
        set yc [expr {($by0 + $by1) / 2.0}]
        set rx [expr {($bx0 + $bx1) / 2.0}]
        foreach n [list $ntop $nbot] sgn {1 -1} {
            set ty [expr {$yc + $sgn * ($l / 2.0 + 0.24)}]
            phelio_ea::via 2 $rx $ty
            phelio_ea::rect metal2 [expr {$rx-0.18}] [expr {$ty-0.2}] [expr {$rx+0.18}] [expr {$ty+0.2}]
            phelio_ea::rect metal3 [expr {$rx-0.2}] [expr {$ty-0.2}] [expr {$rx+0.2}] [expr {$ty+0.2}]
            phelio_ea::jumper $spx($n) $rx $ty
            lappend ys($n) [expr {$ty - $dy}]
        }
        set rx [expr {$rx + 2.0}]
        set ll [expr {$ll + 1.2}]
    }

    # --- tracks, and their vias on the spines
    for {set k 0} {$k < [llength $rows]} {incr k} {
        foreach tn $tracks($k) {
            lassign $tn side n
            set key $k,$side,$n
            set ty [expr {$trk($key) + $dy}]
            set a $xlo($key); set b $xhi($key)
            if {[info exists spx($n)] && [llength $ys($n)] > 1 || $n in {inp inn out ibias}} {
                set a [expr {min($a, $spx($n))}]; set b [expr {max($b, $spx($n))}]
                phelio_ea::via 2 $spx($n) $ty
            }
            phelio_ea::rect metal2 [expr {$a-0.15}] [expr {$ty-0.15}] [expr {$b+0.15}] [expr {$ty+0.15}]
        }
    }

    # --- spines
    foreach n [concat $left $right] {
        set lo [expr {[tcl::mathfunc::min {*}$ys($n)] + $dy}]
        set hi [expr {[tcl::mathfunc::max {*}$ys($n)] + $dy}]
        if {$n eq "vin"} { set hi [expr {$ytop - 0.2}] }
        if {$n eq "vss"} { set lo [expr {$ybot + 0.2}] }
        if {$hi - $lo < 0.5} continue
        phelio_ea::rect metal3 [expr {$spx($n)-0.15}] [expr {$lo-0.15}] [expr {$spx($n)+0.15}] [expr {$hi+0.15}]
    }

    # --- rails, well and tap rings
    foreach {y1 y2} [list [expr {$ytop - 1.6}] $ytop $ybot [expr {$ybot + 1.6}]] {
        foreach m {metal1 metal2 metal3} { phelio_ea::rect $m 0 $y1 $xedge $y2 }
        set ym [expr {($y1 + $y2) / 2.0}]
        phelio_ea::rect via1 [expr {$ringL}] [expr {$ym - 0.45}] [expr {$ringR + 0.6}] [expr {$ym - 0.25}]
        phelio_ea::rect via2 [expr {$ringL}] [expr {$ym + 0.25}] [expr {$ringR + 0.6}] [expr {$ym + 0.45}]
    }
    phelio_ea::rect nwell [expr {$ringL - 0.5}] [expr {$ywb - 0.4}] [expr {$ringR + 1.1}] [expr {$ytop - 0.1}]
    phelio_ea::tap n $ringL [expr {$ytop - 1.4}] [expr {$ringR + 0.6}] [expr {$ytop - 0.6}]
    phelio_ea::tap n $ringL $ywb [expr {$ringR + 0.6}] [expr {$ywb + 0.6}]
    foreach xr [list $ringL $ringR] {
        phelio_ea::tap n $xr $ywb [expr {$xr + 0.6}] [expr {$ytop - 0.6}]
    }
    phelio_ea::tap p $ringL $ypt [expr {$ringR + 0.6}] [expr {$ypt + 0.6}]
    phelio_ea::tap p $ringL [expr {$ybot + 0.4}] [expr {$ringR + 0.6}] [expr {$ybot + 1.2}]
    foreach xr [list $ringL $ringR] {
        phelio_ea::tap p $xr [expr {$ybot + 0.4}] [expr {$xr + 0.6}] [expr {$ypt + 0.6}]
    }

    # --- pins: Metal3 at the edges, reached by Metal4 jumpers from their spines
    foreach {n side} $pins {
        set ty [expr {[lindex $ys($n) 0] + $dy}]
        if {$side eq "left"} { set xa 0; set xb 1.0 } else { set xa [expr {$xedge - 1.0}]; set xb $xedge }
        phelio_ea::rect metal3 $xa [expr {$ty - 0.18}] $xb [expr {$ty + 0.18}]
        phelio_ea::jumper $spx($n) [expr {($xa + $xb) / 2.0}] $ty
        set pinbox($n) [list $xa [expr {$ty - 0.18}] $xb [expr {$ty + 0.18}]]
    }
    set pinbox(vin) [list 0 [expr {$ytop - 1.6}] $xedge $ytop]
    set pinbox(vss) [list 0 $ybot $xedge [expr {$ybot + 1.6}]]
    set i 1
    foreach n $ports {
        lassign $pinbox($n) a b c e
        box [phelio_ea::f $a] [phelio_ea::f $b] [phelio_ea::f $c] [phelio_ea::f $e]
        label $n c metal3
        port make $i
        incr i
    }
    select top cell
    return [list $xedge $ytop]
}

# tsense_ota layout: 5T OTA, common-centroid PMOS pair over a two-row NMOS mirror

namespace eval ota {
    # Device sizes, um. w is the device's total width, split into equal fingers.
    variable sizes {
        MT   {w 2  l 16 fingers 1}
        pair {w 8  l 40 fingers 2}
        load {w 40 l 24 fingers 4}
    }

    # pin column on the left, x of each stub centre
    variable pins {VSS 2.0 PG_P 4.5 INP 6.5 INN 8.5 OUT 10.5 MIR 12.5}
}

source layout/shapes.tcl
namespace eval ota { namespace import ::shape::* }

proc ota::size {device key} {
    variable sizes
    return [dict get $sizes $device $key]
}

proc ota::finger_w {device} {
    return [expr {double([size $device w]) / [size $device fingers]}]
}

proc ota::device {type w l} {
    variable devices
    set key [list $type $w $l]
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 100]
    }
    return $devices($key)
}

# Fingers are turned by 90 degrees: the channel length runs up the cell, the drain row is on top,
# the source row at the bottom and the gate contact (Metal1 and Metal2) along the right side.
proc ota::place {cell x y} {
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    getcell $cell 90 child 0 0 parent [format %.3f $x] [format %.3f $y]
}

proc ota::gate_x {w} { return [list [expr {$w / 2.0 + 0.02}] [expr {$w / 2.0 + 0.23}]] }
proc ota::gate_centre {w} { return [expr {$w / 2.0 + 0.125}] }

# A dummy finger has drain, gate and source on its gate strip, which runs on to a tap line at
# y_tie; the row on the far side is closed onto the strip.
proc ota::dummy {x y w l y_tie} {
    lassign [row_x $w] rx1 rx2
    lassign [gate_x $w] gx1 gx2
    set row_top [expr {$y + $l / 2.0 + 0.34}]
    set row_bottom [expr {$y - $l / 2.0 - 0.34}]
    rect metal1 [expr {$x + $gx1}] [expr {min($y_tie, $row_bottom)}] [expr {$x + $gx2}] [expr {max($y_tie, $row_top)}]
    foreach {y1 y2} [list $row_bottom [expr {$row_bottom + 0.3}] [expr {$row_top - 0.3}] $row_top] {
        rect metal1 [expr {$x + $rx1}] $y1 [expr {$x + $gx2}] $y2
    }
}

# ABBA order of 2n fingers, with one row's complement for the second row of a mirror
proc ota::abba {count {flip 0}} {
    set order {}
    for {set k 0} {$k < $count} {incr k} {
        set a [expr {($k % 4) in {0 3}}]
        lappend order [expr {$a != $flip ? "A" : "B"}]
    }
    return $order
}

source layout/ports.tcl

proc draw_tsense_ota {} {
    array unset ota::devices
    set pins $ota::pins
    set x_pin_right [expr {[tcl::mathfunc::max {*}[dict values $pins]] + 0.3}]

    # finger sizes
    set wt [ota::finger_w MT]
    set lt [ota::size MT l]
    set wp [ota::finger_w pair]
    set lp [ota::size pair l]
    set wn [ota::finger_w load]
    set ln [ota::size load l]
    set mt [ota::device sg13_hv_pmos $wt $lt]
    set pair [ota::device sg13_hv_pmos $wp $lp]
    set load [ota::device sg13_hv_nmos $wn $ln]

    file delete -force build/layout/tsense_ota.mag
    if {[lsearch -exact [cellname list allcells] tsense_ota] >= 0} {
        cellname delete tsense_ota
    }
    load tsense_ota -silent
    box values 0 0 0 0

    # NMOS rows, bottom up: tap line, sources, channel, drains, MIR and OUT tracks, next tap line
    set ring_p 1.2
    set ring_n 1.0
    set x_nmos0 [expr {$x_pin_right + 1.7 + $wn / 2.0 + 0.095}]
    set pitch_n [expr {$wn + 1.0}]
    set count_n [expr {[ota::size load fingers] + 2}]
    set x_nmos_last [expr {$x_nmos0 + $pitch_n * ($count_n - 1)}]
    set row_height [expr {$ring_p + 0.8 + $ln + 0.68 + 2.7}]
    set y_load {}
    for {set row 0} {$row < 2} {incr row} {
        lappend y_load [expr {$row * $row_height + $ring_p + 0.8 + $ln / 2.0 + 0.34}]
    }
    set y_ptap_top [expr {2 * $row_height}]
    set x_right [expr {$x_nmos_last + $wn / 2.0 + 0.275 + 1.2 + $ring_p}]

    # PMOS block, from the top edge down. MT's channel starts 3.92 um below the top edge, as in the
    # other cells' PMOS rows; the pair sits lower, under its MIR and OUT tracks.
    set y_nwell_bottom [expr {$y_ptap_top + $ring_p + 2.5}]
    set y_tail_bar [expr {$y_nwell_bottom + 0.5 + $ring_n + 0.6}]
    set y_pair [expr {$y_tail_bar + 0.3 + 0.5 + 0.34 + $lp / 2.0}]
    set y_pair_row [expr {$y_pair + $lp / 2.0 + 0.34}]
    set y_ntap_top [expr {$y_pair_row + 2.7}]
    set y_top [expr {$y_ntap_top + $ring_n + 1.7}]
    set y_mt [expr {$y_top - 3.92 - $lt / 2.0}]
    if {$y_mt - $lt / 2.0 - 0.34 < $y_tail_bar + 0.8} {
        error "tsense_ota: MT reaches below the tail bar"
    }

    set x_nwell0 [expr {$x_pin_right + 1.7}]
    set x_mt [expr {$x_nwell0 + $ring_n + 1.2 + $wt / 2.0 + 0.095}]
    set pitch_p [expr {$wp + 1.0}]
    set x_pair0 [expr {$x_mt + $wt / 2.0 + 0.275 + 1.5 + $wp / 2.0 + 0.095}]
    set count_p [expr {2 * [ota::size pair fingers] + 2}]
    set x_pair_last [expr {$x_pair0 + $pitch_p * ($count_p - 1)}]
    set x_nwell1 [expr {$x_pair_last + $wp / 2.0 + 0.275 + 0.9 + $ring_n}]
    if {$x_nwell1 > $x_right - $ring_p} {
        error "tsense_ota: PMOS block wider than the NMOS block"
    }

    # tracks on Metal3
    set tracks [dict create \
        MIR:pmos [expr {$y_pair_row + 0.9}] OUT:pmos [expr {$y_pair_row + 1.9}] \
        PG_P $y_mt INP [expr {$y_pair + 2.0}] INN [expr {$y_pair - 2.0}]]
    foreach row {0 1} y $y_load {
        set y_row [expr {$y + $ln / 2.0 + 0.34}]
        dict set tracks MIR:drain$row [expr {$y_row + 0.9}]
        dict set tracks OUT:drain$row [expr {$y_row + 1.9}]
        dict set tracks MIR:gate$row $y
    }
    set track_x {}

    # substrate ring with a line between the two NMOS rows, n-well ring round the PMOS
    ota::ring p 0 0 $x_right [expr {$y_ptap_top + $ring_p}] $ring_p
    ota::tap p 0 $row_height $x_right [expr {$row_height + $ring_p}]
    ota::ring n $x_nwell0 [expr {$y_nwell_bottom + 0.5}] $x_nwell1 [expr {$y_ntap_top + $ring_n}] $ring_n
    ota::rect nwell [expr {$x_nwell0 - 0.5}] $y_nwell_bottom [expr {$x_nwell1 + 0.5}] [expr {$y_ntap_top + $ring_n + 0.5}]

    # NMOS mirror: A is M3 (diode), B is M4; every gate is on MIR
    lassign [ota::row_x $wn] rx1 rx2
    lassign [ota::gate_x $wn] gx1 gx2
    set gxc [ota::gate_centre $wn]
    foreach row {0 1} y $y_load {
        set order [concat D [ota::abba [ota::size load fingers] $row] D]
        set y_tie [expr {$row * $row_height + $ring_p}]
        set y_row [expr {$y + $ln / 2.0 + 0.19}]
        set index 0
        foreach role $order {
            set x [expr {$x_nmos0 + $pitch_n * $index}]
            incr index
            ota::place $load $x $y
            if {$role eq "D"} {
                ota::dummy $x $y $wn $ln [expr {$y_tie - 0.1}]
                ota::rect metal1 [expr {$x + $rx1}] [expr {$y_tie - 0.1}] [expr {$x + $gx2}] [expr {$y - $ln / 2.0 - 0.04}]
                continue
            }
            ota::rect metal1 [expr {$x + $rx1}] [expr {$y_tie - 0.1}] [expr {$x + $rx2}] [expr {$y - $ln / 2.0 - 0.04}]
            ota::via via2 [expr {$x + $gxc}] $y
            dict lappend track_x MIR:gate$row [expr {$x + $gxc}]
            set net [expr {$role eq "A" ? "MIR" : "OUT"}]
            set yt [dict get $tracks $net:drain$row]
            set xd [expr {$x - 0.095}]
            ota::via via1 $xd $y_row
            ota::rect metal2 [expr {$xd - 0.2}] [expr {$y_row - 0.2}] [expr {$xd + 0.2}] [expr {$yt + 0.2}]
            ota::via via2 $xd $yt
            dict lappend track_x $net:drain$row $xd
        }
    }

    # MT: source up to the ring, drain down to the tail bar
    ota::place $mt $x_mt $y_mt
    lassign [ota::row_x $wt] tx1 tx2
    ota::rect metal1 [expr {$x_mt + $tx1}] [expr {$y_mt + $lt / 2.0 + 0.04}] [expr {$x_mt + $tx2}] [expr {$y_ntap_top + 0.1}]
    ota::rect metal1 [expr {$x_mt + $tx1}] [expr {$y_tail_bar}] [expr {$x_mt + $tx2}] [expr {$y_mt - $lt / 2.0 - 0.04}]
    ota::via via2 [expr {$x_mt + [ota::gate_centre $wt]}] $y_mt
    dict lappend track_x PG_P [expr {$x_mt + [ota::gate_centre $wt]}]

    # input pair: A is M1 (INP, drain MIR), B is M2 (INN, drain OUT); sources on the tail bar
    lassign [ota::row_x $wp] px1 px2
    lassign [ota::gate_x $wp] pgx1 pgx2
    set gxc [ota::gate_centre $wp]
    set order [concat D [ota::abba [expr {2 * [ota::size pair fingers]}]] D]
    set index 0
    set x_tail_right 0
    foreach role $order {
        set x [expr {$x_pair0 + $pitch_p * $index}]
        incr index
        ota::place $pair $x $y_pair
        if {$role eq "D"} {
            ota::dummy $x $y_pair $wp $lp [expr {$y_ntap_top + 0.1}]
            ota::rect metal1 [expr {$x + $px1}] [expr {$y_pair_row - 0.3}] [expr {$x + $pgx2}] [expr {$y_ntap_top + 0.1}]
            continue
        }
        ota::rect metal1 [expr {$x + $px1}] $y_tail_bar [expr {$x + $px2}] [expr {$y_pair - $lp / 2.0 - 0.04}]
        set x_tail_right [expr {$x + $px2}]
        set gate [expr {$role eq "A" ? "INP" : "INN"}]
        ota::via via2 [expr {$x + $gxc}] [dict get $tracks $gate]
        dict lappend track_x $gate [expr {$x + $gxc}]
        set net [expr {$role eq "A" ? "MIR" : "OUT"}]
        set yt [dict get $tracks $net:pmos]
        set xd [expr {$x - 0.095}]
        set y_row [expr {$y_pair_row - 0.15}]
        ota::via via1 $xd $y_row
        ota::rect metal2 [expr {$xd - 0.2}] [expr {$y_row - 0.2}] [expr {$xd + 0.2}] [expr {$yt + 0.2}]
        ota::via via2 $xd $yt
        dict lappend track_x $net:pmos $xd
    }
    ota::rect metal1 [expr {$x_mt + $tx1}] $y_tail_bar $x_tail_right [expr {$y_tail_bar + 0.3}]

    # tracks from the pin column to the last via
    dict for {key y} $tracks {
        set net [lindex [split $key :] 0]
        set xs [dict get $track_x $key]
        ota::rect metal3 [expr {[dict get $pins $net] - 0.3}] [expr {$y - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.25}]
        ota::via via2 [dict get $pins $net] $y
    }

    # pin stubs: each signal drops to its lowest track, VSS to the substrate ring, VDD to the n-well ring
    foreach net {PG_P INP INN OUT MIR} {
        set y_low 1e9
        dict for {key y} $tracks {
            if {[lindex [split $key :] 0] eq $net} {
                set y_low [expr {min($y_low, $y)}]
            }
        }
        set x [dict get $pins $net]
        ota::rect metal2 [expr {$x - 0.3}] [expr {$y_low - 0.3}] [expr {$x + 0.3}] $y_top
    }
    set x_vss [dict get $pins VSS]
    ota::rect metal2 [expr {$x_vss - 1.0}] $y_ptap_top [expr {$x_vss + 1.0}] $y_top
    ota::rect via1 [expr {$x_vss - 0.9}] [expr {$y_ptap_top + 0.1}] [expr {$x_vss + 0.9}] [expr {$y_ptap_top + $ring_p - 0.1}]
    set x_vdd [expr {($x_pair0 + $x_pair_last) / 2.0}]
    dict set pins VDD $x_vdd
    ota::rect metal2 [expr {$x_vdd - 1.0}] $y_ntap_top [expr {$x_vdd + 1.0}] $y_top
    ota::rect via1 [expr {$x_vdd - 0.9}] [expr {$y_ntap_top + 0.1}] [expr {$x_vdd + 0.9}] [expr {$y_ntap_top + $ring_n - 0.1}]

    # ports, in the schematic's order
    label_ports tsense_ota {VDD VSS PG_P INP INN OUT MIR} $pins $y_top
    foreach {net x} $pins {
        puts "tsense_ota: pin $net at x = [format %.3f $x]"
    }

    # The finger cells are saved beside the cell, so that the .mag reads back whole.
    foreach cell [concat [lmap {key name} [array get ota::devices] {set name}] tsense_ota] {
        load $cell
        cellname filepath $cell build/layout
        save
    }
    load tsense_ota
}

file mkdir build/layout
draw_tsense_ota
if {![info exists ::tsense_core_build]} {
    gds write build/layout/tsense_ota.gds
    quit -noprompt
}

# tsense_ptat layout: Q1:Q8 common-centroid npn13G2 array, QB diodes, R_PTAT and the cascoded mirror

namespace eval ptat {
    variable pitch_x 5.8
    variable pitch_y 6.21

    # Q1:Q8 array, top row first: 1 is a Q1 unit (diode on VB, emitter VSS), 8 a Q8 unit.
    # Q1 sits on a stride-3 lattice about the centre, so each Q1 unit has eight Q8 neighbours.
    variable array_map {
        888888888888888
        818818818818818
        888888888888888
        888888888888888
        818818818818818
        888888888888888
        888888888888888
        818818818818818
        888888888888888
        888888888888888
        818818818818818
        888888888888888
        888888888888888
        818818818818818
        888888888888888
    }
    variable qb_map {
        11
        11
    }
}

source layout/shapes.tcl
namespace eval ptat { namespace import ::shape::* }

proc ptat::place {cell x y {orientation 0}} {
    set x [format %.3f $x]
    set y [format %.3f $y]
    box values $x $y $x $y
    getcell $cell $orientation child 0 0 parent $x $y
}

proc ptat::pin {name number x width y_bottom y_top} {
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x - $half}] $y_bottom [expr {$x + $half}] $y_top
    box values [format %.3f [expr {$x - $half}]] [format %.3f [expr {$y_top - 0.5}]] \
        [format %.3f [expr {$x + $half}]] [format %.3f $y_top]
    label $name center metal2
    port make $number
    if {$name in {VDD VSS}} {
        port use [expr {$name eq "VDD" ? "power" : "ground"}]
    }
}

# via2 with both metals, on a strip of M2 or M3 already drawn
proc ptat::via2 {x1 y1 x2 y2} {
    rect via2 $x1 $y1 $x2 $y2
}

# A block of kit npn13G2 units on shared rings. Bases run on one Metal1 line per row to a Metal2
# lane left of each column; a unit's collector goes to that lane (diode) or to the lane on its
# right (C8). A VSS emitter drops on Metal2 to the ring line below; an E8 emitter goes up to the
# row's Metal3 track. Returns the column centres.
proc ptat::npn_block {map x0 y0 base_top collector_top track_end} {
    variable pitch_x
    variable pitch_y
    set rows [lreverse $map]
    set row_count [llength $rows]
    set col_count [string length [lindex $rows 0]]
    set x_last [expr {$x0 + $pitch_x * ($col_count - 1)}]
    set y_last [expr {$y0 + $pitch_y * ($row_count - 1)}]
    set has_collector_lane [lrepeat $col_count 0]
    set has_track [lrepeat $row_count 0]

    # units
    for {set row 0} {$row < $row_count} {incr row} {
        set y [expr {$y0 + $pitch_y * $row}]
        for {set col 0} {$col < $col_count} {incr col} {
            set x [expr {$x0 + $pitch_x * $col}]
            set role [string index [lindex $rows $row] $col]
            set collector [expr {$role eq "8" ? "C8" : "base"}]
            set emitter [expr {$role eq "8" ? "E8" : "VSS"}]
            place npn13G2 $x $y

            if {$collector eq "C8"} {
                rect metal1 [expr {$x + 0.9}] [expr {$y + 1.01}] [expr {$x + 2.1}] [expr {$y + 1.25}]
                rect via1 [expr {$x + 1.6}] [expr {$y + 1.01}] [expr {$x + 1.9}] [expr {$y + 1.25}]
                lset has_collector_lane $col 1
            } else {
                rect metal1 [expr {$x - 2.1}] [expr {$y + 1.01}] [expr {$x - 0.9}] [expr {$y + 1.25}]
                rect via1 [expr {$x - 1.9}] [expr {$y + 1.01}] [expr {$x - 1.6}] [expr {$y + 1.25}]
            }

            if {$emitter eq "E8"} {
                via2 [expr {$x - 0.6}] [expr {$y - 0.5}] [expr {$x + 0.6}] [expr {$y + 0.5}]
                lset has_track $row 1
            } else {
                rect metal2 [expr {$x - 0.3}] [expr {$y - 3.0}] [expr {$x + 0.3}] [expr {$y - 0.7}]
                rect via1 [expr {$x - 0.2}] [expr {$y - 3.0}] [expr {$x + 0.2}] [expr {$y - 2.76}]
            }
            # base lane crossing
            rect via1 [expr {$x - 1.9}] [expr {$y - 1.26}] [expr {$x - 1.6}] [expr {$y - 1.02}]
        }
        # base line and E8 track
        rect metal1 [expr {$x0 - 2.1}] [expr {$y - 1.26}] [expr {$x_last + 0.975}] [expr {$y - 1.02}]
        if {[lindex $has_track $row]} {
            rect metal3 [expr {$x0 - 2.1}] [expr {$y - 0.6}] $track_end [expr {$y + 0.6}]
        }
    }

    # lanes
    set centres {}
    for {set col 0} {$col < $col_count} {incr col} {
        set x [expr {$x0 + $pitch_x * $col}]
        lappend centres $x
        rect metal2 [expr {$x - 2.0}] [expr {$y0 - 1.45}] [expr {$x - 1.5}] $base_top
        if {[lindex $has_collector_lane $col]} {
            rect metal2 [expr {$x + 1.5}] [expr {$y0 + 0.8}] [expr {$x + 2.0}] $collector_top
        }
    }

    # substrate ties on every row line and on both outer sides
    for {set row 0} {$row <= $row_count} {incr row} {
        set y [expr {$y0 + $pitch_y * $row - 2.88}]
        tie [expr {$x0 - 3.15}] [expr {$y - 0.25}] [expr {$x_last + 3.15}] [expr {$y + 0.25}]
    }
    foreach x [list [expr {$x0 - 2.9}] [expr {$x_last + 2.9}]] {
        tie [expr {$x - 0.25}] [expr {$y0 - 3.13}] [expr {$x + 0.25}] [expr {$y_last + 3.58}]
    }
    return $centres
}

# Gates come out on Metal1 only (viagate 0), so the drain and source strips can leave on Metal2 at
# either end; a tap puts its own Metal1 and Metal2 pad, kept under 0.3 um tall, on the gate contact.
proc ptat::mos {device w l} {
    return [magic::gencell_makecell sg13g2::$device w $w l $l nf 1 guard 1 viagate 0]
}

# PMOS finger drawn with the same parameters as the bridge's units, so that both cells place one
# master. It is placed turned by 90 degrees: gate contact on the right, Metal2 gate strip along it.
proc ptat::pmos_finger {w l vias} {
    return [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l $l nf 1 topc 1 botc 0 {*}$vias]
}

proc ptat::gate_x {w} { return [list [expr {$w / 2.0 - 0.02}] [expr {$w / 2.0 + 0.27}]] }

# n-tap ring on Metal1, with diffusion and contacts inset from its outer edge
proc ptat::ntap_ring {x1 y1 x2 y2 width} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    set inset [expr {($width - 0.6) / 2.0}]
    set cut_inset [expr {$inset + 0.15}]
    foreach side $sides {
        lassign $side a b c d
        rect metal1 $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        rect hvnsubdiff [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
    foreach side $sides {
        lassign $side a b c d
        rect hvnsc [expr {$a + $cut_inset}] [expr {$b + $cut_inset}] [expr {$c - $cut_inset}] [expr {$d - $cut_inset}]
    }
}

proc ptat::gate_tap {x half y1 y2} {
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect via1 [expr {$x - $half + 0.1}] $y1 [expr {$x + $half - 0.1}] $y2
}

proc draw_tsense_ptat {} {
    set kit $::env(PDK_ROOT)/ihp-sg13g2
    set resistor build/layout/pcells/rppd_w1_l55p365.gds
    if {![file exists $resistor]} {
        exec $::env(PYTHON_EXE) layout/pcells.py
    }
    gds readonly true
    if {[lsearch [cellname list allcells] npn13G2] < 0} {
        gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    }
    if {[lsearch [cellname list allcells] rppd_w1_l55p365] < 0} {
        gds read $resistor
    }

    # devices
    set pmos_unit [ptat::pmos_finger 4 16 {viasrc 0 viadrn 0 viagate 100}]
    set pmos_drain [ptat::pmos_finger 4 16 {viasrc 100 viadrn 0 viagate 100}]
    set pmos_cascode [ptat::pmos_finger 4 2 {viasrc 100 viadrn 0 viagate 100}]
    set nmos_cascode [ptat::mos sg13_hv_nmos 12 2]

    file delete -force build/layout/tsense_ptat.mag
    load tsense_ptat
    box values 0 0 0 0

    # floorplan
    set x0 3.4
    set y0 3.9
    set x_last [expr {$x0 + 14 * $ptat::pitch_x}]
    set y_last [expr {$y0 + 14 * $ptat::pitch_y}]
    set spine_x1 [expr {$x_last + 3.6}]
    set spine_x2 [expr {$x_last + 4.2}]
    set track_c8 96.1
    set track_vb 97.5
    set track_vcasn 98.9
    set track_pgp 100.3
    set top 124.3

    # Q1:Q8 array
    set columns [ptat::npn_block $ptat::array_map $x0 $y0 \
        [expr {$track_vb + 0.8}] [expr {$track_c8 + 0.8}] $spine_x2]
    foreach x $columns {
        ptat::via2 [expr {$x - 2.0}] $track_vb [expr {$x - 1.5}] [expr {$track_vb + 0.8}]
        ptat::via2 [expr {$x + 1.5}] $track_c8 [expr {$x + 2.0}] [expr {$track_c8 + 0.8}]
    }

    # E8 spine on the right of the array
    ptat::rect metal2 $spine_x1 3.0 $spine_x2 [expr {$y_last + 0.6}]
    for {set row 0} {$row < 15} {incr row} {
        set y [expr {$y0 + $row * $ptat::pitch_y}]
        ptat::via2 $spine_x1 [expr {$y - 0.5}] $spine_x2 [expr {$y + 0.5}]
    }

    # VSS: bottom rail and the top corner pad under the VSS pin
    set ring_left [expr {$x0 - 3.08}]
    set ring_right_x1 [expr {$x_last + 2.72}]
    set ring_right_x2 [expr {$x_last + 3.08}]
    ptat::rect metal1 $ring_left 0 98.33 [expr {$y0 - 2.70}]
    ptat::rect metal1 $ring_right_x1 93.0 91.6 [expr {$y_last + 3.51}]

    # R_PTAT: dummy, A (E8 at the bottom), B (VSS at the bottom), dummy
    set resistor_x 89.8
    set resistor_y 3.5
    set segment 55.365
    for {set strip 0} {$strip < 4} {incr strip} {
        ptat::place rppd_w1_l55p365 [expr {$resistor_x + 2.0 * $strip}] $resistor_y
    }
    set head_bottom [list [expr {$resistor_y - 0.43}] [expr {$resistor_y - 0.13}]]
    set head_top [list [expr {$resistor_y + $segment + 0.13}] [expr {$resistor_y + $segment + 0.43}]]
    set left_x [expr {$resistor_x + 0.02}]
    foreach head [list $head_bottom $head_top] {
        lassign $head y1 y2
        ptat::rect metal1 $ring_right_x1 $y1 [expr {$left_x + 0.96}] $y2
        ptat::rect metal1 [expr {$left_x + 6.0}] $y1 98.33 $y2
    }
    lassign $head_top y1 y2
    ptat::rect metal1 [expr {$left_x + 2.0}] $y1 [expr {$left_x + 4.96}] $y2
    lassign $head_bottom y1 y2
    ptat::rect metal1 [expr {$left_x + 4.0}] $y1 [expr {$left_x + 6.96}] $y2
    ptat::rect via1 [expr {$left_x + 2.2}] $y1 [expr {$left_x + 2.76}] $y2
    ptat::rect metal2 $spine_x1 [expr {$y1 - 0.05}] [expr {$left_x + 2.96}] [expr {$y2 + 0.05}]

    # substrate tie beside the resistor, up to the QB ring
    ptat::tie 97.9 1.0 98.4 59.6
    ptat::rect metal1 97.97 59.0 98.33 61.7

    # QB1..QB4
    set qb_x 93.05
    set qb_y 64.4
    set bar_y1 75.0
    set bar_y2 75.6
    set qb_columns [ptat::npn_block $ptat::qb_map $qb_x $qb_y $bar_y2 $bar_y2 $qb_x]
    ptat::rect metal1 $ring_right_x1 66.0 [expr {$qb_x - 2.72}] 66.4

    # NB bar
    ptat::rect metal3 [expr {$qb_x - 2.0}] $bar_y1 103.1 $bar_y2
    foreach x $qb_columns {
        ptat::via2 [expr {$x - 2.0}] $bar_y1 [expr {$x - 1.5}] $bar_y2
    }

    # MNC8 and MNB
    set n_y 82.0
    set mnc8_x 95.0
    set mnb_x 100.0
    ptat::place $nmos_cascode $mnc8_x $n_y
    ptat::place $nmos_cascode $mnb_x $n_y
    ptat::rect metal1 $ring_right_x1 80.0 [expr {$mnc8_x - 1.62}] 80.4
    ptat::rect metal1 [expr {$mnc8_x + 1.62}] 80.0 [expr {$mnb_x - 1.62}] 80.4
    # MNC8 drain to PG_P, source to C8
    ptat::via2 [expr {$mnc8_x - 1.29}] 83.8 [expr {$mnc8_x - 1.09}] 84.2
    ptat::rect metal3 92.0 83.8 [expr {$mnc8_x - 1.09}] 84.2
    ptat::via2 92.0 83.8 92.4 84.2
    ptat::rect metal2 92.0 83.8 92.4 [expr {$track_pgp + 0.8}]
    ptat::via2 [expr {$mnc8_x + 1.09}] 83.8 [expr {$mnc8_x + 1.29}] 84.2
    ptat::rect metal3 [expr {$mnc8_x + 1.09}] 83.8 97.7 84.2
    ptat::via2 97.3 83.8 97.7 84.2
    ptat::rect metal2 97.3 83.8 97.7 [expr {$track_c8 + 0.8}]
    # gates to VCASN
    foreach x [list $mnc8_x $mnb_x] {
        ptat::gate_tap $x 0.5 [expr {$n_y + 6.04}] [expr {$n_y + 6.30}]
        ptat::rect metal2 [expr {$x - 0.15}] [expr {$n_y + 6.04}] [expr {$x + 0.15}] [expr {$track_vcasn + 0.8}]
    }
    # MNB diode and source to NB
    ptat::via2 [expr {$mnb_x - 1.29}] [expr {$n_y + 4.8}] [expr {$mnb_x - 1.09}] [expr {$n_y + 5.2}]
    ptat::via2 [expr {$mnb_x - 0.3}] [expr {$n_y + 6.04}] [expr {$mnb_x + 0.3}] [expr {$n_y + 6.30}]
    ptat::rect metal3 [expr {$mnb_x - 1.29}] [expr {$n_y + 4.8}] [expr {$mnb_x + 0.5}] [expr {$n_y + 6.30}]
    ptat::rect metal2 [expr {$mnb_x + 1.09}] $bar_y1 [expr {$mnb_x + 1.29}] [expr {$n_y - 5.9}]
    ptat::via2 [expr {$mnb_x + 1.09}] $bar_y1 [expr {$mnb_x + 1.29}] $bar_y2

    # PMOS block. Heights are taken from the top edge as in the bridge, so that with both tops
    # on one line the 16 um channels of MP1..MP3 lie level with the bridge's units.
    set pitch 5.0
    set ring_width 1.0
    set y_mirror [expr {$top - 11.92}]
    set y_cascode [expr {$top - 22.6}]
    set ring_x1 0.5
    set ring_y1 [expr {$top - 25.6}]
    set ring_y2 [expr {$top - 1.7}]
    set y_source [expr {$ring_y2 - $ring_width + 0.1}]
    set x_first [expr {$ring_x1 + $ring_width + 3.365}]
    set order {DUMMY MP2 MP1 MP3 DUMMY}
    set x_finger_last [expr {$x_first + $pitch * ([llength $order] - 1)}]
    set ring_x2 [expr {$x_finger_last + 3.175 + $ring_width}]
    set y_pg [expr {$y_mirror + 3.0}]
    set x_vpc [expr {$ring_x2 + 2.0}]
    ptat::ntap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
    ptat::rect nwell [expr {$ring_x1 - 0.5}] [expr {$ring_y1 - 0.5}] \
        [expr {$ring_x2 + 0.5}] [expr {$ring_y2 + 0.5}]

    # mirror row DUMMY MP2 MP1 MP3 DUMMY, cascodes under MP1 and MP2
    lassign [ptat::row_x 4] cx1 cx2
    lassign [ptat::gate_x 4] gx1 gx2
    set gxc [expr {($gx1 + $gx2) / 2.0}]
    set index 0
    foreach name $order {
        set x [expr {$x_first + $pitch * $index}]
        incr index
        ptat::place [expr {$name eq "MP3" ? $pmos_drain : $pmos_unit}] $x $y_mirror 90
        ptat::rect metal1 [expr {$x + $cx1}] [expr {$y_mirror + 8.04}] [expr {$x + $cx2}] $y_source
        if {$name eq "DUMMY"} {
            ptat::rect metal1 [expr {$x + 2.02}] [expr {$y_mirror - 8.34}] [expr {$x + 2.23}] $y_source
            ptat::rect metal1 [expr {$x + $cx1}] [expr {$y_mirror - 8.34}] [expr {$x + 2.23}] [expr {$y_mirror - 8.04}]
            # the source strap runs on to the tie line: no slot under 0.22 um beside it (M1.e)
            ptat::rect metal1 [expr {$x + $cx2}] [expr {$y_mirror + 8.04}] [expr {$x + 2.23}] $y_source
            continue
        }
        set x_gate($name) [expr {$x + $gxc}]
        ptat::rect via2 [expr {$x + $gxc - 0.1}] [expr {$y_pg - 0.1}] [expr {$x + $gxc + 0.1}] [expr {$y_pg + 0.1}]
        set x_stub($name) [expr {$x - 0.095}]
        if {$name eq "MP3"} {
            set y_stub($name) [expr {$y_mirror - 8.09}]
            continue
        }
        set cascode [dict get {MP1 MPC1 MP2 MPC2} $name]
        ptat::place $pmos_cascode $x $y_cascode 90
        ptat::rect metal1 [expr {$x + $cx1}] [expr {$y_cascode + 1.04}] [expr {$x + $cx2}] [expr {$y_mirror - 8.04}]
        ptat::rect via2 [expr {$x + $gxc - 0.1}] [expr {$y_cascode - 0.1}] [expr {$x + $gxc + 0.1}] [expr {$y_cascode + 0.1}]
        set x_gate($cascode) [expr {$x + $gxc}]
        set x_stub($cascode) [expr {$x - 0.095}]
        set y_stub($cascode) [expr {$y_cascode - 1.09}]
    }

    # drains down to the channel: MPC1 to PG_P, MPC2 to VB, MP3 to VCASN
    foreach {name track} [list MPC1 $track_pgp MPC2 $track_vb MP3 $track_vcasn] {
        set x $x_stub($name)
        ptat::rect metal2 [expr {$x - 0.3}] $track [expr {$x + 0.3}] $y_stub($name)
        ptat::via2 [expr {$x - 0.3}] $track [expr {$x + 0.3}] [expr {$track + 0.8}]
    }

    # gate lines on Metal3: PG_P across the mirror, VPC across the cascodes
    ptat::rect metal3 [expr {$x_gate(MP2) - 0.3}] [expr {$y_pg - 0.25}] 73.5 [expr {$y_pg + 0.25}]
    ptat::via2 72.9 [expr {$y_pg - 0.25}] 73.5 [expr {$y_pg + 0.25}]
    ptat::rect metal3 [expr {$x_gate(MPC2) - 0.3}] [expr {$y_cascode - 0.25}] \
        [expr {$x_vpc + 0.3}] [expr {$y_cascode + 0.25}]
    ptat::via2 [expr {$x_vpc - 0.3}] [expr {$y_cascode - 0.25}] [expr {$x_vpc + 0.3}] [expr {$y_cascode + 0.25}]

    # channel tracks
    ptat::rect metal3 [expr {$x0 + 1.5}] $track_c8 97.7 [expr {$track_c8 + 0.8}]
    ptat::rect metal3 [expr {$x0 - 2.22}] $track_vb 79.3 [expr {$track_vb + 0.8}]
    ptat::rect metal3 [expr {$x_stub(MP3) - 0.3}] $track_vcasn [expr {$mnb_x + 0.15}] [expr {$track_vcasn + 0.8}]
    ptat::rect metal3 [expr {$x_stub(MPC1) - 0.3}] $track_pgp 92.4 [expr {$track_pgp + 0.8}]
    foreach {x track} [list [expr {$mnc8_x}] $track_vcasn [expr {$mnb_x}] $track_vcasn \
                           92.2 $track_pgp 97.5 $track_c8] {
        ptat::via2 [expr {$x - 0.15}] $track [expr {$x + 0.15}] [expr {$track + 0.8}]
    }

    # pins, numbered in the schematic's port order
    set x_vdd [expr {($ring_x1 + $ring_x2) / 2.0}]
    ptat::pin VDD 1 $x_vdd 2.0 [expr {$ring_y2 - $ring_width}] $top
    ptat::rect via1 [expr {$x_vdd - 0.9}] [expr {$ring_y2 - $ring_width + 0.1}] [expr {$x_vdd + 0.9}] [expr {$ring_y2 - 0.1}]
    ptat::pin VSS 2 90.4 2.0 93.0 $top
    ptat::rect via1 89.5 93.1 91.3 [expr {$y_last + 3.41}]
    ptat::pin PG_P 3 73.2 0.6 $track_pgp $top
    ptat::pin VPC 4 $x_vpc 0.6 [expr {$y_cascode - 0.25}] $top
    ptat::pin VCASN 5 76.1 0.6 $track_vcasn $top
    ptat::pin VB 6 79.0 0.6 $track_vb $top
    ptat::pin C8 7 81.9 0.6 $track_c8 $top
    foreach {x track} [list 73.2 $track_pgp 76.1 $track_vcasn 79.0 $track_vb 81.9 $track_c8] {
        ptat::via2 [expr {$x - 0.3}] $track [expr {$x + 0.3}] [expr {$track + 0.8}]
    }
    ptat::pin NB 8 102.8 0.6 $bar_y1 $top
    ptat::via2 102.5 $bar_y1 103.1 $bar_y2
    # E8 is read by the benches only: labelled on the spine, no pin at the edge
    box values [format %.3f $spine_x1] 3.000 [format %.3f $spine_x2] 4.000
    label E8 center metal2
    port make 9

    select top cell
    set bounds [box values]
    if {[lindex $bounds 0] != 0 || [lindex $bounds 1] != 0} {
        error "tsense_ptat: lower-left corner at [lrange $bounds 0 1], not at the origin"
    }
    puts "tsense_ptat: bounding box $bounds"
    cellname filepath tsense_ptat [file normalize build/layout]
    save
}

draw_tsense_ptat
if {![info exists ::tsense_core_build]} {
    gds write [file normalize build/layout/tsense_ptat.gds]
    quit -noprompt
}

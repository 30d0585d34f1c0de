# tsense_vbe2i layout: CTAT diode, I_C master and pass PMOS, R_CTAT with its tap tree, leakage array and CC

namespace eval vbe2i {
    # Device sizes, um. MOS w and l per finger; resistor segments as w = 1 um rppd strips.
    variable sizes {
        MPD   {w 4   l 16}
        MPDC  {w 4   l 2}
        MPS   {w 8.5 l 8}
        MIP   {w 1   l 0.5}
        MIN   {w 0.5 l 0.5}
        MS    {w 1   l 0.5}
        CC    {side 52}
        RTOP  {l 5}
        RS    {l 7.7}
        RBOT  {l 95.55 count 11}
        QD    {count 8 columns 4}
        QL    {count 50 columns 5}
    }

    # top-edge stubs: VSS, then the signal column; VDD sits over the n-well ring
    variable pins {VSS 2.0 PG_P 4.5 VPC 6.5 PG_C 8.5 GATE 10.5 VBE 12.5 TAP 14.5
        TRIM3 16.5 TRIM2 18.5 TRIM1 20.5 TRIM0 22.5}

    # npn13G2 pitches on shared rings: one emitter, and ten
    variable npn_pitch {5.8 6.21}
    variable npn10_pitch {22.45 6.21}
}

source layout/shapes.tcl
namespace eval vbe2i { namespace import ::shape::* }

proc vbe2i::size {device key} {
    variable sizes
    return [dict get $sizes $device $key]
}

# staggered stack from Metal1 up to Metal4, stepping right by 0.6 um a level
proc vbe2i::stack {x y {top 4}} {
    set kinds [lrange {via1 via2 via3} 0 [expr {$top - 2}]]
    set step 0
    foreach kind $kinds {
        via $kind [expr {$x + 0.6 * $step}] $y
        incr step
    }
    foreach layer [lrange {metal2 metal3} 0 [expr {$top - 3}]] index {0 1} {
        if {$layer eq ""} { continue }
        rect $layer [expr {$x + 0.6 * $index - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.6 * ($index + 1) + 0.2}] [expr {$y + 0.2}]
    }
}

proc vbe2i::mos {type w l} {
    variable devices
    set key [list $type $w $l]
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 100]
    }
    return $devices($key)
}

proc vbe2i::place {cell x y {orientation 0}} {
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    getcell $cell $orientation child 0 0 parent [format %.3f $x] [format %.3f $y]
}

proc vbe2i::gate_x {w} { return [list [expr {$w / 2.0 + 0.02}] [expr {$w / 2.0 + 0.23}]] }
proc vbe2i::gate_m2 {w} { return [list [expr {$w / 2.0 - 0.02}] [expr {$w / 2.0 + 0.27}]] }
proc vbe2i::gate_centre {w} { return [expr {$w / 2.0 + 0.125}] }

# ties on every ring line of a block of npn units, and on both outer sides
proc vbe2i::npn_ties {x0 y0 columns rows pitch_x pitch_y right} {
    set x_last [expr {$x0 + $pitch_x * ($columns - 1)}]
    set y_last [expr {$y0 + $pitch_y * ($rows - 1)}]
    for {set row 0} {$row <= $rows} {incr row} {
        set y [expr {$y0 + $pitch_y * $row - 2.88}]
        tie [expr {$x0 - 3.15}] [expr {$y - 0.25}] [expr {$x_last + $right}] [expr {$y + 0.25}]
    }
    foreach x [list [expr {$x0 - 2.9}] [expr {$x_last + $right - 0.25}]] {
        tie [expr {$x - 0.25}] [expr {$y0 - 3.13}] [expr {$x + 0.25}] [expr {$y_last + 3.58}]
    }
}

# Dummy MOS finger: drain, gate and source on its gate strip, which runs on to a tap line at y_tie.
proc vbe2i::dummy {x y w l y_tie} {
    lassign [row_x $w] rx1 rx2
    lassign [gate_x $w] gx1 gx2
    set row_top [expr {$y + $l / 2.0 + 0.34}]
    set row_bottom [expr {$y - $l / 2.0 - 0.34}]
    rect metal1 [expr {$x + $gx1}] [expr {min($y_tie, $row_bottom)}] [expr {$x + $gx2}] [expr {max($y_tie, $row_top)}]
    foreach {y1 y2} [list $row_bottom [expr {$row_bottom + 0.3}] [expr {$row_top - 0.3}] $row_top] {
        rect metal1 [expr {$x + $rx1}] $y1 [expr {$x + $gx2}] $y2
    }
    if {$y_tie > $y} {
        rect metal1 [expr {$x + $rx1}] [expr {$row_top - 0.3}] [expr {$x + $gx2}] $y_tie
    } else {
        rect metal1 [expr {$x + $rx1}] $y_tie [expr {$x + $gx2}] [expr {$row_bottom + 0.3}]
    }
}

# The kit's rppd PCell for a w = 1 um strip of length l, made on first use. Its heads' Metal1 lies
# 0.13 to 0.43 um beyond each end of the body, which runs from the origin up.
proc vbe2i::resistor {l} {
    set name [string map {. p} "rppd_w1_l[format %g $l]"]
    set file build/layout/pcells/$name.gds
    if {![file exists $file]} {
        exec $::env(PYTHON_EXE) -c "import sys; sys.path.insert(0, 'layout'); import pcells; \
pcells.OUT.mkdir(parents=True, exist_ok=True); pcells.make('$name', 'rppd', {'w': '1u', 'l': '[format %g $l]u', 'b': '0'})"
    }
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        gds read $file
    }
    return $name
}

proc vbe2i::npn10 {} {
    set name npn13G2_nx10
    set file build/layout/pcells/$name.gds
    if {![file exists $file]} {
        exec $::env(PYTHON_EXE) layout/pcells.py
    }
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        gds read $file
    }
    return $name
}

# head bar joining the heads of two strips at x_a and x_b (left edges)
proc vbe2i::head_bar {x_a x_b y_head} {
    rect metal1 [expr {min($x_a, $x_b) + 0.02}] $y_head [expr {max($x_a, $x_b) + 0.98}] [expr {$y_head + 0.3}]
}

source layout/ports.tcl

proc draw_tsense_vbe2i {} {
    set kit $::env(PDK_ROOT)/ihp-sg13g2
    array unset vbe2i::devices
    set pins $vbe2i::pins
    gds readonly true
    if {[lsearch -exact [cellname list allcells] npn13G2] < 0} {
        gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    }
    set npn10 [vbe2i::npn10]
    set r_top [vbe2i::resistor [vbe2i::size RTOP l]]
    set r_step [vbe2i::resistor [vbe2i::size RS l]]
    set r_bottom [vbe2i::resistor [vbe2i::size RBOT l]]

    # devices
    set wm [vbe2i::size MPD w]
    set lm [vbe2i::size MPD l]
    set wc [vbe2i::size MPDC w]
    set lc [vbe2i::size MPDC l]
    set ws [vbe2i::size MPS w]
    set ls [vbe2i::size MPS l]
    set wsw [vbe2i::size MS w]
    set lsw [vbe2i::size MS l]
    set unit [vbe2i::mos sg13_hv_pmos $wm $lm]
    set casc [vbe2i::mos sg13_hv_pmos $wc $lc]
    set pass [vbe2i::mos sg13_hv_pmos $ws $ls]
    set switch [vbe2i::mos sg13_hv_nmos $wsw $lsw]
    set inv_p [vbe2i::mos sg13_hv_pmos [vbe2i::size MIP w] [vbe2i::size MIP l]]
    set inv_n [vbe2i::mos sg13_hv_nmos [vbe2i::size MIN w] [vbe2i::size MIN l]]
    set side [vbe2i::size CC side]
    set cap [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]

    file delete -force build/layout/tsense_vbe2i.mag
    if {[lsearch -exact [cellname list allcells] tsense_vbe2i] >= 0} {
        cellname delete tsense_vbe2i
    }
    load tsense_vbe2i -silent
    box values 0 0 0 0

    # R_CTAT: the RBOT strips at a 2 um pitch (dummy on the left, RBOT1 on the right), then the
    # tap strips RS1..RS15 and RTOPSEG at the tap pitch, tops level with the RBOT tops, and a dummy.
    set l_bottom [vbe2i::size RBOT l]
    set l_step [vbe2i::size RS l]
    set l_top [vbe2i::size RTOP l]
    set bottoms [vbe2i::size RBOT count]
    set x_rbot0 25.0
    set y_rbot 2.3
    set x_tap0 [expr {$x_rbot0 + 2.0 * $bottoms + 3.0}]
    set tap_pitch 2.5
    set y_taps [expr {$y_rbot + $l_bottom - $l_step}]
    set y_ring_top [expr {$y_rbot + $l_bottom + 0.43 + 0.8}]

    # floorplan
    set ring 1.2
    set y_s0 [expr {$y_taps - 2.5}]
    set row_step 4.0
    set x_spine [expr {$x_tap0 + 16 * $tap_pitch + 1.4}]
    set x_inv_n [expr {$x_spine + 2.0}]
    set x_nwell_inv [expr {$x_inv_n + 2.5}]
    set x_inv_p [expr {$x_nwell_inv + 1.8}]
    set x_ntap_inv [expr {$x_inv_p + 1.7}]
    set x_ql0 [expr {$x_ntap_inv + 1.0 + 0.5 + 3.0 + 3.15}]
    lassign $vbe2i::npn10_pitch qpx qpy
    set ql_columns [vbe2i::size QL columns]
    set ql_rows [expr {[vbe2i::size QL count] / $ql_columns}]
    set y_ql0 4.9
    set x_ql_last [expr {$x_ql0 + $qpx * ($ql_columns - 1)}]
    set y_ql_last [expr {$y_ql0 + $qpy * ($ql_rows - 1)}]
    set x_right [expr {$x_ql_last + 19.8 + 0.8 + $ring}]
    set y_top_region [expr {$y_ring_top + $ring}]

    # top region: tracks, then the PMOS rows
    set y_track_rtop [expr {$y_top_region + 0.8}]
    set y_track_vbe [expr {$y_top_region + 1.8}]
    set y_track_pgc [expr {$y_top_region + 2.8}]
    set y_nwell_bottom [expr {$y_top_region + 3.8}]
    set y_nring_bottom [expr {$y_nwell_bottom + 0.5}]
    set y_pcc [expr {$y_nring_bottom + 1.0 + 0.66 + 0.34 + $lc / 2.0}]
    set y_pcm [expr {$y_pcc + $lc / 2.0 + 0.34 + 1.0 + 0.34 + $lm / 2.0}]
    set y_ntap_top [expr {$y_pcm + $lm / 2.0 + 0.34 + 0.88}]
    set y_top [expr {$y_ntap_top + 1.0 + 1.7}]

    # substrate ring round the lower region
    vbe2i::ring ps 0 0 $x_right $y_top_region $ring

    # RBOT strips
    set strip_x {}
    for {set k 0} {$k <= $bottoms} {incr k} {
        set x [expr {$x_rbot0 + 2.0 * $k}]
        vbe2i::place $r_bottom $x $y_rbot
        lappend strip_x $x
    }
    set y_low_head [expr {$y_rbot - 0.43}]
    set y_high_head [expr {$y_rbot + $l_bottom + 0.13}]
    # dummy on the left: both heads to the ring
    set x [lindex $strip_x 0]
    vbe2i::rect metal1 [expr {$x + 0.02}] [expr {$ring - 0.1}] [expr {$x + 0.98}] [expr {$y_low_head + 0.3}]
    vbe2i::rect metal1 [expr {$x + 0.02}] $y_high_head [expr {$x + 0.98}] [expr {$y_ring_top + 0.1}]
    # RBOTk is strip bottoms + 1 - k; RBOTk meets RBOTk+1 at the bottom for odd k, at the top for even k
    for {set k 1} {$k < $bottoms} {incr k} {
        set x_a [lindex $strip_x [expr {$bottoms + 1 - $k}]]
        set x_b [lindex $strip_x [expr {$bottoms - $k}]]
        vbe2i::head_bar $x_a $x_b [expr {$k % 2 ? $y_low_head : $y_high_head}]
    }
    # the last segment ends on VSS at the far end from RB(count - 1)
    set x [lindex $strip_x 1]
    if {$bottoms % 2} {
        vbe2i::rect metal1 [expr {$x + 0.02}] [expr {$ring - 0.1}] [expr {$x + 0.98}] [expr {$y_low_head + 0.3}]
    } else {
        vbe2i::rect metal1 [expr {$x + 0.02}] $y_high_head [expr {$x + 0.98}] [expr {$y_ring_top + 0.1}]
    }
    set x_rbot1 [lindex $strip_x end]
    if {$bottoms % 2 == 0} {
        error "tsense_vbe2i: an even RBOT count puts TAP0 at the bottom"
    }

    # tap strips: strip s is RS(s + 1), s = 15 is RTOPSEG, s = 16 the dummy
    set y_tap_low [expr {$y_taps - 0.43}]
    set y_tap_high [expr {$y_taps + $l_step + 0.13}]
    set tap_x {}
    for {set s 0} {$s <= 16} {incr s} {
        set x [expr {$x_tap0 + $tap_pitch * $s}]
        vbe2i::place [expr {$s == 15 ? $r_top : $r_step}] $x $y_taps
        lappend tap_x $x
    }
    # TAPk joins strip k - 1 to strip k: even taps on top, odd taps below; TAP0 joins RBOT1
    vbe2i::head_bar $x_rbot1 [lindex $tap_x 0] $y_tap_high
    for {set k 1} {$k < 16} {incr k} {
        vbe2i::head_bar [lindex $tap_x [expr {$k - 1}]] [lindex $tap_x $k] [expr {$k % 2 ? $y_tap_low : $y_tap_high}]
    }
    set x_rtopseg [lindex $tap_x 15]
    set y_rtop_head [expr {$y_taps + $l_top + 0.13}]

    # Kelvin tap lines: each tap leaves its head bar through the gap between its two strips
    set x_joint {}
    for {set k 0} {$k < 16} {incr k} {
        lappend x_joint [expr {$x_tap0 + $tap_pitch * $k - 0.75}]
    }

    # pass tree: level r has 16 >> r switches; even ones take TrB, odd ones TRIMr
    lassign [vbe2i::row_x $wsw] srx1 srx2
    lassign [vbe2i::gate_m2 $wsw] sgx1 sgx2
    set track_x {}
    set tracks {}
    set nodes $x_joint
    for {set level 0} {$level < 4} {incr level} {
        set y [expr {$y_s0 - $row_step * $level}]
        dict set tracks T${level}B [expr {$y + 0.6}]
        dict set tracks TRIM$level [expr {$y - 0.6}]
        set merged {}
        set index 0
        foreach x_node $nodes {
            # row centre of the finger on the node's line
            set x [expr {$x_node + 0.095}]
            vbe2i::place $switch $x $y 90
            if {$level == 0} {
                set k $index
                set y_end [expr {$k % 2 ? $y_tap_low + 0.3 : $y_tap_high + 0.3}]
            } else {
                set y_end [expr {$y + $row_step - 1.3}]
            }
            vbe2i::rect metal1 [expr {$x_node - 0.15}] [expr {$y + $lsw / 2.0 + 0.04}] [expr {$x_node + 0.15}] $y_end
            # gate pad with the via on the track of its net
            set net [expr {$index % 2 ? "TRIM$level" : "T${level}B"}]
            vbe2i::rect metal2 [expr {$x + $sgx1}] [expr {$y - 0.85}] [expr {$x + $sgx1 + 0.4}] [expr {$y + 0.85}]
            vbe2i::via via2 [expr {$x + $sgx1 + 0.2}] [dict get $tracks $net]
            dict lappend track_x $net [expr {$x + $sgx1 + 0.2}]
            # source down to the bar of the next node
            vbe2i::rect metal1 [expr {$x_node - 0.15}] [expr {$y - 1.6}] [expr {$x_node + 0.15}] [expr {$y - $lsw / 2.0 - 0.04}]
            if {$index % 2} {
                set x_left [lindex $nodes [expr {$index - 1}]]
                vbe2i::rect metal1 [expr {$x_left - 0.15}] [expr {$y - 1.6}] [expr {$x_node + 0.15}] [expr {$y - 1.3}]
                lappend merged [expr {($x_left + $x_node) / 2.0}]
            }
            incr index
        }
        set nodes $merged
    }
    # TAP: the last bar, on to its track
    set y_s3 [expr {$y_s0 - 3 * $row_step}]
    set y_track_tap [expr {$y_s3 - 2.3}]
    set x_tap_out [lindex $nodes 0]
    vbe2i::rect metal1 [expr {$x_tap_out - 0.15}] [expr {$y_track_tap}] [expr {$x_tap_out + 0.15}] [expr {$y_s3 - 1.3}]
    vbe2i::via via1 $x_tap_out $y_track_tap
    vbe2i::via via2 [expr {$x_tap_out + 0.6}] $y_track_tap
    vbe2i::rect metal2 [expr {$x_tap_out - 0.2}] [expr {$y_track_tap - 0.2}] [expr {$x_tap_out + 0.8}] [expr {$y_track_tap + 0.2}]
    dict set tracks TAP $y_track_tap
    dict set track_x TAP [expr {$x_tap_out + 0.6}]

    # substrate line under the tree and the VSS spine beside it
    set y_tree_tie [expr {$y_s3 - 4.2}]
    vbe2i::tap p [expr {[lindex $x_joint 0] - 1.0}] $y_tree_tie [expr {$x_inv_n + 1.5}] [expr {$y_tree_tie + 1.0}]
    vbe2i::rect metal1 [expr {$x_spine - 0.2}] $y_tree_tie [expr {$x_spine + 0.2}] [expr {$y_ring_top + 0.1}]
    # dummy tap strip: both heads on the spine
    set x [lindex $tap_x 16]
    foreach y_head [list $y_tap_low $y_tap_high] {
        vbe2i::rect metal1 [expr {$x + 0.02}] $y_head [expr {$x_spine + 0.2}] [expr {$y_head + 0.3}]
    }

    # inverters MIr at the right end of tree row r: TRIMr in on its track, TrB out on its own
    lassign [vbe2i::row_x [vbe2i::size MIN w]] nrx1 nrx2
    lassign [vbe2i::gate_m2 [vbe2i::size MIN w]] ngx1 ngx2
    lassign [vbe2i::row_x [vbe2i::size MIP w]] prx1 prx2
    lassign [vbe2i::gate_m2 [vbe2i::size MIP w]] pgx1 pgx2
    set lin [vbe2i::size MIN l]
    set lip [vbe2i::size MIP l]
    for {set level 0} {$level < 4} {incr level} {
        set y [expr {$y_s0 - $row_step * $level}]
        set y_in [dict get $tracks TRIM$level]
        set y_out [dict get $tracks T${level}B]
        foreach {cell x rx1 rx2 gx1 l} [list $inv_n $x_inv_n $nrx1 $nrx2 $ngx1 $lin $inv_p $x_inv_p $prx1 $prx2 $pgx1 $lip] {
            vbe2i::place $cell $x $y 90
            vbe2i::rect metal2 [expr {$x + $gx1}] [expr {$y - 0.85}] [expr {$x + $gx1 + 0.4}] [expr {$y + 0.1}]
            vbe2i::via via2 [expr {$x + $gx1 + 0.2}] $y_in
            dict lappend track_x TRIM$level [expr {$x + $gx1 + 0.2}]
            # drain: cut on the row, Metal2 up to the output track
            set xd [expr {$x - 0.095}]
            set yd [expr {$y + $l / 2.0 + 0.19}]
            vbe2i::rect via1 [expr {$xd - 0.1}] [expr {$yd - 0.1}] [expr {$xd + 0.1}] [expr {$yd + 0.1}]
            vbe2i::rect metal2 [expr {$xd - 0.1}] [expr {$yd - 0.15}] [expr {$xd + 0.1}] $y_out
            vbe2i::via via2 [expr {$xd - 0.1}] $y_out
            dict lappend track_x T${level}B [expr {$xd - 0.1}]
        }
        # sources: NMOS to the spine, PMOS down and across to the n-tap
        set yb [expr {$y - $lin / 2.0 - 0.34}]
        vbe2i::rect metal1 [expr {$x_spine - 0.2}] $yb [expr {$x_inv_n + $nrx2}] [expr {$yb + 0.3}]
        set yb [expr {$y - $lip / 2.0 - 0.34}]
        vbe2i::rect metal1 [expr {$x_inv_p + $prx1}] [expr {$yb - 0.6}] [expr {$x_inv_p + $prx2}] [expr {$yb + 0.3}]
        vbe2i::rect metal1 [expr {$x_inv_p + $prx1}] [expr {$yb - 0.6}] [expr {$x_ntap_inv + 0.1}] [expr {$yb - 0.3}]
    }
    set y_inv_bottom [expr {$y_s3 - 2.0}]
    set y_inv_top [expr {$y_s0 + 2.0}]
    vbe2i::tap n $x_ntap_inv $y_inv_bottom [expr {$x_ntap_inv + 1.0}] $y_inv_top
    vbe2i::rect nwell $x_nwell_inv [expr {$y_inv_bottom - 0.5}] [expr {$x_ntap_inv + 1.5}] [expr {$y_inv_top + 0.5}]

    # QL: npn13G2 with ten emitters, collectors on RTOP, base and emitter on VSS
    set x_lane [expr {$x_ql0 + 19.55}]
    for {set row 0} {$row < $ql_rows} {incr row} {
        set y [expr {$y_ql0 + $qpy * $row}]
        for {set column 0} {$column < $ql_columns} {incr column} {
            set x [expr {$x_ql0 + $qpx * $column}]
            vbe2i::place $npn10 $x $y
            # emitter down on Metal2 to the ring line, base down on Metal1
            vbe2i::rect metal2 [expr {$x + 7.1}] [expr {$y - 3.0}] [expr {$x + 7.7}] [expr {$y - 0.7}]
            vbe2i::rect via1 [expr {$x + 7.2}] [expr {$y - 3.0}] [expr {$x + 7.6}] [expr {$y - 2.76}]
            vbe2i::rect metal1 [expr {$x + 4.5}] [expr {$y - 2.8}] [expr {$x + 4.9}] [expr {$y - 1.1}]
        }
        # collector bar along the row, cut onto the RTOP lane
        vbe2i::rect metal1 [expr {$x_ql0 - 0.925}] [expr {$y + 1.02}] [expr {$x_ql_last + 17.575}] [expr {$y + 1.46}]
        vbe2i::rect via1 [expr {$x_lane - 0.15}] [expr {$y + 1.09}] [expr {$x_lane + 0.15}] [expr {$y + 1.39}]
    }
    vbe2i::npn_ties $x_ql0 $y_ql0 $ql_columns $ql_rows $qpx $qpy 19.8
    vbe2i::rect metal2 [expr {$x_lane - 0.25}] [expr {$y_ql0 + 0.9}] [expr {$x_lane + 0.25}] [expr {$y_track_rtop + 0.25}]
    vbe2i::via via2 $x_lane $y_track_rtop
    dict set track_x RTOP $x_lane
    foreach x [list [expr {$x_ql0 + 3.0}] [expr {$x_ql_last + 10.0}]] {
        vbe2i::rect metal1 $x [expr {$ring - 0.1}] [expr {$x + 0.5}] [expr {$y_ql0 - 2.7}]
    }

    # QD: diodes on VBE, 4 x 2, base lanes up to the VBE track
    lassign $vbe2i::npn_pitch dpx dpy
    set qd_columns [vbe2i::size QD columns]
    set qd_rows [expr {[vbe2i::size QD count] / $qd_columns}]
    set x_qd0 [expr {$x_ql0 + $qpx + 19.8 + 3.15 + 14.0}]
    set y_qd0 [expr {$y_ql_last + 3.58 + 1.0 + 3.13}]
    set x_qd_last [expr {$x_qd0 + $dpx * ($qd_columns - 1)}]
    for {set row 0} {$row < $qd_rows} {incr row} {
        set y [expr {$y_qd0 + $dpy * $row}]
        for {set column 0} {$column < $qd_columns} {incr column} {
            set x [expr {$x_qd0 + $dpx * $column}]
            vbe2i::place npn13G2 $x $y
            vbe2i::rect metal1 [expr {$x - 2.1}] [expr {$y + 1.01}] [expr {$x - 0.9}] [expr {$y + 1.25}]
            vbe2i::rect via1 [expr {$x - 1.9}] [expr {$y + 1.01}] [expr {$x - 1.6}] [expr {$y + 1.25}]
            vbe2i::rect metal2 [expr {$x - 0.3}] [expr {$y - 3.0}] [expr {$x + 0.3}] [expr {$y - 0.7}]
            vbe2i::rect via1 [expr {$x - 0.2}] [expr {$y - 3.0}] [expr {$x + 0.2}] [expr {$y - 2.76}]
            vbe2i::rect via1 [expr {$x - 1.9}] [expr {$y - 1.26}] [expr {$x - 1.6}] [expr {$y - 1.02}]
        }
        vbe2i::rect metal1 [expr {$x_qd0 - 2.1}] [expr {$y - 1.26}] [expr {$x_qd_last + 0.975}] [expr {$y - 1.02}]
    }
    for {set column 0} {$column < $qd_columns} {incr column} {
        set x [expr {$x_qd0 + $dpx * $column}]
        vbe2i::rect metal2 [expr {$x - 2.0}] [expr {$y_qd0 - 1.45}] [expr {$x - 1.5}] [expr {$y_track_vbe + 0.25}]
        vbe2i::rect via2 [expr {$x - 1.9}] [expr {$y_track_vbe - 0.1}] [expr {$x - 1.6}] [expr {$y_track_vbe + 0.1}]
        dict lappend track_x VBE [expr {$x - 1.75}]
    }
    vbe2i::npn_ties $x_qd0 $y_qd0 $qd_columns $qd_rows $dpx $dpy 3.15
    vbe2i::rect metal1 [expr {$x_qd0 + 1.0}] [expr {$y_ql_last + 3.2}] [expr {$x_qd0 + 1.5}] [expr {$y_qd0 - 2.7}]

    # RTOPSEG top head up to the RTOP track
    set x [expr {$x_rtopseg + 0.5}]
    vbe2i::via via1 $x [expr {$y_rtop_head + 0.15}]
    vbe2i::rect metal2 [expr {$x - 0.25}] [expr {$y_rtop_head}] [expr {$x + 0.25}] [expr {$y_track_rtop + 0.25}]
    vbe2i::via via2 $x $y_track_rtop
    dict lappend track_x RTOP $x

    # PMOS rows: dummy, MPD, MM, dummy; cascodes MPDC and MMC under MPD and MM
    set x_nwell0 [expr {$x_rbot0 + 1.0}]
    set x_p0 [expr {$x_nwell0 + 1.0 + 1.2 + $wm / 2.0 + 0.095}]
    set pp [expr {$wm + 1.0}]
    set x_p_last [expr {$x_p0 + 3 * $pp}]
    set x_nwell1 [expr {$x_p_last + $wm / 2.0 + 0.275 + 0.9 + 1.0}]
    vbe2i::ring n $x_nwell0 $y_nring_bottom $x_nwell1 [expr {$y_ntap_top + 1.0}] 1.0
    vbe2i::rect nwell [expr {$x_nwell0 - 0.5}] $y_nwell_bottom [expr {$x_nwell1 + 0.5}] [expr {$y_ntap_top + 1.5}]
    dict set tracks PG_P [expr {$y_pcm + 3.0}]
    dict set tracks PG_C:gate [expr {$y_pcm - 3.0}]
    dict set tracks GATE $y_pcm
    dict set tracks VPC $y_pcc
    dict set tracks VBE $y_track_vbe
    dict set tracks PG_C:drain $y_track_pgc
    dict set tracks RTOP $y_track_rtop
    lassign [vbe2i::row_x $wm] rx1 rx2
    lassign [vbe2i::gate_x $wm] gx1 gx2
    set gxc [vbe2i::gate_centre $wm]
    set gcc [vbe2i::gate_centre $wc]
    foreach name {DUMMY MPD MM DUMMY} index {0 1 2 3} {
        set x [expr {$x_p0 + $pp * $index}]
        vbe2i::place $unit $x $y_pcm 90
        vbe2i::rect metal1 [expr {$x + $rx1}] [expr {$y_pcm + $lm / 2.0 + 0.04}] [expr {$x + $rx2}] [expr {$y_ntap_top + 0.1}]
        if {$name eq "DUMMY"} {
            vbe2i::dummy $x $y_pcm $wm $lm [expr {$y_ntap_top + 0.1}]
            continue
        }
        set gate [dict get {MPD PG_P MM PG_C:gate} $name]
        vbe2i::via via2 [expr {$x + $gxc}] [dict get $tracks $gate]
        dict lappend track_x $gate [expr {$x + $gxc}]
        vbe2i::place $casc $x $y_pcc 90
        vbe2i::rect metal1 [expr {$x + $rx1}] [expr {$y_pcc + $lc / 2.0 + 0.04}] [expr {$x + $rx2}] [expr {$y_pcm - $lm / 2.0 - 0.04}]
        vbe2i::via via2 [expr {$x + $gcc}] $y_pcc
        dict lappend track_x VPC [expr {$x + $gcc}]
        set net [dict get {MPD VBE MM PG_C:drain} $name]
        set xd [expr {$x - 0.095}]
        set yd [expr {$y_pcc - $lc / 2.0 - 0.19}]
        vbe2i::via via1 $xd $yd
        vbe2i::rect metal2 [expr {$xd - 0.25}] [expr {[dict get $tracks $net] - 0.25}] [expr {$xd + 0.25}] $yd
        vbe2i::via via2 $xd [dict get $tracks $net]
        dict lappend track_x $net $xd
    }

    # MPS in its own well on PG_C: source row up to the ring, drain down to the RTOP track
    set x_mps_well [expr {$x_nwell1 + 0.5 + 4.0}]
    set x_mps [expr {$x_mps_well + 1.0 + 1.2 + $ws / 2.0 + 0.095}]
    set x_mps_ring1 [expr {$x_mps + $ws / 2.0 + 0.275 + 0.9 + 1.0}]
    set y_mps_ring0 [expr {$y_pcm - $ls / 2.0 - 0.34 - 0.88 - 1.0}]
    set y_mps_ring1 [expr {$y_pcm + $ls / 2.0 + 0.34 + 0.88 + 1.0}]
    vbe2i::ring n [expr {$x_mps_well + 0.5}] $y_mps_ring0 $x_mps_ring1 $y_mps_ring1 1.0
    vbe2i::rect nwell $x_mps_well [expr {$y_mps_ring0 - 0.5}] [expr {$x_mps_ring1 + 0.5}] [expr {$y_mps_ring1 + 0.5}]
    vbe2i::place $pass $x_mps $y_pcm 90
    lassign [vbe2i::row_x $ws] mx1 mx2
    vbe2i::rect metal1 [expr {$x_mps + $mx1}] [expr {$y_pcm + $ls / 2.0 + 0.04}] [expr {$x_mps + $mx2}] [expr {$y_mps_ring1 - 0.9}]
    set xd [expr {$x_mps - 0.095}]
    set yd [expr {$y_pcm - $ls / 2.0 - 0.19}]
    vbe2i::via via1 $xd $yd
    vbe2i::rect metal2 [expr {$xd - 0.25}] [expr {$y_track_rtop - 0.25}] [expr {$xd + 0.25}] $yd
    vbe2i::via via2 $xd $y_track_rtop
    dict lappend track_x RTOP $xd
    vbe2i::via via2 [expr {$x_mps + [vbe2i::gate_centre $ws]}] $y_pcm
    dict lappend track_x GATE [expr {$x_mps + [vbe2i::gate_centre $ws]}]
    # ring to the PG_C gate track
    vbe2i::stack [expr {$x_mps_well + 0.8}] [dict get $tracks PG_C:gate] 3
    dict lappend track_x PG_C:gate [expr {$x_mps_well + 1.4}]

    # CC over the QL array: TopMetal1 tab to a Metal5 island, Metal4 up to the GATE track;
    # bottom-plate tab on Metal4 to the VDD line
    set x_cc [expr {($x_ql0 - 3.15 + $x_ql_last + 19.8) / 2.0 + 10.0}]
    set y_cc [expr {($y_ql0 - 3.13 + $y_ql_last + 3.58) / 2.0}]
    vbe2i::place $cap $x_cc $y_cc
    set half [expr {$side / 2.0}]
    set x_tab [expr {$x_cc - $half + 6.0}]
    vbe2i::rect metal6 $x_tab [expr {$y_cc + $half - 0.8}] [expr {$x_tab + 2.4}] [expr {$y_cc + $half + 6.0}]
    vbe2i::rect metal5 [expr {$x_tab + 0.3}] [expr {$y_cc + $half + 2.4}] [expr {$x_tab + 2.1}] [expr {$y_cc + $half + 5.7}]
    vbe2i::rect via5 [expr {$x_tab + 0.6}] [expr {$y_cc + $half + 4.2}] [expr {$x_tab + 1.8}] [expr {$y_cc + $half + 5.4}]
    set x_gate4 [expr {$x_tab + 1.2}]
    vbe2i::via via4 $x_gate4 [expr {$y_cc + $half + 3.0}]
    vbe2i::rect metal4 [expr {$x_gate4 - 0.3}] [expr {$y_cc + $half + 2.8}] [expr {$x_gate4 + 0.3}] [expr {$y_pcm + 0.3}]
    vbe2i::via via3 $x_gate4 $y_pcm
    dict lappend track_x GATE $x_gate4
    set x_vdd4 [expr {$x_cc + $half - 6.0}]
    vbe2i::rect metal5 [expr {$x_vdd4 - 1.0}] [expr {$y_cc + $half}] [expr {$x_vdd4 + 1.0}] [expr {$y_cc + $half + 3.6}]
    vbe2i::via via4 $x_vdd4 [expr {$y_cc + $half + 3.0}]
    set y_vdd4 [expr {$y_ntap_top + 0.5}]
    vbe2i::rect metal4 [expr {$x_vdd4 - 0.3}] [expr {$y_cc + $half + 2.8}] [expr {$x_vdd4 + 0.3}] [expr {$y_vdd4 + 0.3}]

    # VDD on Metal4: from the n-well ring over to the cap and down to the inverters' n-tap
    set x_stack [expr {$x_nwell1 - 2.5}]
    vbe2i::stack $x_stack $y_vdd4 4
    vbe2i::rect metal4 [expr {$x_stack + 0.9}] [expr {$y_vdd4 - 0.3}] [expr {$x_vdd4 + 0.3}] [expr {$y_vdd4 + 0.3}]
    set x_inv4 [expr {$x_ntap_inv + 0.2}]
    vbe2i::stack $x_inv4 [expr {$y_inv_top - 0.5}] 4
    vbe2i::rect metal4 [expr {$x_inv4 + 0.9}] [expr {$y_inv_top - 0.8}] [expr {$x_inv4 + 1.5}] [expr {$y_vdd4 + 0.3}]

    # Metal3 tracks: each runs from its pin (or its first via) to its last via
    dict for {key y} $tracks {
        set net [lindex [split $key :] 0]
        set xs [dict get $track_x $key]
        if {[dict exists $pins $net]} {
            lappend xs [dict get $pins $net]
            vbe2i::via via2 [dict get $pins $net] $y
        }
        vbe2i::rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.25}]
    }

    # pin stubs: each signal drops to its lowest track
    foreach net [dict keys $pins] {
        if {$net eq "VSS"} { continue }
        set y_low 1e9
        dict for {key y} $tracks {
            if {[lindex [split $key :] 0] eq $net} {
                set y_low [expr {min($y_low, $y)}]
            }
        }
        set x [dict get $pins $net]
        vbe2i::rect metal2 [expr {$x - 0.3}] [expr {$y_low - 0.3}] [expr {$x + 0.3}] $y_top
    }
    set x_vss [dict get $pins VSS]
    vbe2i::rect metal2 [expr {$x_vss - 1.0}] $y_ring_top [expr {$x_vss + 1.0}] $y_top
    vbe2i::rect via1 [expr {$x_vss - 0.9}] [expr {$y_ring_top + 0.1}] [expr {$x_vss + 0.9}] [expr {$y_ring_top + $ring - 0.1}]
    set x_vdd [expr {$x_p0 + 1.5 * $pp}]
    dict set pins VDD $x_vdd
    vbe2i::rect metal2 [expr {$x_vdd - 1.0}] $y_ntap_top [expr {$x_vdd + 1.0}] $y_top
    vbe2i::rect via1 [expr {$x_vdd - 0.9}] [expr {$y_ntap_top + 0.1}] [expr {$x_vdd + 0.9}] [expr {$y_ntap_top + 0.9}]

    # ports, in the schematic's order
    label_ports tsense_vbe2i {VDD VSS PG_P VPC PG_C GATE VBE TAP TRIM3 TRIM2 TRIM1 TRIM0} $pins $y_top
    # RTOP is read by the benches only: labelled on the QL collector lane, no pin at the edge
    box values [format %.3f [expr {$x_lane - 0.25}]] [format %.3f [expr {$y_ql0 + 0.9}]] \
        [format %.3f [expr {$x_lane + 0.25}]] [format %.3f [expr {$y_ql0 + 1.9}]]
    label RTOP center metal2
    port make 13
    foreach {net x} $pins {
        puts "tsense_vbe2i: pin $net at x = [format %.3f $x]"
    }

    # The generated cells are saved beside the cell, so that the .mag reads back whole.
    foreach cell [concat [lmap {key name} [array get vbe2i::devices] {set name}] $cap tsense_vbe2i] {
        load $cell
        cellname filepath $cell build/layout
        save
    }
    load tsense_vbe2i
}

file mkdir build/layout
draw_tsense_vbe2i
if {![info exists ::tsense_core_build]} {
    gds write build/layout/tsense_vbe2i.gds
    quit -noprompt
}

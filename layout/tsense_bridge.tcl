# tsense_bridge: cascoded x10 mirrors and the crossing bridge, drawn from unit fingers

namespace eval bridge {
    # unit pitches along the rows, um
    variable pmos_pitch 5.0
    variable nmos_pitch 9.0
}

source layout/shapes.tcl
namespace eval bridge { namespace import ::shape::* }

proc bridge::device {type w l vias} {
    variable devices
    set key [list $type $w $l $vias]
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 topc 1 botc 0 {*}$vias]
    }
    return $devices($key)
}

# Every finger is turned by 90 degrees so that its length runs down the row: the gate contact
# lies on the right, the former drain on top and the former source at the bottom.
proc bridge::place {cell x y {orientation 90}} {
    box values $x $y $x $y
    getcell $cell $orientation child 0 0 parent $x $y
}

proc bridge::gate_x {w} { return [list [expr {$w / 2.0 - 0.02}] [expr {$w / 2.0 + 0.27}]] }

# Row orders. In the PMOS row the I_P and I_C units alternate and MRC sits on the centre; in the
# NMOS row each x10 set is mirrored about the centre and the two references take the middle pair.
proc bridge::pmos_order {} {
    set order {}
    for {set i 0} {$i < 23} {incr i} {
        if {$i == 10} {
            lappend order MRP
        } elseif {$i == 11} {
            lappend order MRC
        } elseif {$i == 12} {
            lappend order MX
        } elseif {$i % 2 == 0} {
            lappend order MAP
        } else {
            lappend order MAC
        }
    }
    return [concat DUMMY $order DUMMY]
}

proc bridge::nmos_order {} {
    set half {}
    for {set i 0} {$i < 10} {incr i} {
        lappend half [expr {$i % 2 == 0 ? "MNSP" : "MNSC"}]
    }
    return [concat DUMMY $half MNRC MNRP [lreverse $half] DUMMY]
}

source layout/ports.tcl

proc draw_tsense_bridge {} {
    set pp $bridge::pmos_pitch
    set np $bridge::nmos_pitch
    array unset bridge::devices

    file delete -force build/layout/tsense_bridge.mag
    if {[lsearch -exact [cellname list allcells] tsense_bridge] >= 0} {
        cellname delete tsense_bridge
    }
    load tsense_bridge -silent

    # floorplan heights
    set ring_p 1.2
    set ring_n 1.0
    set y_ncm 10.34
    set y_ncc [expr {$y_ncm + 15.4}]
    set y_ptap_top [expr {$y_ncc + 6.975}]
    set tracks {OUTP 35.0 OUTN 36.0 NREF_P 37.0 NREF_C 38.0 VNC 39.0}
    set y_ntap_bottom 40.4
    set y_pcc 43.4
    set y_pcm [expr {$y_pcc + 1.34 + 1.0 + 8.34}]
    set y_ntap_top [expr {$y_pcm + 8.34 + 0.88}]
    set y_top [expr {$y_ntap_top + $ring_n + 1.7}]
    set y_pg {PG_P 3.0 PG_C -3.0}
    set y_nref {NREF_C 4.0 NREF_P 2.0}

    # floorplan across
    set x_nmos0 27.0
    set x_pmos0 70.5
    set x_bias_p 65.0
    set x_mnx 17.095
    set x_mny 20.095
    set pins {PG_P 3.0 PG_C 5.0 ENB 7.0 OUTP 9.0 OUTN 11.0 NREF_P 13.0 NREF_C 15.0 VNC 17.0 VPC 20.0}
    set x_vss 23.0
    set x_vdd 63.5

    set pmos_order [bridge::pmos_order]
    set nmos_order [bridge::nmos_order]
    set x_nmos_last [expr {$x_nmos0 + $np * ([llength $nmos_order] - 1)}]
    set x_pmos_last [expr {$x_pmos0 + $pp * ([llength $pmos_order] - 1)}]
    set x_right [expr {$x_nmos_last + 4.275 + 0.725 + $ring_p}]

    # devices
    set unit_p [bridge::device sg13_hv_pmos 4 16 {viasrc 0 viadrn 0 viagate 100}]
    set unit_x [bridge::device sg13_hv_pmos 4 16 {viasrc 100 viadrn 0 viagate 100}]
    set casc_p [bridge::device sg13_hv_pmos 4 2 {viasrc 100 viadrn 0 viagate 100}]
    set unit_n [bridge::device sg13_hv_nmos 8 16 {viasrc 0 viadrn 0 viagate 100}]
    set casc_n [bridge::device sg13_hv_nmos 12 2 {viasrc 0 viadrn 100 viagate 0}]
    set bias_n [bridge::device sg13_hv_nmos 1.5 16 {viasrc 0 viadrn 100 viagate 100}]
    set bias_p [bridge::device sg13_hv_pmos 1 16 {viasrc 100 viadrn 0 viagate 100}]
    set switch_p [bridge::device sg13_hv_pmos 1 0.5 {viasrc 0 viadrn 0 viagate 100}]
    load tsense_bridge

    # substrate ring round the NMOS rows, n-well ring round the PMOS rows
    bridge::ring p 0 0 $x_right [expr {$y_ptap_top + $ring_p}] $ring_p
    set x_nwell0 [expr {$x_bias_p - 0.775 - 1.2 - $ring_n}]
    set x_nwell1 [expr {$x_pmos_last + 2.275 + 0.9 + $ring_n}]
    bridge::ring n $x_nwell0 $y_ntap_bottom $x_nwell1 [expr {$y_ntap_top + $ring_n}] $ring_n
    bridge::rect nwell [expr {$x_nwell0 - 0.5}] [expr {$y_ntap_bottom - 0.5}] \
        [expr {$x_nwell1 + 0.5}] [expr {$y_ntap_top + $ring_n + 0.5}]

    # x of every via on each track, and of the PMOS drain stubs
    set track_x {}
    set stubs_p {}

    # The x10 fingers are separate stacks, so their mirror-to-cascode nodes are joined on Metal3
    # as in the schematic, where each x10 pair shares one node.
    set joints [dict create A1 [expr {$y_pcc + 1.45}] A2 [expr {$y_pcc + 2.25}] \
        B5 [expr {$y_ncm + 8.5}] B6 [expr {$y_ncm + 9.41}]]
    set joint_x {}

    # PMOS mirror and cascode rows
    lassign [bridge::row_x 4] cx1 cx2
    lassign [bridge::gate_x 4] gx1 gx2
    set gxc [expr {($gx1 + $gx2) / 2.0}]
    set index 0
    foreach name $pmos_order {
        set x [expr {$x_pmos0 + $pp * $index}]
        incr index
        set cell [expr {$name eq "MX" ? $unit_x : $unit_p}]
        bridge::place $cell $x $y_pcm
        # source to the n-well ring
        bridge::rect metal1 [expr {$x + $cx1}] [expr {$y_pcm + 8.04}] [expr {$x + $cx2}] [expr {$y_ntap_top + 0.1}]
        if {$name eq "DUMMY"} {
            bridge::rect metal1 [expr {$x + 2.02}] [expr {$y_pcm - 8.34}] [expr {$x + 2.23}] [expr {$y_ntap_top + 0.1}]
            bridge::rect metal1 [expr {$x + $cx1}] [expr {$y_pcm - 8.34}] [expr {$x + 2.23}] [expr {$y_pcm - 8.04}]
            # the source strap runs on to the tie line: no slot under 0.22 um beside it (M1.e)
            bridge::rect metal1 [expr {$x + $cx2}] [expr {$y_pcm + 8.04}] [expr {$x + 2.23}] [expr {$y_ntap_top + 0.1}]
            continue
        }
        set gate [expr {$name in {MAP MRP MX} ? "PG_P" : "PG_C"}]
        bridge::rect via2 [expr {$x + $gxc - 0.1}] [expr {$y_pcm + [dict get $y_pg $gate] - 0.1}] \
            [expr {$x + $gxc + 0.1}] [expr {$y_pcm + [dict get $y_pg $gate] + 0.1}]
        dict lappend track_x $gate [expr {$x + $gxc}]
        if {$name eq "MX"} {
            set net VNC
            set y_from [expr {$y_pcm - 8.09}]
        } else {
            set net [dict get {MAP OUTP MAC OUTN MRP NREF_P MRC NREF_C} $name]
            bridge::place $casc_p $x $y_pcc
            bridge::rect metal1 [expr {$x + $cx1}] [expr {$y_pcc + 1.04}] [expr {$x + $cx2}] [expr {$y_pcm - 8.04}]
            bridge::rect via2 [expr {$x + $gxc - 0.1}] [expr {$y_pcc - 0.1}] [expr {$x + $gxc + 0.1}] [expr {$y_pcc + 0.1}]
            dict lappend track_x VPC [expr {$x + $gxc}]
            if {$name in {MAP MAC}} {
                set joint [dict get {MAP A1 MAC A2} $name]
                set yj [dict get $joints $joint]
                bridge::via via1 [expr {$x - 0.095}] $yj
                bridge::via via2 [expr {$x - 0.095}] $yj
                dict lappend joint_x $joint [expr {$x - 0.095}]
            }
            set y_from [expr {$y_pcc - 1.09}]
        }
        set xs [expr {$x - 0.095}]
        set yt [dict get $tracks $net]
        bridge::rect metal2 [expr {$xs - 0.3}] [expr {$yt - 0.3}] [expr {$xs + 0.3}] $y_from
        bridge::via via2 $xs $yt
        lappend stubs_p $xs
        dict lappend track_x $net $xs
    }

    # PMOS bias column: MPYS on top, the VPC diode MPY below it
    set y_mpys [expr {$y_pcm + 8.34 - 0.59}]
    set y_mpy [expr {$y_mpys - 0.59 - 0.5 - 8.34}]
    set x $x_bias_p
    bridge::place $switch_p $x $y_mpys
    bridge::place $bias_p $x $y_mpy
    lassign [bridge::row_x 1] bx1 bx2
    bridge::rect metal1 [expr {$x + $bx1}] [expr {$y_mpys + 0.31}] [expr {$x + $bx2}] [expr {$y_ntap_top + 0.1}]
    bridge::rect metal1 [expr {$x + $bx1}] [expr {$y_mpy + 8.04}] [expr {$x + $bx2}] [expr {$y_mpys - 0.31}]
    bridge::via via2 [expr {$x + 0.625}] $y_mpys
    dict lappend track_x ENB [expr {$x + 0.625}]
    # MPY gate joins its drain, which drops onto the cascode bias line
    bridge::rect metal2 [expr {$x - 0.565}] [expr {$y_mpy - 8.29}] [expr {$x + 0.77}] [expr {$y_mpy - 7.7}]
    bridge::rect metal2 [expr {$x - 0.3}] [expr {$y_pcc - 0.3}] [expr {$x + 0.3}] [expr {$y_mpy - 8.09}]
    bridge::via via2 $x $y_pcc

    # NMOS mirror row, with a cascode over each active finger
    lassign [bridge::row_x 8] nx1 nx2
    lassign [bridge::gate_x 8] ngx1 ngx2
    set ngxc [expr {($ngx1 + $ngx2) / 2.0}]
    set index 0
    set gate_line_right 0
    foreach name $nmos_order {
        set x [expr {$x_nmos0 + $np * $index}]
        incr index
        bridge::place $unit_n $x $y_ncm
        bridge::rect metal1 [expr {$x + $nx1}] $ring_p [expr {$x + $nx2}] [expr {$y_ncm - 8.04}]
        bridge::rect metal1 [expr {$x + $nx1}] [expr {$y_ncm + 8.04}] [expr {$x + $nx2}] [expr {$y_ncm + 8.34}]
        if {$name eq "DUMMY"} {
            bridge::rect metal1 [expr {$x + 4.02}] $ring_p [expr {$x + 4.23}] [expr {$y_ncm + 8.34}]
            bridge::rect metal1 [expr {$x + $nx2}] [expr {$y_ncm + 8.04}] [expr {$x + 4.23}] [expr {$y_ncm + 8.34}]
            # the source strap runs on to the tie line: no slot under 0.22 um beside it (M1.e)
            bridge::rect metal1 [expr {$x + $nx2}] $ring_p [expr {$x + 4.23}] [expr {$y_ncm - 8.04}]
            continue
        }
        set gate [expr {$name in {MNSC MNRC} ? "NREF_C" : "NREF_P"}]
        set yg [expr {$y_ncm + [dict get $y_nref $gate]}]
        bridge::rect via2 [expr {$x + $ngxc - 0.1}] [expr {$yg - 0.1}] [expr {$x + $ngxc + 0.1}] [expr {$yg + 0.1}]
        dict lappend track_x "$gate:gate" [expr {$x + $ngxc}]

        # Slide the cascode along its finger so that its drain stub runs midway between two PMOS stubs.
        set best_offset 0
        set best_clearance -1
        for {set step -50} {$step <= 25} {incr step} {
            set offset [expr {$step * 0.1}]
            set xd [expr {$x + $offset - 1.19}]
            set clearance 1e9
            foreach xs $stubs_p {
                set clearance [expr {min($clearance, abs($xd - $xs))}]
            }
            if {$clearance > $best_clearance + 1e-6} {
                set best_clearance $clearance
                set best_offset $offset
            }
        }
        set xc [expr {$x + $best_offset}]
        bridge::place $casc_n $xc $y_ncc 0
        bridge::rect metal1 [expr {$xc + 1.06}] [expr {$y_ncm + 8.04}] [expr {$xc + 1.32}] [expr {$y_ncc - 6.025}]
        if {$name in {MNSC MNSP}} {
            set joint [dict get {MNSC B5 MNSP B6} $name]
            set yj [dict get $joints $joint]
            bridge::via via1 [expr {$xc + 1.19}] $yj
            bridge::via via2 [expr {$xc + 1.19}] $yj
            dict lappend joint_x $joint [expr {$xc + 1.19}]
        }
        set net [dict get {MNSC OUTP MNSP OUTN MNRC NREF_C MNRP NREF_P} $name]
        set xd [expr {$xc - 1.19}]
        set yt [dict get $tracks $net]
        bridge::rect metal2 [expr {$xd - 0.18}] [expr {$y_ncc + 5.8}] [expr {$xd + 0.18}] [expr {$yt + 0.18}]
        bridge::via via2 $xd $yt
        dict lappend track_x $net $xd
        set gate_line_right [expr {max($gate_line_right, $xc + 1.0)}]
    }

    # NMOS cascode gates on one Metal1 line, tied to the VNC riser
    bridge::rect metal1 [expr {[dict get $pins VNC] - 0.3}] [expr {$y_ncc + 6.02}] $gate_line_right [expr {$y_ncc + 6.23}]
    bridge::via via1 [dict get $pins VNC] [expr {$y_ncc + 6.125}]

    # NMOS bias column: MNX (VNC diode) and MNY
    foreach x [list $x_mnx $x_mny] {
        bridge::place $bias_n $x $y_ncm
        bridge::rect metal1 [expr {$x - 0.775}] $ring_p [expr {$x + 0.585}] [expr {$y_ncm - 8.04}]
        bridge::rect via2 [expr {$x + 0.775}] [expr {$y_ncm - 2.1}] [expr {$x + 0.975}] [expr {$y_ncm - 1.9}]
    }
    bridge::rect metal3 [expr {$x_mnx + 0.6}] [expr {$y_ncm - 2.25}] [expr {$x_mny + 1.15}] [expr {$y_ncm - 1.75}]
    bridge::rect metal2 [expr {$x_mnx + 0.6}] [expr {$y_ncm + 7.7}] [expr {$x_mnx + 1.02}] [expr {$y_ncm + 8.29}]

    # horizontal tracks on Metal3
    foreach {joint y} $joints {
        set xs [dict get $joint_x $joint]
        bridge::rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    }
    foreach {net y} $tracks {
        set xs [concat [dict get $pins $net] [dict get $track_x $net]]
        bridge::rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.25}]
    }
    foreach {net dy} $y_pg {
        set xs [dict get $track_x $net]
        bridge::rect metal3 [expr {[dict get $pins $net] - 0.3}] [expr {$y_pcm + $dy - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y_pcm + $dy + 0.25}]
    }
    foreach {net dy} $y_nref {
        set xs [dict get $track_x "$net:gate"]
        bridge::rect metal3 [expr {[dict get $pins $net] - 0.3}] [expr {$y_ncm + $dy - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y_ncm + $dy + 0.25}]
    }
    set xs [dict get $track_x VPC]
    bridge::rect metal3 [expr {[dict get $pins VPC] - 0.3}] [expr {$y_pcc - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y_pcc + 0.25}]
    bridge::rect metal3 [expr {[dict get $pins ENB] - 0.3}] [expr {$y_mpys - 0.25}] \
        [expr {[dict get $track_x ENB] + 0.3}] [expr {$y_mpys + 0.25}]

    # pin channel: each net drops from the top edge to its lowest track
    set bottoms [dict create \
        PG_P [expr {$y_pcm + 3.0}] PG_C [expr {$y_pcm - 3.0}] ENB $y_mpys \
        OUTP [dict get $tracks OUTP] OUTN [dict get $tracks OUTN] \
        NREF_P [expr {$y_ncm + 2.0}] NREF_C [expr {$y_ncm + 4.0}] \
        VNC [expr {$y_ncm + 8.09}] VPC [expr {$y_ncm + 8.09}]]
    foreach {net x} $pins {
        set yb [dict get $bottoms $net]
        bridge::rect metal2 [expr {$x - 0.3}] [expr {$yb - 0.2}] [expr {$x + 0.3}] $y_top
    }
    foreach {net y} [list PG_P [expr {$y_pcm + 3.0}] PG_C [expr {$y_pcm - 3.0}] ENB $y_mpys \
            OUTP [dict get $tracks OUTP] OUTN [dict get $tracks OUTN] \
            NREF_P [dict get $tracks NREF_P] NREF_P [expr {$y_ncm + 2.0}] \
            NREF_C [dict get $tracks NREF_C] NREF_C [expr {$y_ncm + 4.0}] \
            VNC [dict get $tracks VNC] VPC $y_pcc] {
        bridge::via via2 [dict get $pins $net] $y
    }
    bridge::rect metal2 [expr {$x_vss - 1.0}] $y_ptap_top [expr {$x_vss + 1.0}] $y_top
    bridge::rect via1 [expr {$x_vss - 0.9}] [expr {$y_ptap_top + 0.1}] [expr {$x_vss + 0.9}] [expr {$y_ptap_top + $ring_p - 0.1}]
    bridge::rect metal2 [expr {$x_vdd - 1.0}] $y_ntap_top [expr {$x_vdd + 1.0}] $y_top
    bridge::rect via1 [expr {$x_vdd - 0.9}] [expr {$y_ntap_top + 0.1}] [expr {$x_vdd + 0.9}] [expr {$y_ntap_top + $ring_n - 0.1}]

    # ports, in the schematic's order
    set x_port [dict merge $pins [dict create VDD $x_vdd VSS $x_vss]]
    label_ports tsense_bridge {VDD VSS PG_P PG_C VPC VNC ENB NREF_P NREF_C OUTP OUTN} $x_port $y_top

    # The finger cells are saved beside the cell, so that the .mag reads back whole.
    foreach cell [concat [lmap {key name} [array get bridge::devices] {set name}] tsense_bridge] {
        load $cell
        cellname filepath $cell build/layout
        save
    }
    load tsense_bridge
}

file mkdir build/layout
draw_tsense_bridge
if {![info exists ::tsense_core_build]} {
    gds write build/layout/tsense_bridge.gds
    quit -noprompt
}

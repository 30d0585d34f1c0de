# tsense_core: the four drawn cells side by side under one port channel
set ::tsense_core_build 1
set order {tsense_ptat tsense_bridge tsense_ota tsense_vbe2i}
foreach cell $order { source layout/$cell.tcl }

# leaf pins that carry another name in the core
set rename(tsense_ota,INP) TAP
set rename(tsense_ota,INN) VBE
set rename(tsense_ota,OUT) OTAOUT

# channel geometry (um)
set gap 5
set track_width 0.6
set track_pitch 1.6
set supply_width 4
set channel_start 2

proc bbox_of {cell} {
    load $cell
    select top cell
    return [box values]
}

# tops on one line
set height 0
foreach cell $order {
    lassign [bbox_of $cell] x1 y1 x2 y2
    set size($cell) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    set height [expr {max($height, $y2 - $y1)}]
}

# pins of every leaf, in core coordinates
set x 0
foreach cell $order {
    lassign $size($cell) width cell_height
    set origin($cell) [list $x [expr {$height - $cell_height}]]
    # a cell drawn earlier in the session answers port queries only once it is the edit cell again
    load $cell
    select top cell
    edit
    for {set index 1} {$index <= [port last]} {incr index} {
        set pin [port $index name]
        findlabel $pin
        lassign [box values] px1 py1 px2 py2
        set net [expr {[info exists rename($cell,$pin)] ? $rename($cell,$pin) : $pin}]
        lappend stubs($net) [list [expr {$px1 + $x}] [expr {$px2 + $x}]]
    }
    set x [expr {$x + $width + $gap}]
}

load tsense_core
foreach cell $order {
    lassign $origin($cell) ox oy
    getcell $cell child 0 0 parent ${ox}um ${oy}um
}

# one Metal3 track a net, supplies on the outside
set nets [lsort [array names stubs]]
set nets [concat VSS [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $nets VSS] VDD] VDD]
set y [expr {$height + $channel_start}]
foreach net $nets {
    set width [expr {$net in {VDD VSS} ? $supply_width : $track_width}]
    set left 1e9
    set right -1e9
    foreach stub $stubs($net) {
        lassign $stub sx1 sx2
        set left [expr {min($left, $sx1)}]
        set right [expr {max($right, $sx2)}]
    }
    set right [expr {max($right, $left + 4)}]
    box values ${left}um ${y}um ${right}um [expr {$y + $width}]um
    paint metal3
    foreach stub $stubs($net) {
        lassign $stub sx1 sx2
        box values ${sx1}um ${height}um ${sx2}um [expr {$y + $width}]um
        paint metal2
        box values ${sx1}um ${y}um ${sx2}um [expr {$y + $width}]um
        paint via2
    }
    box values ${left}um ${y}um [expr {$left + 1}]um [expr {$y + $width}]um
    label $net c metal3
    port make
    set y [expr {$y + $width + $track_pitch - $track_width}]
}

load tsense_core
cellname filepath tsense_core build/layout
save
gds write build/layout/tsense_core.gds
quit -noprompt

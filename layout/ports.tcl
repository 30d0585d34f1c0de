# Pin labels on the top edge of a drawn cell, shared by the leaf scripts

# Labels the Metal2 stub of each net in ports (the schematic's order) at x from the pins dict,
# ending at y_top, and checks that the cell's lower-left corner is at the origin.
proc label_ports {cell ports pins y_top} {
    set number 1
    foreach net $ports {
        set x [dict get $pins $net]
        set half [expr {$net in {VDD VSS} ? 1.0 : 0.3}]
        box values [format %.3f [expr {$x - $half}]] [format %.3f [expr {$y_top - 0.6}]] \
            [format %.3f [expr {$x + $half}]] [format %.3f $y_top]
        label $net n metal2
        port make $number
        if {$net in {VDD VSS}} {
            port use [expr {$net eq "VDD" ? "power" : "ground"}]
        }
        incr number
    }

    select top cell
    set bounds [box values]
    if {[lindex $bounds 0] != 0 || [lindex $bounds 1] != 0} {
        error "$cell: lower-left corner at [lrange $bounds 0 1], not at the origin"
    }
    puts "$cell: bounding box $bounds"
}

# Drawing procs shared by the leaf scripts, which import them into their own namespaces
namespace eval shape {
    namespace export rect via tap ring tie row_x
}

# corners in any order, on the 1 nm grid
proc shape::rect {layer x1 y1 x2 y2} {
    box values [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    paint $layer
}

# one cut with 0.4 um of both metals
proc shape::via {kind x y} {
    set layers [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $kind]
    foreach layer $layers {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# straight tap line; thin or thick-oxide diffusion
proc shape::tap {kind x1 y1 x2 y2} {
    set diff [dict get {p hvpsubdiff n hvnsubdiff ps psd} $kind]
    set cont [dict get {p hvpsc n hvnsc ps psc} $kind]
    set width [expr {min($x2 - $x1, $y2 - $y1)}]
    set inset [expr {($width - 0.6) / 2.0}]
    rect metal1 $x1 $y1 $x2 $y2
    rect $diff [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    set inset [expr {$inset + 0.15}]
    rect $cont [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

proc shape::ring {kind x1 y1 x2 y2 width} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $width}] $y2
    tap $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

# substrate tie on a shared Activ ring line of the kit npn13G2
proc shape::tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect psc [expr {$x1 + 0.17}] [expr {$middle - 0.1}] [expr {$x2 - 0.17}] [expr {$middle + 0.1}]
        rect metal1 $x1 [expr {$middle - 0.18}] $x2 [expr {$middle + 0.18}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect psc [expr {$middle - 0.1}] [expr {$y1 + 0.17}] [expr {$middle + 0.1}] [expr {$y2 - 0.17}]
        rect metal1 [expr {$middle - 0.18}] $y1 [expr {$middle + 0.18}] $y2
    }
}

# x span of a turned finger's contact rows
proc shape::row_x {w} { return [list [expr {-$w / 2.0 - 0.025}] [expr {$w / 2.0 - 0.165}]] }

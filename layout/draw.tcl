# Drawing primitives shared by TUNREF's layout scripts (tunref_core.tcl, tunref_ota.tcl, tunref_chop.tcl), which
# source this file: boxes of one layer in um, straight wires, and the kit's via stacks at their minimum sizes.
# Devices come from the kit's generators in each script; nothing here places or routes.
proc f {v} { return [format %.3fum $v] }
proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { set t $x0; set x0 $x1; set x1 $t }
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    box values [f $x0] [f $y0] [f $x1] [f $y1]
    paint $layer
}
# a wire of half width hw from (x0,y0) to (x1,y1), horizontal or vertical
proc wire {layer hw x0 y0 x1 y1} {
    rect $layer [expr {min($x0,$x1) - $hw}] [expr {min($y0,$y1) - $hw}] \
        [expr {max($x0,$x1) + $hw}] [expr {max($y0,$y1) + $hw}]
}
# metal1 to metal2, 0.5 um pads
proc via1 {x y} {
    rect metal1 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal2 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# local interconnect to metal1
proc mcon {x y} {
    rect locali [expr {$x-0.25}] [expr {$y-0.2}] [expr {$x+0.25}] [expr {$y+0.2}]
    rect metal1 [expr {$x-0.25}] [expr {$y-0.2}] [expr {$x+0.25}] [expr {$y+0.2}]
    rect mcon [expr {$x-0.12}] [expr {$y-0.12}] [expr {$x+0.12}] [expr {$y+0.12}]
}

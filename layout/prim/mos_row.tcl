# A row of gate fingers on shared diffusion, drawn in the current frame with its gates up; a | in the row breaks
# the diffusion. Every region is contacted and strapped on a metal column, and active gates get a contact on a
# head above the row. A dummy island has its regions and gates strapped together, to be tied to the rail.

proc mos_row {type row nets w l} {
    set segments [split $row |]
    set regions_count 0
    foreach segment $segments {
        if {$segment eq ""} {
            error "row $row has an empty diffusion segment"
        }
        incr regions_count [expr {[string length $segment] + 1}]
    }
    if {[llength $nets] != $regions_count} {
        error "row $row has $regions_count diffusion regions but [llength $nets] region nets"
    }
    set cont [kit::rule cont.width]
    set gate_space [kit::rule cont.gate.space]
    set enc_end [kit::rule diff.cont.enc.end]
    set metal [route::contact_metal]
    set strap [expr {max([route::via1_wire m1], $cont + 2 * [dict get [lindex [kit::stack contact] end] side])}]

    # pitch along the row
    set sd [expr {max($cont + 2 * $gate_space, [kit::rule poly.space])}]
    set end [expr {max([kit::rule diff.gate.ext], $gate_space + $cont + [kit::rule diff.cont.enc])}]
    set pitch [expr {$l + $sd}]
    if {[kit::under [expr {$w - 2 * $enc_end}] $cont]} {
        error "W = $w um is too narrow for a diffusion contact, which needs at least [format %.3f [expr {$cont + 2 * $enc_end}]]\
            um by [kit::cite cont.width] and [kit::cite diff.cont.enc.end]"
    }
    if {[kit::under $l [kit::rule poly.width]]} {
        error "L = $l um is under [kit::cite poly.width], [kit::rule poly.width] um"
    }
    if {[kit::under [expr {$pitch - $strap}] [kit::rule m1.space]]} {
        error "L = $l um leaves less than [kit::cite m1.space] between the metal straps"
    }

    # gate contact height: clear of the diffusion and of every strap metal below it
    set gap [kit::rule polycont.diff.space]
    foreach level [kit::stack contact] {
        set step [dict get $level end]
        set space [kit::rule [dict get $level metal].space]
        set gap [expr {max($gap, $step - $enc_end + $space + $step)}]
    }
    set pc_y0 [kit::snap [expr {$w + $gap}]]
    set head_half [expr {max($l, $cont + 2 * [kit::rule poly.cont.enc]) / 2.0}]
    if {$head_half > $l / 2.0 && [kit::under [expr {$pitch - 2 * $head_half}] [kit::rule poly.space]]} {
        set least [expr {[kit::rule poly.space] + 2 * $head_half - $sd}]
        error "L = $l um is too short for gate heads at this pitch, which need at least [format %.3f $least] um by\
            [kit::cite poly.space], [kit::cite cont.width] and [kit::cite poly.cont.enc]"
    }
    set head_y0 [expr {$pc_y0 - [kit::rule poly.cont.enc.end]}]
    set head_y1 [expr {$pc_y0 + $cont + [kit::rule poly.cont.enc.end]}]

    set fingers {}
    set regions {}
    set x 0.0
    foreach segment $segments {
        set count [string length $segment]
        set length [expr {2 * $end + $count * $l + ($count - 1) * $sd}]
        route::rect diff.$type $x 0 [expr {$x + $length}] $w

        # fingers, each with a contact on its head
        set here {}
        for {set i 0} {$i < $count} {incr i} {
            set x0 [expr {$x + $end + $i * $pitch}]
            set x1 [expr {$x0 + $l}]
            set xc [expr {($x0 + $x1) / 2.0}]
            route::rect poly $x0 [expr {-[kit::rule poly.endcap]}] $x1 $head_y1
            set head [list [expr {$xc - $head_half}] $head_y0 [expr {$xc + $head_half}] $head_y1]
            route::rect poly {*}$head
            set pc [list [expr {$xc - $cont / 2.0}] $pc_y0 [expr {$xc + $cont / 2.0}] [expr {$pc_y0 + $cont}]]
            set pad [route::contact poly $pc y]
            lappend here [dict create letter [string index $segment $i] x0 $x0 x1 $x1 xc $xc head $head pc $pc pad $pad]
        }

        # regions
        set columns {}
        for {set j 0} {$j <= $count} {incr j} {
            if {$j == 0} {
                set xc [expr {$x + $end - $gate_space - $cont / 2.0}]
            } elseif {$j == $count} {
                set xc [expr {$x + $length - $end + $gate_space + $cont / 2.0}]
            } else {
                set xc [expr {[dict get [lindex $here [expr {$j - 1}]] x1] + $sd / 2.0}]
            }
            set box [list [expr {$xc - $cont / 2.0}] $enc_end [expr {$xc + $cont / 2.0}] [expr {$w - $enc_end}]]
            lassign [route::contact diff.$type $box y] mx0 my0 mx1 my1
            set half [expr {max($strap, $mx1 - $mx0) / 2.0}]
            set column [list [expr {$xc - $half}] $my0 [expr {$xc + $half}] $my1]
            route::rect $metal {*}$column
            lappend columns $column
            lappend regions [dict create net [lindex $nets [llength $regions]] xc $xc column $column]
        }

        # dummy island: columns up to the gate pads and across
        if {[string trim $segment D] eq ""} {
            set pad_y0 [lindex [dict get [lindex $here 0] pad] 1]
            set pad_y1 [lindex [dict get [lindex $here 0] pad] 3]
            foreach column $columns {
                lassign $column cx0 cy0 cx1 cy1
                route::rect $metal $cx0 $cy0 $cx1 $pad_y1
            }
            route::rect $metal [lindex $columns 0 0] $pad_y0 [lindex $columns end 2] $pad_y1
        }

        lappend fingers {*}$here
        set x [expr {$x + $length + [kit::rule diff.space]}]
    }
    set length [expr {$x - [kit::rule diff.space]}]

    return [dict create length $length w $w l $l fingers $fingers regions $regions \
        pc_y0 $pc_y0 head_y0 $head_y0 head_y1 $head_y1]
}

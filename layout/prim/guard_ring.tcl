# Tap ring around a box: p-tap for NMOS, n-tap in an n-well for PMOS, contacted and strapped all the way round.

proc guard_ring {type box} {
    set tap tap.[expr {$type eq "n" ? "p" : "n"}]
    set cont [kit::rule cont.width]
    set enc [kit::rule tap.cont.enc]
    set width [expr {$cont + 2 * $enc}]
    lassign $box x0 y0 x1 y1
    set ox0 [expr {$x0 - $width}]
    set oy0 [expr {$y0 - $width}]
    set ox1 [expr {$x1 + $width}]
    set oy1 [expr {$y1 + $width}]
    route::frame 0 0

    set sides [dict create \
        bottom [list $ox0 $oy0 $ox1 $y0] \
        top [list $ox0 $y1 $ox1 $oy1] \
        left [list $ox0 $oy0 $x0 $oy1] \
        right [list $x1 $oy0 $ox1 $oy1]]
    set metals [dict create]
    dict for {side strip} $sides {
        route::rect $tap {*}$strip
        lassign $strip sx0 sy0 sx1 sy1
        set cut [list [expr {$sx0 + $enc}] [expr {$sy0 + $enc}] [expr {$sx1 - $enc}] [expr {$sy1 - $enc}]]
        set dir [expr {$side in {bottom top} ? "x" : "y"}]
        route::contact $tap $cut $dir
        foreach level [kit::stack contact] {
            set placed [route::rect [dict get $level metal] {*}$strip]
        }
        dict set metals $side $placed
    }

    if {$tap eq "tap.n"} {
        set grow [kit::rule well.tap.n.enc]
        route::rect well.n [expr {$ox0 - $grow}] [expr {$oy0 - $grow}] [expr {$ox1 + $grow}] [expr {$oy1 + $grow}]
    }
    return [dict create inner $box outer [list $ox0 $oy0 $ox1 $oy1] metal $metals]
}

# Test cell of the MIM array: every capacitor of the cell's schematic, its units grouped by the nets of their
# plates, with the one port that no plate uses as the dummies' net.
# Sourced by layout/build.tcl with CELL set; the schematic netlist/KIT/CELL.spice holds every size.

set circuit [netlist::read [file join $root netlist [kit::name] $cell.spice] $cell]
set groups [dict create]
set unit {}
dict for {name instance} [dict get $circuit instances] {
    if {[dict get $instance class] ne "cap"} {
        error "$cell: $name is not a capacitor, and a MIM test cell holds capacitors only"
    }
    set params [dict get $instance params]
    if {[dict exists $params m]} {
        error "$cell: $name has m=, but each unit is written as an instance of its own"
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "$cell: $name has no [string toupper $key]"
        }
    }
    set this [dict create model [dict get $instance model] w [dict get $params w] l [dict get $params l]]
    if {$unit eq ""} {
        set unit $this
    }
    foreach key {model w l} {
        if {[dict get $this $key] != [dict get $unit $key]} {
            error "$cell: $name has $key [dict get $this $key], not the [dict get $unit $key] of the first unit"
        }
    }
    dict lappend groups [dict get $instance nodes] $name
}

set capacitors {}
set plates {}
dict for {nodes names} $groups {
    lassign $nodes top bottom
    lappend capacitors [dict create name [lindex $names 0] top $top bottom $bottom units [llength $names]]
    lappend plates $top $bottom
}
set others [lmap port [dict get $circuit ports] {expr {$port in $plates ? [continue] : $port}}]
if {[llength $others] != 1} {
    error "$cell: the ports that no plate uses ([join $others {, }]) must be exactly one, the dummies' net"
}

set core [mim_array $capacitors $unit [lindex $others 0]]

# ports
set labels [dict get $core labels]
foreach port [dict get $circuit ports] {
    if {![dict exists $labels $port]} {
        error "$cell: port $port of the schematic has no net in the layout"
    }
    lassign [dict get $labels $port] key box
    route::label $port $key $box
}

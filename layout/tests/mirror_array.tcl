# Test cell of the mirror array: every transistor of the cell's schematic, the first the reference, in a guard ring.
# Sourced by layout/build.tcl with CELL set; the schematic netlist/KIT/CELL.spice holds every size.

set circuit [netlist::read [file join $root netlist [kit::name] $cell.spice] $cell]
set devices {}
dict for {name instance} [dict get $circuit instances] {
    if {[dict get $instance class] eq "mos"} {
        lappend devices [netlist::mos $circuit $name]
    }
}

set core [mirror_array $devices]
set ring [guard_ring [dict get [lindex $devices 0] type] [dict get $core box]]

# ports
set labels [dict get $core labels]
dict set labels [dict get [lindex $devices 0] b] [dict get $ring metal left]
foreach port [dict get $circuit ports] {
    if {![dict exists $labels $port]} {
        error "$cell: port $port of the schematic has no net in the layout"
    }
    route::label $port m1 [dict get $labels $port]
}

# Magic batch driver: draws CELL of KIT by SCRIPT and writes OUT.mag and OUT.gds, with OUT ending in CELL.
# Any Tcl error ends Magic with exit status 1, so make sees a failed layout.

set root [file dirname [file dirname [file normalize [info script]]]]
set label [expr {[info exists env(HOWLGEN_CELL)] ? $env(HOWLGEN_CELL) : "build"}]
if {[catch {
    foreach name {KIT CELL SCRIPT OUT} {
        if {![info exists env(HOWLGEN_$name)]} {
            error "HOWLGEN_$name is not set"
        }
    }
    set cell $env(HOWLGEN_CELL)
    set out [file normalize $env(HOWLGEN_OUT)]
    if {[file tail $out] ne $cell} {
        error "output $out is not named after cell $cell"
    }
    # every library file and primitive; each only defines procedures, so the order does not matter
    foreach file [lsort [concat [glob [file join $root layout lib *.tcl]] [glob [file join $root layout prim *.tcl]]]] {
        source $file
    }
    kit::load $env(HOWLGEN_KIT)
    if {[tech name] ne [kit::get tech]} {
        error "Magic runs tech [tech name], kit [kit::name] needs [kit::get tech]"
    }
    drc off
    load $cell -silent
    source [file join $root $env(HOWLGEN_SCRIPT)]
    select top cell
    # Magic's save renames the cell after its file, so write from the output folder
    file mkdir [file dirname $out]
    cd [file dirname $out]
    save [file tail $out]
    gds write [file tail $out].gds
} message]} {
    puts stderr "howlgen: $label: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt

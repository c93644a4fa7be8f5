package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root geral]
package require geral
source [file join $root tests lib project.tcl]

set build [file join $root build]

# The .mag is written with magscale 1 2 (5 nm units). Sums x1 + x2 stand in
# for the centres, which keeps them whole.
proc layout_columns {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set scale {}
    set layer {}
    set centres {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale "$numerator $denominator"
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        } elseif {$layer in {nmos pmos} && [regexp {^rect (-?\d+) -?\d+ (-?\d+) -?\d+$} $line -> x1 x2]} {
            lappend centres [expr {$x1 + $x2}]
        }
    }
    if {$scale ne "1 2"} {
        error "$path: magscale is '$scale', not 1 2"
    }
    return [llength [lsort -unique -integer $centres]]
}

proc lef_width {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$path: no SIZE"
    }
    return [format %.3f $width]
}

proc planned_sites {name} {
    set description [geral::load_cell $name]
    set candidate [lindex [geral::place::candidates $description] 0]
    return [dict get [geral::place::plan $description $candidate] sites]
}

# EACH LISTED CELL
# These read build/ and fail when `make all` has not been run.
test cells-0.1 {the Makefile lists cells that have descriptions} -body {
    expr {[llength [listed_cells $root]] > 0}
} -result 1

set index 0
foreach name [listed_cells $root] {
    incr index
    test cells-1.$index "$name has the gate columns that the placer predicts" -body {
        set predicted [geral::place::column_count [geral::load_cell $name]]
        set drawn [layout_columns [file join $build mag $name.mag]]
        expr {$drawn == $predicted ? "equal" : "placer $predicted, layout $drawn"}
    } -result equal

    test cells-2.$index "$name LEF width is the planned site count" -body {
        set planned [format %.3f [expr {[planned_sites $name] * $geral::tech::site}]]
        set written [lef_width [file join $build lef $name.lef]]
        expr {$written == $planned ? "equal" : "plan $planned um, LEF $written um"}
    } -result equal
}

# SITE BUDGETS
set index 0
foreach {name budget} {geral_latbit_1 12 geral_latrd_1 20} {
    incr index
    test cells-3.$index "$name fits in $budget sites" -body {
        set sites [expr {round([lef_width [file join $build lef $name.lef]] / $geral::tech::site)}]
        expr {$sites <= $budget ? "fits" : "$sites sites"}
    } -result fits
}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed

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

# PIN ACCESS
# Every signal pin holds an mcon-sized square of li1 centred on a crossing
# of the kit's tracks (x = 0.23 + 0.46 k, y = 0.17 + 0.34 k).

proc pin_rects {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set pins [dict create]
    set pin {}
    set layer {}
    foreach line $lines {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
            dict set pins $pin {}
        } elseif {[regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $pin} {
            set pin {}
        } elseif {[regexp {^\s*LAYER\s+(\S+)} $line -> layer]} {
        } elseif {$pin ne {} && $layer eq "li1" && [regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend pins $pin [list $x1 $y1 $x2 $y2]
        }
    }
    return $pins
}

proc holds_crossing {rects} {
    set half 0.085
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set k 0} {0.23 + 0.46 * $k <= $x2} {incr k} {
            set x [expr {0.23 + 0.46 * $k}]
            if {$x - $half < $x1 - 1e-6 || $x + $half > $x2 + 1e-6} continue
            for {set j 0} {0.17 + 0.34 * $j <= $y2} {incr j} {
                set y [expr {0.17 + 0.34 * $j}]
                if {$y - $half >= $y1 - 1e-6 && $y + $half <= $y2 + 1e-6} {
                    return 1
                }
            }
        }
    }
    return 0
}

test cells-4.0 {a pin of one narrow li1 rectangle off the tracks holds no crossing} -body {
    list [holds_crossing {{1.025 0.995 1.195 1.325}}] [holds_crossing {{1.025 0.995 1.235 1.325}}]
} -result {0 1}

set index 0
foreach name [listed_cells $root] {
    set description [geral::load_cell $name]
    foreach pin [dict keys [dict get $description pins]] {
        incr index
        test cells-4.$index "$name pin $pin holds a track crossing" -body {
            set pins [pin_rects [file join $build lef $name.lef]]
            if {![dict exists $pins $pin]} {
                return "no pin"
            }
            expr {[holds_crossing [dict get $pins $pin]] ? "holds" : "misses"}
        } -result holds
    }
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

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
source [file join $here lib ngspice.tcl]
source [file join $here lib project.tcl]

set channel [open [file join $root bench reference_fo4.sp]]
set deck [read $channel]
close $channel

set scratch [scratch_folder]
set runs 0

# The deck reads the process, supply, temperature and pfet length from
# corner.spice, as bench/corner_run.sh writes it
proc fo4_figures {text lp} {
    global scratch runs
    set folder [file join $scratch run[incr runs]]
    file mkdir $folder
    set channel [open [file join $folder corner.spice] w]
    puts $channel ".param vdd=1.8\n.param lp=$lp\n.temp 25"
    puts $channel ".include $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
    close $channel
    return [ngspice_figures [ngspice_run $folder $text]]
}

proc garble {text pattern replacement} {
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "the pattern $pattern is not in the deck exactly once"
    }
    return $text
}

# TYPICAL CORNER
set figures_by_length [dict create]
proc plain_figures {lp} {
    global deck figures_by_length
    if {![dict exists $figures_by_length $lp]} {
        dict set figures_by_length $lp [fo4_figures $deck $lp]
    }
    return [dict get $figures_by_length $lp]
}

test reference_fo4-1.1 {tr_tf is rise_ps over fall_ps, both positive} -body {
    set figures [plain_figures 0.15]
    set rise [ngspice_figure $figures rise_ps]
    set fall [ngspice_figure $figures fall_ps]
    list [expr {$rise > 0 && $fall > 0}] [expr {abs([ngspice_figure $figures tr_tf] - $rise / $fall) < 1e-4}]
} -result {1 1}

test reference_fo4-1.2 {a pfet at L = 0.18 um rises more slowly than one at 0.15 um} -body {
    expr {[ngspice_figure [plain_figures 0.18] rise_ps] > [ngspice_figure [plain_figures 0.15] rise_ps]}
} -result 1

# GARBLED DECKS
test reference_fo4-2.1 {a delay to a node that does not exist is no figure} -body {
    fo4_figures [garble $deck {targ v\(b\) val=\{vdd/2\} rise=1} {targ v(nowhere) val={vdd/2} rise=1}] 0.15
} -returnCodes error -match glob -result {ngspice: *}

test reference_fo4-2.2 {a run that stops before the second edge is no figure} -body {
    fo4_figures [garble $deck {^\.tran 1p 6n$} {.tran 1p 2n}] 0.15
} -returnCodes error -match glob -result {ngspice: *}

test reference_fo4-2.3 {a figure that the deck no longer prints is an error} -body {
    ngspice_figure [fo4_figures [garble $deck {^\.meas tran tr_tf .*$} {}] 0.15] tr_tf
} -returnCodes error -result {no figure tr_tf was printed}

file delete -force $scratch
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
source [file join $here lib ngspice.tcl]
source [file join $here lib project.tcl]
set procedures_only 1
source [file join $root bench reference reference.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

set fo4_deck [read_text [file join $root bench reference fo4.sp]]
set stack_deck [read_text [file join $root bench reference stack.sp]]

# corner_run.sh keeps the folder of a failed run under TMPDIR, so failed
# runs land in the scratch folder and go with it
set scratch [scratch_folder]
set env(TMPDIR) $scratch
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

# Replaces exactly one match, so that a test never runs an unchanged deck
proc garble {text pattern replacement} {
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "the pattern $pattern is not in the deck exactly once"
    }
    return $text
}

# FO4 AT THE TYPICAL CORNER
set figures_by_length [dict create]
proc plain_figures {lp} {
    global fo4_deck figures_by_length
    if {![dict exists $figures_by_length $lp]} {
        dict set figures_by_length $lp [fo4_figures $fo4_deck $lp]
    }
    return [dict get $figures_by_length $lp]
}

test reference-1.1 {tr_tf is rise_ps over fall_ps, both positive} -body {
    set figures [plain_figures 0.15]
    set rise [ngspice_figure $figures rise_ps]
    set fall [ngspice_figure $figures fall_ps]
    list [expr {$rise > 0 && $fall > 0}] [expr {abs([ngspice_figure $figures tr_tf] - $rise / $fall) < 1e-4}]
} -result {1 1}

test reference-1.2 {a pfet at L = 0.18 um rises more slowly than one at 0.15 um} -body {
    expr {[ngspice_figure [plain_figures 0.18] rise_ps] > [ngspice_figure [plain_figures 0.15] rise_ps]}
} -result 1

# GARBLED FO4 DECKS
test reference-2.1 {a delay to a node that does not exist is no figure} -body {
    fo4_figures [garble $fo4_deck {targ v\(b\) val=\{vdd/2\} rise=1} {targ v(nowhere) val={vdd/2} rise=1}] 0.15
} -returnCodes error -match glob -result {ngspice: *}

test reference-2.2 {a run that stops before the second edge is no figure} -body {
    fo4_figures [garble $fo4_deck {^\.tran 1p 6n$} {.tran 1p 2n}] 0.15
} -returnCodes error -match glob -result {ngspice: *}

test reference-2.3 {a figure that the deck no longer prints is an error} -body {
    ngspice_figure [fo4_figures [garble $fo4_deck {^\.meas tran tr_tf .*$} {}] 0.15] tr_tf
} -returnCodes error -result {no figure tr_tf was printed}

# FIGURE LINES
test reference-3.1 {figure lines are read by name} -body {
    set figures [reference::figures "rise_ps = 7.58953e+01\nTR_TF = 0.956\nStack = 0\n"]
    list [reference::figure $figures rise_ps] [reference::figure $figures tr_tf]
} -result {75.8953 0.956}

test reference-3.2 {a figure with two decimal points is garbled} -body {
    reference::figures "rise_ps = 75.9\ntr_tf = 0.95.6"
} -returnCodes error -result {garbled figure line: tr_tf = 0.95.6}

test reference-3.3 {a figure that is not a number is garbled} -body {
    reference::figures "tr_tf = nan"
} -returnCodes error -result {garbled figure line: tr_tf = nan}

test reference-3.4 {a line without its equals sign is garbled} -body {
    reference::figures "tr_tf 0.956"
} -returnCodes error -result {garbled figure line: tr_tf 0.956}

test reference-3.5 {a figure printed twice is an error} -body {
    reference::figures "tr_tf = 0.956\ntr_tf = 0.957"
} -returnCodes error -result {figure tr_tf printed twice}

test reference-3.6 {a figure that was not printed is an error} -body {
    reference::figure [reference::figures ""] factor
} -returnCodes error -result {no figure factor was printed}

# BISECTION
# A straight delay ratio that crosses 1 at the given width multiple. The
# slope of 1/64 keeps every value in the tests exact.
proc straight {answer scale} {
    expr {1.0 + ($answer - $scale) / 64.0}
}

proc rising {answer scale} {
    expr {1.0 - ($answer - $scale) / 64.0}
}

proc stepped {scale} {
    expr {$scale < 2.0 ? 1.05 : 0.95}
}

test reference-4.1 {bisection finds the width multiple} -body {
    expr {abs([reference::bisect {straight 2.3} 1.0 4.0 14 0.001] - 2.3) < 1e-3}
} -result 1

test reference-4.2 {an answer just past the top of the bracket fails} -body {
    reference::bisect [list straight [expr {4.0 + 1.0 / 64}]] 1.0 4.0 14 0.001
} -returnCodes error -match glob -result {the bracket 1.0 to 4.0 does not hold the answer *}

test reference-4.3 {an answer just inside the top of the bracket is found} -body {
    expr {abs([reference::bisect [list straight [expr {4.0 - 1.0 / 64}]] 1.0 4.0 14 0.001] - (4.0 - 1.0 / 64)) < 1e-3}
} -result 1

test reference-4.4 {an answer just below the bottom of the bracket fails} -body {
    reference::bisect [list straight [expr {1.0 - 1.0 / 64}]] 1.0 4.0 14 0.001
} -returnCodes error -match glob -result {the bracket 1.0 to 4.0 does not hold the answer *}

test reference-4.5 {a delay that grows with width fails the bracket} -body {
    reference::bisect {rising 2.3} 1.0 4.0 14 0.001
} -returnCodes error -match glob -result {the bracket 1.0 to 4.0 does not hold the answer *}

# One step from 1 to 3 leaves the bracket 2 to 3. With the answer at 2.25
# the top end misses by 0.75/64 = 0.01171875, and at 2.75 the bottom end
# does.
test reference-4.6 {a bisection whose top end misses just past the tolerance fails} -body {
    reference::bisect {straight 2.25} 1.0 3.0 1 0.0117
} -returnCodes error -result {no convergence in a count of 1: 2.0 to 3.0 still misses by 0.0117}

test reference-4.7 {a bisection whose bottom end misses just past the tolerance fails} -body {
    reference::bisect {straight 2.75} 1.0 3.0 1 0.0117
} -returnCodes error -result {no convergence in a count of 1: 2.0 to 3.0 still misses by 0.0117}

test reference-4.8 {a bisection just within the tolerance gives the middle of its bracket} -body {
    list [reference::bisect {straight 2.25} 1.0 3.0 1 0.0118] [reference::bisect {straight 2.75} 1.0 3.0 1 0.0118]
} -result {2.5 2.5}

test reference-4.9 {a delay that jumps across the answer never converges} -body {
    reference::bisect stepped 1.0 4.0 14 0.001
} -returnCodes error -match glob -result {no convergence in a count of 14: *}

test reference-4.10 {the worst miss is the larger, in either order} -body {
    list [reference::worst_miss 1.25 0.5] [reference::worst_miss 1.5 0.75]
} -result {0.5 0.5}

# JOBS AND OUTPUT
# Stand-ins for the corner and stack jobs, which print fixed figures
proc fake_jobs {{changes {}}} {
    set jobs [dict create]
    foreach corner $reference::corners {
        dict set jobs $corner [list sh -c {printf 'rise_ps = 75.9\nfall_ps = 79.4\ntr_tf = 0.956\n'}]
    }
    foreach {name value} {n2 1.8694 n3 2.9716 p2 2.7834 p3 4.8186} {
        dict set jobs $name [list sh -c "echo factor = $value"]
    }
    return [dict merge $jobs $changes]
}

proc main_with {arguments jobs} {
    set saved $reference::factor_file
    set reference::factor_file [file join $::scratch stack_factors.tcl]
    try {
        reference::main $arguments $jobs
    } finally {
        set reference::factor_file $saved
    }
}

test reference-5.1 {jobs run side by side and each gives its own output} -body {
    reference::gather [dict create first {sh -c {echo a = 1}} second {sh -c {echo b = 2}}] 2
} -result "first {a = 1\n} second {b = 2\n}"

test reference-5.2 {a job that exits with an error fails and is named} -body {
    reference::gather [dict create good {sh -c {echo a = 1}} bad {sh -c {echo broken; exit 3}}] 2
} -returnCodes error -result {job bad failed: broken}

test reference-5.3 {the bench prints its table and writes the factors} -body {
    file delete [file join $scratch stack_factors.tcl]
    main_with --write [fake_jobs]
    read_text [file join $scratch stack_factors.tcl]
} -output "# reference inverter, FO4 chain, pfet L = 0.15 um
rise_ps_tt_025C_1v80 = 75.90
fall_ps_tt_025C_1v80 = 79.40
tr_tf_tt_025C_1v80 = 0.956
rise_ps_ss_100C_1v60 = 75.90
fall_ps_ss_100C_1v60 = 79.40
tr_tf_ss_100C_1v60 = 0.956
rise_ps_ff_n40C_1v95 = 75.90
fall_ps_ff_n40C_1v95 = 79.40
tr_tf_ff_n40C_1v95 = 0.956
# series factor at tt_025C_1v80, every input of the stack switching at once,
# against the W/N of the lecture (a factor of N)
factor_n2 = 1.869 (W/N 2)
factor_n3 = 2.972 (W/N 3)
factor_p2 = 2.783 (W/N 2)
factor_p3 = 4.819 (W/N 3)
# wrote stack_factors.tcl
" -result "# Generated by bench/reference/reference.sh at tt_025C_1v80; do not edit
namespace eval geral::sizing {
    variable measured_factor {n {1 1 2 1.869 3 2.972} p {1 1 2 2.783 3 4.819}}
}
"

test reference-5.4 {a garbled figure line prints no figure and writes nothing} -body {
    file delete [file join $scratch stack_factors.tcl]
    set jobs [fake_jobs [dict create ss_100C_1v60 {sh -c {printf 'rise_ps = 109.5\nfall_ps = 123.5\ntr_tf = 0..886\n'}}]]
    list [catch {main_with --write $jobs} message] $message [file exists [file join $scratch stack_factors.tcl]]
} -output {} -result {1 {garbled figure line: tr_tf = 0..886} 0}

test reference-5.5 {a stack job without its factor prints no figure} -body {
    main_with {} [fake_jobs [dict create p3 {sh -c {echo stack = 0}}]]
} -output {} -returnCodes error -result {no figure factor was printed}

test reference-5.6 {a factor outside its bracket prints no figure} -body {
    main_with {} [fake_jobs [dict create n2 {sh -c {echo factor = 4.5}}]]
} -output {} -returnCodes error -result {factor_n2 lies outside its bracket: 4.5}

test reference-5.7 {an unknown option is refused} -body {
    main_with --rewrite [fake_jobs]
} -output {} -returnCodes error -result {usage: bench/reference/reference.sh ?--write?}

# STACK DECK
test reference-6.1 {a stack delay to a node that does not exist is no figure} -body {
    set path [file join $scratch stack_nowhere.sp]
    write_text $path [garble $stack_deck {targ v\(y\) val=\{vdd/2\} fall=2} {targ v(nowhere) val={vdd/2} fall=2}]
    reference::simulate $path tt_025C_1v80 {n_count=2 n_scale=2}
} -returnCodes error -match glob -result {ngspice failed on *}

test reference-6.2 {an unknown stack kind is an error} -body {
    reference::delay_ratio q 2 2
} -returnCodes error -result {unknown stack kind q}

# COMMITTED FACTORS
set factor_path [file join $root geral stack_factors.tcl]
proc committed_factors {} {
    set child [interp create -safe]
    try {
        $child invokehidden source $::factor_path
        return [$child eval {set geral::sizing::measured_factor}]
    } finally {
        interp delete $child
    }
}

test reference-7.1 {the committed file has the generated form} -body {
    set factors [committed_factors]
    set results [dict create]
    foreach kind {n p} {
        foreach count {2 3} {
            dict set results factor_$kind$count [dict get $factors $kind $count]
        }
    }
    expr {[read_text $factor_path] eq "[reference::factor_text $results]\n"}
} -result 1

test reference-7.2 {every committed factor lies within its bracket and a unit stack is 1} -body {
    set factors [committed_factors]
    set outside {}
    foreach kind {n p} {
        foreach count {2 3} {
            set value [dict get $factors $kind $count]
            if {$value <= 1.0 || $value >= 2.0 * $count} {
                lappend outside $kind$count $value
            }
        }
    }
    list $outside [dict get $factors n 1] [dict get $factors p 1]
} -result {{} 1 1}

test reference-7.3 {the bench's own deck at the committed p3 factor meets the reference} -body {
    set ratio [reference::delay_ratio p 3 [dict get [committed_factors] p 3]]
    expr {abs($ratio - 1.0) < 0.002 ? "match" : "ratio $ratio"}
} -result match

# A deck of its own, built without the bench's .if selection, with every
# stack at its committed factor beside the reference inverter. A width off
# by a factor of 2 would miss by far more than 2%.
proc finger {name drain gate source kind width} {
    if {$kind eq "n"} {
        set body 0
        set model sky130_fd_pr__nfet_01v8
        set length 0.18
    } else {
        set body vdd
        set model sky130_fd_pr__pfet_01v8
        set length 0.15
    }
    set area [expr {$width * 0.29}]
    set perimeter [expr {2 * ($width + 0.29)}]
    return "x$name $drain $gate $source $body $model w=$width l=$length ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc check_gate {name n_count n_width p_count p_width} {
    set lines {}
    foreach {kind count width rail} [list n $n_count $n_width 0 p $p_count $p_width vdd] {
        set node $name
        for {set index 1} {$index <= $count} {incr index} {
            set next [expr {$index == $count ? $rail : "${name}_$kind$index"}]
            lappend lines [finger ${name}_$kind$index $node in $next $kind $width]
            set node $next
        }
    }
    for {set index 1} {$index <= 4} {incr index} {
        lappend lines [finger ${name}_load_n$index ${name}_out $name 0 n 0.42]
        lappend lines [finger ${name}_load_p$index ${name}_out $name vdd p 0.86]
    }
    return $lines
}

test reference-7.4 {every stack at its committed factor matches the reference within 2%} -body {
    set factors [committed_factors]
    set deck [list "reference check: stacks at their measured factors" [ngspice_models tt] \
        ".temp 25" "vsupply vdd 0 1.8" "vin in 0 pulse(0 1.8 0.1n [expr {0.1e-9 / 0.6}] [expr {0.1e-9 / 0.6}] 1n 2.2n)"]
    lappend deck {*}[check_gate reference 1 0.42 1 0.86]
    lappend deck ".meas tran reference_fall trig v(in) val=0.9 rise=2 targ v(reference) val=0.9 fall=2"
    lappend deck ".meas tran reference_rise trig v(in) val=0.9 fall=1 targ v(reference) val=0.9 rise=1"
    foreach count {2 3} {
        set scale [dict get $factors n $count]
        lappend deck {*}[check_gate n$count $count [expr {0.42 * $scale}] 1 0.86]
        lappend deck ".meas tran n$count trig v(in) val=0.9 rise=2 targ v(n$count) val=0.9 fall=2"
        set scale [dict get $factors p $count]
        lappend deck {*}[check_gate p$count 1 0.42 $count [expr {0.86 * $scale}]]
        lappend deck ".meas tran p$count trig v(in) val=0.9 fall=1 targ v(p$count) val=0.9 rise=1"
    }
    lappend deck ".tran 1p 3.4n" ".end"

    set folder [file join $scratch check]
    file mkdir $folder
    set figures [ngspice_figures [ngspice_run $folder [join $deck \n]]]
    set misses {}
    foreach name {n2 n3 p2 p3} {
        set edge [expr {[string index $name 0] eq "n" ? "reference_fall" : "reference_rise"}]
        set ratio [expr {[ngspice_figure $figures $name] / [ngspice_figure $figures $edge]}]
        if {abs($ratio - 1.0) > 0.02} {
            lappend misses $name $ratio
        }
    }
    set misses
} -result {}

file delete -force $scratch
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed

namespace eval reference {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable corners {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}
    variable typical tt_025C_1v80
    variable stacks {n 2 n 3 p 2 p 3}
    variable iterations 14
    variable tolerance 0.001          ;# largest delay mismatch at the end, as a fraction
    variable factor_file [file join $root geral stack_factors.tcl]
}

# FIGURES
# Every line of a run's output must be "name = number", so that a garbled
# line stops the bench instead of dropping out of the table.
proc reference::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc reference::figures {text} {
    set figures [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^([A-Za-z_]\w*) = (\S+)$} $line -> name value] || ![is_number $value]} {
            error "garbled figure line: $line"
        }
        set name [string tolower $name]
        if {[dict exists $figures $name]} {
            error "figure $name printed twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

proc reference::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name was printed"
    }
    return [dict get $figures $name]
}

# SIMULATION
# corner_run.sh writes its reason to stderr, which exec turns into the error.
proc reference::simulate {deck corner settings} {
    variable root
    return [figures [exec [file join $root bench corner_run.sh] $deck $corner {*}$settings]]
}

# Delay of the stack over that of the reference inverter, at the typical
# corner, on the edge that the stack drives
proc reference::delay_ratio {kind count scale} {
    variable here
    variable typical
    switch -- $kind {
        n {set edge fall_ratio}
        p {set edge rise_ratio}
        default {error "unknown stack kind $kind"}
    }
    set settings [list ${kind}_count=$count ${kind}_scale=$scale]
    return [figure [simulate [file join $here stack.sp] $typical $settings] $edge]
}

# BISECTION
proc reference::worst_miss {low_ratio high_ratio} {
    return [expr {max(abs($low_ratio - 1.0), abs($high_ratio - 1.0))}]
}

# The command takes a width multiple and returns a delay ratio that falls
# as the width grows.
proc reference::bisect {command low high iterations tolerance} {
    set low_ratio [{*}$command $low]
    set high_ratio [{*}$command $high]
    if {!($low_ratio >= 1.0 && $high_ratio <= 1.0)} {
        error "the bracket $low to $high does not hold the answer (delay ratios $low_ratio and $high_ratio)"
    }

    for {set step 0} {$step < $iterations} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set ratio [{*}$command $middle]
        if {$ratio > 1.0} {
            set low $middle
            set low_ratio $ratio
        } else {
            set high $middle
            set high_ratio $ratio
        }
    }

    set miss [worst_miss $low_ratio $high_ratio]
    if {$miss > $tolerance} {
        error "no convergence in a count of $iterations: $low to $high still misses by [format %.4f $miss]"
    }
    return [expr {($low + $high) / 2.0}]
}

# The bracket runs to 2N rather than N + 1 because the p stacks need more
# than N + 1 at the typical corner.
proc reference::factor {kind count} {
    variable iterations
    variable tolerance
    set command [list [namespace current]::delay_ratio $kind $count]
    return [bisect $command 1.0 [expr {2.0 * $count}] $iterations $tolerance]
}

# JOBS
proc reference::jobs {} {
    variable here
    variable root
    variable corners
    variable stacks
    set jobs [dict create]
    foreach corner $corners {
        dict set jobs $corner [list [file join $root bench corner_run.sh] [file join $here fo4.sp] $corner lp=0.15]
    }
    foreach {kind count} $stacks {
        dict set jobs $kind$count [list [info nameofexecutable] [file join $here reference.tcl] --factor $kind $count]
    }
    return $jobs
}

proc reference::collect {name channel} {
    variable buffers
    variable finished
    variable running
    append buffers($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    dict set finished $name [list $status $buffers($name)]
    incr running -1
}

# Runs every job, at most one for each core at a time, and returns the
# output of each. A job's stderr is part of its output.
proc reference::gather {jobs {workers 0}} {
    variable buffers
    variable finished
    variable running
    if {$workers < 1} {
        set workers [exec nproc]
    }
    array unset buffers
    set finished [dict create]
    set running 0
    set waiting [dict keys $jobs]

    while {[llength $waiting] > 0 || $running > 0} {
        while {$running < $workers && [llength $waiting] > 0} {
            set waiting [lassign $waiting name]
            set buffers($name) ""
            set channel [open |[concat [dict get $jobs $name] {2>@1}] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list [namespace current]::collect $name $channel]
            incr running
        }
        vwait [namespace current]::running
    }

    set outputs [dict create]
    foreach name [dict keys $jobs] {
        lassign [dict get $finished $name] status output
        if {$status != 0} {
            error "job $name failed: [string trim $output]"
        }
        dict set outputs $name $output
    }
    return $outputs
}

# RESULTS
proc reference::results {outputs} {
    variable corners
    variable stacks
    set results [dict create]
    foreach corner $corners {
        set figures [figures [dict get $outputs $corner]]
        foreach name {rise_ps fall_ps tr_tf} {
            set value [figure $figures $name]
            if {$value <= 0} {
                error "$name at $corner is not positive: $value"
            }
            dict set results ${name}_$corner $value
        }
    }
    foreach {kind count} $stacks {
        set value [figure [figures [dict get $outputs $kind$count]] factor]
        if {$value < 1.0 || $value > 2.0 * $count} {
            error "factor_$kind$count lies outside its bracket: $value"
        }
        dict set results factor_$kind$count $value
    }
    return $results
}

proc reference::table {results} {
    variable corners
    variable typical
    variable stacks
    set lines [list "# reference inverter, FO4 chain, pfet L = 0.15 um"]
    foreach corner $corners {
        lappend lines [format "rise_ps_%s = %.2f" $corner [dict get $results rise_ps_$corner]]
        lappend lines [format "fall_ps_%s = %.2f" $corner [dict get $results fall_ps_$corner]]
        lappend lines [format "tr_tf_%s = %.3f" $corner [dict get $results tr_tf_$corner]]
    }
    lappend lines "# series factor at $typical, every input of the stack switching at once,"
    lappend lines "# against the W/N of the lecture (a factor of N)"
    foreach {kind count} $stacks {
        lappend lines [format "factor_%s%d = %.3f (W/N %d)" $kind $count [dict get $results factor_$kind$count] $count]
    }
    return [join $lines \n]
}

proc reference::factor_text {results} {
    variable typical
    foreach kind {n p} {
        set pairs($kind) [list 1 1]
        foreach count {2 3} {
            lappend pairs($kind) $count [format %.3f [dict get $results factor_$kind$count]]
        }
    }
    return [join [list \
        "# Generated by bench/reference/reference.sh at $typical; do not edit" \
        "namespace eval geral::sizing \{" \
        "    variable measured_factor \{n \{$pairs(n)\} p \{$pairs(p)\}\}" \
        "\}"] \n]
}

# MAIN
# Nothing is printed or written until every job has given its figures.
proc reference::main {arguments {jobs {}}} {
    variable factor_file
    switch -- $arguments {
        {} {set write 0}
        --write {set write 1}
        default {error "usage: bench/reference/reference.sh ?--write?"}
    }
    if {[dict size $jobs] == 0} {
        set jobs [jobs]
    }

    set results [results [gather $jobs]]
    set table [table $results]
    set text [factor_text $results]
    puts $table

    if {$write} {
        set partial $factor_file.partial
        set channel [open $partial w]
        puts $channel $text
        close $channel
        file rename -force $partial $factor_file
        puts "# wrote [file tail $factor_file]"
    }
}

# A test sets ::procedures_only before it sources this file
if {![info exists ::procedures_only]} {
    if {[lindex $argv 0] eq "--factor"} {
        set status [catch {
            lassign $argv - kind count
            puts [format "factor = %.6f" [reference::factor $kind $count]]
        } message]
    } else {
        set status [catch {reference::main $argv} message]
    }
    if {$status} {
        puts stderr "reference: $message"
        exit 1
    }
}

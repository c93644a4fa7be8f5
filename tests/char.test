package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
source [file join $here lib ngspice.tcl]
source [file join $here lib project.tcl]
set procedures_only 1
source [file join $root char liberty.tcl]
source [file join $root char liberty_reader.tcl]

set extracted [file join $root build extracted]
set typical [char::corner tt_025C_1v80]
set vdd [dict get $typical vdd]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Every run has its own folder under one scratch folder, which is removed
# when the file ends
set scratch [scratch_folder]
set runs 0

proc run_folder {} {
    global scratch runs
    set folder [file join $scratch run[incr runs]]
    file mkdir $folder
    return $folder
}

proc description {cell} {
    global root
    return [balance::load_description $cell [file join $root cells $cell.tcl]]
}

# A script of the project as its own process; returns the exit code and
# everything it printed
proc run_script {script arguments} {
    set status [catch {exec tclsh $script {*}$arguments 2>@1} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# BACKGROUND RUNS
# Every simulation that the cases read is started here, each as a tclsh
# of its own, so that they share the cores. A case waits only for the runs
# that it reads, and a failed run fails every case that reads it.
set job_script [file join $scratch job.tcl]
write_text $job_script {
    set arguments [lassign $argv root folder kind cell slew_index load_index whole]
    set procedures_only 1
    source [file join $root char characterise.tcl]
    foreach {name value} $arguments {
        set char::$name $value
    }
    set model [balance::load_description $cell [file join $root cells $cell.tcl]]
    set netlist [file join $root build extracted $cell.spice]
    set corner [char::corner tt_025C_1v80]
    if {[catch {
        if {$kind eq "static"} {
            set result [char::run_static $model $netlist $corner $folder]
        } else {
            set result [char::run_arcs $model $netlist $corner $slew_index $folder [list $load_index] $whole]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    set channel [open [file join $folder result.tcl] w]
    puts $channel $result
    close $channel
}

set jobs [dict create]
set finished [dict create]

proc start {name kind cell {whole 0} args} {
    global jobs job_script root
    set folder [run_folder]
    set command [list tclsh $job_script $root $folder $kind $cell 0 0 $whole {*}$args]
    dict set jobs $name [list [open |[concat $command {2>@1}] r] $folder]
}

proc job_folder {name} {
    global jobs
    return [lindex [dict get $jobs $name] 1]
}

proc job_result {name} {
    global jobs finished
    if {![dict exists $finished $name]} {
        lassign [dict get $jobs $name] channel folder
        set output [read $channel]
        if {[catch {close $channel}]} {
            dict set finished $name [list 1 "the run $name failed: [string trim $output]"]
        } else {
            dict set finished $name [list 0 [string trim [read_text [file join $folder result.tcl]]]]
        }
    }
    lassign [dict get $finished $name] failed value
    if {$failed} {
        error $value
    }
    return $value
}

set cells {geral_rdrv_4 geral_latbit_1 geral_latrd_1 geral_camx_1}

# Slowest first. Every arc run is at slew 0 and load 0, where edges are
# fastest.
foreach cell {geral_camx_1 geral_latrd_1} {
    start $cell.fine arcs $cell 0 step 1e-12 step_slope 0
}
start geral_rdrv_4.whole arcs geral_rdrv_4 1
foreach cell {geral_camx_1 geral_latrd_1 geral_rdrv_4 geral_latbit_1} {
    start $cell arcs $cell
}
foreach cell {geral_rdrv_4 geral_latbit_1} {
    start $cell.fine arcs $cell 0 step 1e-12 step_slope 0
}
start geral_rdrv_4.static static geral_rdrv_4

# PRODUCT COPIES
# The characteriser and what it reads, copied with the extracted netlists
# of the cells named, so that main can run in a tree of our own
proc product_copy {netlists} {
    global root extracted
    set copy [run_folder]
    foreach folder {char bench geral cells signoff} {
        file copy [file join $root $folder] $copy
    }
    file mkdir [file join $copy build extracted]
    foreach cell $netlists {
        file copy [file join $extracted $cell.spice] [file join $copy build extracted]
    }
    return $copy
}

proc characterise {copy arguments} {
    return [run_script [file join $copy char characterise.tcl] $arguments]
}

# GRID LIMITS
test char-1.1 {a slew index one past the grid is refused} -body {
    char::slew 7
} -returnCodes error -result {slew index '7' is outside the grid of 7}

test char-1.2 {a slew index below the grid is refused} -body {
    char::slew -1
} -returnCodes error -result {slew index '-1' is outside the grid of 7}

test char-1.3 {a load index one past the grid is refused} -body {
    char::load 7 4
} -returnCodes error -result {load index '7' is outside the grid of 7}

test char-1.4 {a load index below the grid is refused} -body {
    char::load -1 4
} -returnCodes error -result {load index '-1' is outside the grid of 7}

test char-1.5 {the last index of each grid is the last value, in s and F} -body {
    list [format %.6g [char::slew 6]] [format %.6g [char::load 6 4]]
} -result {1.5e-09 3.2e-13}

test char-1.6 {a job one slew past the grid exits 1 and writes no result} -body {
    set copy [product_copy geral_latbit_1]
    set output [file join $copy out.tcl]
    lassign [characterise $copy [list geral_latbit_1 tt_025C_1v80 7 $output]] code text
    list $code $text [file exists $output]
} -result {1 {char: slew index '7' is outside the grid of 7} 0}

# SLOWEST SIDE STATE
test char-2.1 {the slowest of two values is the larger, in either order} -body {
    list [char::slowest {1.2e-10 3.4e-10}] [char::slowest {3.4e-10 1.2e-10}]
} -result {3.4e-10 3.4e-10}

test char-2.2 {there is no slowest of nothing} -body {
    char::slowest {}
} -returnCodes error -result {no value to pick the slowest of}

# Two records of one edge at every point of the grid, with the values
# given in that order, and a record of the other edge whose value must
# never be picked
proc grid_records {first second} {
    set records {}
    foreach slew_index [geral::network::indices 7] {
        foreach load_index [geral::network::indices 7] {
            foreach value [list $first $second] {
                lappend records [dict create slew $slew_index load $load_index edge rise \
                    delay $value transition $value energy $value]
            }
            lappend records [dict create slew $slew_index load $load_index edge fall \
                delay 9.0 transition 9.0 energy 9.0]
        }
    }
    return $records
}

proc table_values {records quantity how} {
    return [lsort -unique [concat {*}[char::table $records rise $quantity $how]]]
}

test char-2.3 {delay and slew tables take the larger side state, in either order} -body {
    lmap order {{1.0 2.0} {2.0 1.0}} {
        set records [grid_records {*}$order]
        list [table_values $records delay slowest] [table_values $records transition slowest]
    }
} -result {{2.0 2.0} {2.0 2.0}}

test char-2.4 {energy tables take the mean of the side states} -body {
    lmap order {{1.0 2.0} {2.0 1.0}} {
        table_values [grid_records {*}$order] energy mean
    }
} -result {1.5 1.5}

test char-2.5 {a point without a record stops the table} -body {
    set records [lmap record [grid_records 1.0 2.0] {
        expr {[dict get $record slew] == 3 && [dict get $record load] == 4 ? [continue] : $record}
    }]
    char::table $records rise delay slowest
} -returnCodes error -result {no rise delay at slew 3 and load 4}

test char-2.6 {a point with only the other edge stops the table} -body {
    set records [lmap record [grid_records 1.0 2.0] {
        expr {[dict get $record slew] == 6 && [dict get $record load] == 0 && [dict get $record edge] eq "rise"
            ? [continue] : $record}
    }]
    char::table $records rise transition slowest
} -returnCodes error -result {no rise transition at slew 6 and load 0}

# Records of one input, each {start edge}
proc senses {pairs} {
    return [char::sense [lmap pair $pairs {dict create start [lindex $pair 0] edge [lindex $pair 1]}]]
}

test char-2.7 {an output that follows its input is positive unate} -body {
    list [senses {{0 rise} {1 fall}}] [senses {{0 rise}}] [senses {{1 fall} {1 fall}}]
} -result {positive_unate positive_unate positive_unate}

test char-2.8 {an output that opposes its input is negative unate} -body {
    list [senses {{0 fall} {1 rise}}] [senses {{1 rise}}]
} -result {negative_unate negative_unate}

test char-2.9 {an output that does both is not unate} -body {
    list [senses {{0 rise} {0 fall}}] [senses {{0 rise} {1 rise}}] [senses {{0 fall} {1 rise} {1 fall}}]
} -result {non_unate non_unate non_unate}

# Records of geral_camx_1, whose inputs are D, WE/WEB and SL/SLB, each
# {input start vector m edge}. With WE high, D reaches MATCH as Q, which
# is unate for each level of SL. SL reaches MATCH unate for each level of
# the stored Q, which D does not give while WE is low.
proc camx_records {entries} {
    set records {}
    foreach entry $entries {
        lassign $entry input start vector m edge
        lappend records [dict create input $input output MATCH edge $edge start $start vector $vector \
            state [dict create m $m] disable 0]
    }
    return $records
}

proc arc_summary {model records} {
    return [lmap arc [char::arcs $model $records] {
        list [dict get $arc input] [dict get $arc when] [dict get $arc sense] [llength [dict get $arc records]]
    }]
}

test char-2.10 {a non-unate arc is split by the side input that makes both halves unate} -body {
    arc_summary [description geral_camx_1] [camx_records {
        {D 0 {0 1 0} 1 fall}
        {D 0 {0 1 1} 1 rise}
        {D 1 {1 1 0} 0 rise}
        {D 1 {1 1 1} 0 fall}
    }]
} -result {{D SL positive_unate 2} {D !SL negative_unate 2}}

test char-2.11 {a non-unate arc that no side input splits is split by the stored value} -body {
    arc_summary [description geral_camx_1] [camx_records {
        {SL 0 {0 0 0} 1 fall}
        {SL 0 {1 0 0} 0 rise}
        {SL 0 {1 0 0} 1 fall}
        {SL 0 {0 0 0} 0 rise}
        {SL 1 {0 0 1} 1 rise}
        {SL 1 {1 0 1} 0 fall}
        {SL 1 {1 0 1} 1 rise}
        {SL 1 {0 0 1} 0 fall}
    }]
} -result {{SL IQ positive_unate 4} {SL !IQ negative_unate 4}}

# EQUIVALENT SIDE STATES
proc side_texts {cell} {
    set model [description $cell]
    lmap measurement [char::distinct $model [balance::measurements $model]] {
        string cat [balance::input_name [lindex [dict get $model inputs] [dict get $measurement input]]] \
            " " [dict get $measurement start] " (" [dict get $measurement side] ")"
    }
}

test char-2.12 {geral_camx_1's SL arcs keep one side state for each stored value and edge} -body {
    lsearch -all -inline [side_texts geral_camx_1] SL/SLB*
} -result {{SL/SLB 0 (D 0, WE 0, m 0)} {SL/SLB 0 (D 0, WE 0, m 1)} {SL/SLB 1 (D 0, WE 0, m 0)} {SL/SLB 1 (D 0, WE 0, m 1)}}

test char-2.13 {side states that differ in an input which moves a net stay apart} -body {
    list [llength [side_texts geral_camx_1]] [lsearch -all -inline [side_texts geral_camx_1] WE/WEB*]
} -result {12 {{WE/WEB 0 (D 0, SL 0, m 0)} {WE/WEB 0 (D 0, SL 1, m 0)} {WE/WEB 0 (D 1, SL 0, m 1)} {WE/WEB 0 (D 1, SL 1, m 1)}}}

test char-2.14 {D is idle while the latch is closed, and WE where the latch already holds D} -body {
    set model [description geral_camx_1]
    lmap measurement [balance::measurements $model] {
        expr {[dict get $measurement input] == 2 && [dict get $measurement start] == 0 \
            ? "[dict get $measurement side]: [char::idle_inputs $model $measurement]" : [continue]}
    }
} -result {{D 0, WE 0, m 0: 0} {D 0, WE 0, m 1: 0 1} {D 0, WE 1, m 1: 1} {D 1, WE 0, m 0: 0 1} {D 1, WE 0, m 1: 0} {D 1, WE 1, m 0: 1}}

test char-2.15 {geral_latrd_1 keeps six arcs and two disables} -body {
    set model [description geral_latrd_1]
    set kept [char::distinct $model [balance::measurements $model]]
    list [llength $kept] [llength [char::disables $model $kept]]
} -result {6 2}

# BROKEN INPUT
test char-3.1 {a job whose extracted netlist is missing exits 1 and writes no result} -body {
    set copy [product_copy {}]
    set output [file join $copy out.tcl]
    lassign [characterise $copy [list geral_latbit_1 tt_025C_1v80 0 $output]] code text
    list $code $text [file exists $output]
} -match glob -result {1 {char: no extracted netlist */build/extracted/geral_latbit_1.spice} 0}

test char-3.2 {a netlist without the cell's .subckt stops the run} -body {
    set path [file join [run_folder] renamed.spice]
    set text [read_text [file join $extracted geral_latbit_1.spice]]
    if {[regsub -line {^(\.subckt\s+)geral_latbit_1\M} $text {\1geral_latbit_2} text] != 1} {
        error "the netlist has no .subckt geral_latbit_1 line to rename"
    }
    write_text $path $text
    char::run_arcs [description geral_latbit_1] $path $typical 0 [run_folder] {0}
} -returnCodes error -match glob -result {*/renamed.spice has no .subckt geral_latbit_1}

test char-3.3 {a corner that the limits file does not hold is refused} -body {
    char::corner nokit_corner
} -returnCodes error -result {no corner nokit_corner}

test char-3.4 {a job at such a corner exits 1 and writes no result} -body {
    set copy [product_copy geral_latbit_1]
    set output [file join $copy out.tcl]
    lassign [characterise $copy [list geral_latbit_1 nokit_corner 0 $output]] code text
    list $code $text [file exists $output]
} -result {1 {char: no corner nokit_corner} 0}

# CANNED LOGS
# The arc run of geral_latbit_1 once more, with a stand-in ngspice that
# prints the log of the background run, edited. Each edit must match
# exactly once.
proc edit {text pattern replacement} {
    if {[regsub -line -- $pattern $text $replacement text] != 1} {
        error "the pattern $pattern is not in the log exactly once"
    }
    return $text
}

proc canned_run {edits} {
    global env extracted typical
    job_result geral_latbit_1
    set text [read_text [file join [job_folder geral_latbit_1] ngspice.log]]
    foreach {pattern replacement} $edits {
        set text [edit $text $pattern $replacement]
    }
    set folder [run_folder]
    write_text [file join $folder canned.log] $text
    write_text [file join $folder ngspice] "#!/bin/sh\ncat '[file join $folder canned.log]'\n"
    file attributes [file join $folder ngspice] -permissions 0755

    set saved $env(PATH)
    set env(PATH) $folder:$saved
    set status [catch {char::run_arcs [description geral_latbit_1] [file join $extracted geral_latbit_1.spice] \
        $typical 0 $folder {0}} result]
    set env(PATH) $saved
    if {$status} {
        error $result
    }
    return $result
}

test char-3.5 {the unedited log gives the records of the real run} -body {
    expr {[canned_run {}] eq [job_result geral_latbit_1]}
} -result 1

test char-3.6 {a missing delay measure stops the run} -body {
    canned_run {{^d_0_2_1\s+=.*\n} {}}
} -returnCodes error -result {ngspice printed no d_0_2_1}

test char-3.7 {a missing energy measure stops the run} -body {
    canned_run {{^e_0_1\s+=.*\n} {}}
} -returnCodes error -result {ngspice printed no e_0_1}

test char-3.8 {a measure that ngspice could not take stops the run} -body {
    canned_run [list {^d_0_3_1\s+=.*$} "Error: measure  d_0_3_1  trig(TARG) : out of interval\n\
        meas tran d_0_3_1 trig v(k3_WE) val=0.9 td=5e-10 rise=1 failed!"]
} -returnCodes error -match glob -result {ngspice: Error: measure  d_0_3_1  trig(TARG) : out of interval (see *)}

test char-3.9 {a garbled number stops the run} -body {
    canned_run {{^(t_0_1_1\s+=\s+[0-9.]+)e} {\1xe}}
} -returnCodes error -match glob -result {the measure t_0_1_1 is not a number: *}

test char-3.10 {a log without the done line of its load stops the run} -body {
    canned_run {{^done 0\s*\n} {}}
} -returnCodes error -result {ngspice finished the loads {}, not {0}}

# RESULTS FOR THE LIBERTY WRITER
# The arc records of geral_rdrv_4 at slew 0 and load 0 stand for every
# point of the grid, beside its real static figures, in the result files
# that main writes
proc result_folder {} {
    global scratch
    set folder [file join $scratch results]
    if {[file isdirectory $folder]} {
        return $folder
    }
    set arcs [job_result geral_rdrv_4]
    set static [job_result geral_rdrv_4.static]
    file mkdir $folder
    foreach slew_index [geral::network::indices 7] {
        set records {}
        foreach load_index [geral::network::indices 7] {
            foreach record $arcs {
                lappend records [dict replace $record slew $slew_index load $load_index]
            }
        }
        write_text [file join $folder geral_rdrv_4.$slew_index.tcl] \
            [dict create arcs $records cell geral_rdrv_4 corner tt_025C_1v80 part $slew_index seconds 0]\n
    }
    write_text [file join $folder geral_rdrv_4.static.tcl] \
        [dict merge $static [dict create cell geral_rdrv_4 corner tt_025C_1v80 part static seconds 0]]\n
    return $folder
}

proc results_copy {} {
    set copy [file join [run_folder] results]
    file copy [result_folder] $copy
    return $copy
}

proc write_liberty {folder corner} {
    global root
    set output [file join [file dirname $folder] geral.lib]
    lassign [run_script [file join $root char liberty.tcl] \
        [list $corner $folder [file join $root build lef] $output geral_rdrv_4]] code text
    return [list $code $text [file exists $output] $output]
}

test char-3.11 {the stand-in results give a Liberty file} -body {
    lrange [write_liberty [results_copy] tt_025C_1v80] 0 2
} -result {0 {} 1}

test char-3.12 {a missing result file stops the Liberty writer} -body {
    set folder [results_copy]
    file delete [file join $folder geral_rdrv_4.3.tcl]
    lrange [write_liberty $folder tt_025C_1v80] 0 2
} -match glob -result {1 {liberty: no characterisation result */geral_rdrv_4.3.tcl} 0}

test char-3.13 {a truncated result file stops the Liberty writer} -body {
    set folder [results_copy]
    set path [file join $folder geral_rdrv_4.static.tcl]
    write_text $path [string range [read_text $path] 0 199]
    lrange [write_liberty $folder tt_025C_1v80] 0 2
} -match glob -result {1 {liberty: */geral_rdrv_4.static.tcl is not a characterisation result} 0}

# geral_rdrv_4 has one side state for each edge, so a second record of A
# falling is added beside the first, 10 ps slower, as a cell with two
# side states would have, and the faster one's delay is garbled
test char-3.14 {a garbled delay in a result file stops the Liberty writer} -body {
    set folder [results_copy]
    set path [file join $folder geral_rdrv_4.2.tcl]
    set result [read_text $path]
    set records {}
    foreach record [dict get $result arcs] {
        if {[dict get $record input] eq "A" && [dict get $record edge] eq "fall"} {
            set slower [dict replace $record side "RE 1, Z 1, second" delay [expr {[dict get $record delay] + 10e-12}]]
            dict set record delay 1.0x-12
            lappend records $record $slower
        } else {
            lappend records $record
        }
    }
    write_text $path [dict replace $result arcs $records]\n
    lrange [write_liberty $folder tt_025C_1v80] 0 2
} -match glob -result {1 {liberty: *} 0}

test char-3.15 {a Liberty file for a corner that the limits file does not hold is refused} -body {
    lrange [write_liberty [results_copy] nokit_corner] 0 2
} -result {1 {liberty: no corner nokit_corner} 0}

# MODEL SUBSET
proc largest_difference {first second quantities} {
    if {[llength $first] != [llength $second] || $first eq {}} {
        error "the runs give [llength $first] and [llength $second] records"
    }
    set largest 0.0
    foreach one $first other $second {
        foreach key {input start side edge} {
            if {[dict get $one $key] ne [dict get $other $key]} {
                error "the records differ in $key: [dict get $one $key], [dict get $other $key]"
            }
        }
        foreach quantity $quantities {
            set largest [expr {max($largest, abs([dict get $one $quantity] - [dict get $other $quantity]))}]
        }
    }
    return $largest
}

test char-4.1 {geral_rdrv_4's delays and slews with the model subset are those of the whole library within 0.1 ps} -body {
    set difference [largest_difference [job_result geral_rdrv_4] [job_result geral_rdrv_4.whole] {delay transition}]
    puts [format "geral_rdrv_4 at tt, slew 0, load 0: subset against whole library, largest difference %.4f ps" \
        [expr {$difference * 1e12}]]
    expr {$difference <= 0.1e-12}
} -result 1

# TRANSIENT STEP
foreach cell $cells number {1 2 3 4} {
    test char-5.$number "$cell's delays with the characteriser's step are within 0.5 ps of a 1 ps step" -body {
        set difference [largest_difference [job_result $cell] [job_result $cell.fine] delay]
        puts [format "%s at tt, slew 0, load 0: step against 1 ps, largest delay difference %.3f ps" \
            $cell [expr {$difference * 1e12}]]
        expr {$difference <= 0.5e-12}
    } -result 1
}

# THREE-STATE DISABLE
# Our own deck: geral_rdrv_4 drives Z into a source at half vdd from each
# rail, and RE falls with REB rising on the slew of index 0. The source
# currents are written out, and each delay runs from RE at half vdd to the
# last time that the current crosses a tenth of its value at the start of
# the ramp.
proc subckt_ports {path cell} {
    foreach {number text} [spice_lines $path] {
        set words [regexp -all -inline {\S+} $text]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            return [lsearch -all -inline -not -regexp [lrange $words 2 end] =]
        }
    }
    error "$path has no .subckt $cell"
}

proc value_at {times values time} {
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t0 <= $time && $time <= $t1} {
            return [expr {$t1 == $t0 ? $v0 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    error "no sample at $time s"
}

proc last_crossing {times values level from} {
    set found {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 < $from || $v0 == $v1} {
            continue
        }
        if {($v0 - $level) * ($v1 - $level) <= 0} {
            set found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    if {$found eq {}} {
        error "the current never crosses $level A"
    }
    return $found
}

proc own_disable_delays {} {
    global extracted vdd typical
    set netlist [file join $extracted geral_rdrv_4.spice]
    set ramp [expr {[lindex $char::slews 0] * 1e-9 / 0.6}]     ;# 0 to 100%
    set start 0.2e-9
    set stop [expr {$start + $ramp + 0.4e-9}]
    set half [expr {$vdd / 2.0}]

    set lines [list "* geral_rdrv_4 turned off against a source at half vdd" [ngspice_models tt] \
        ".temp [dict get $typical temp]" ".include $netlist" "" "vpwr vpwr 0 $vdd" \
        "vre re 0 pwl(0 $vdd $start $vdd [expr {$start + $ramp}] 0)" \
        "vreb reb 0 pwl(0 0 $start 0 [expr {$start + $ramp}] $vdd)"]
    foreach level {high low} input [list 0 $vdd] {
        set nodes [dict create A a_$level RE re REB reb Z z_$level VPWR vpwr VPB vpwr VGND 0 VNB 0]
        set connections {}
        foreach port [subckt_ports $netlist geral_rdrv_4] {
            if {![dict exists $nodes $port]} {
                error "port $port of geral_rdrv_4 is not connected"
            }
            lappend connections [dict get $nodes $port]
        }
        lappend lines "" "va_$level a_$level 0 $input" "vz_$level z_$level 0 $half" "x$level $connections geral_rdrv_4"
    }
    lappend lines "" ".control" "tran 0.1p $stop 0 0.1p" "wrdata currents i(vz_high) i(vz_low)" ".endc" ".end"

    set folder [run_folder]
    ngspice_run $folder [join $lines \n]
    set times {}
    set high {}
    set low {}
    foreach line [split [read_text [file join $folder currents]] \n] {
        if {[llength $line] == 4} {
            lappend times [lindex $line 0]
            lappend high [lindex $line 1]
            lappend low [lindex $line 3]
        }
    }
    set trig [expr {$start + $ramp / 2}]
    set delays [dict create]
    foreach level {high low} {
        set values [set $level]
        set before [value_at $times $values $start]
        dict set delays $level [expr {[last_crossing $times $values [expr {0.1 * $before}] $start] - $trig}]
    }
    return $delays
}

# The characteriser's disable records, by the level that Z was driven to
proc disable_records {} {
    set records [dict create]
    foreach record [job_result geral_rdrv_4] {
        if {[dict get $record disable]} {
            dict set records [expr {[dict get $record state Z] ? "high" : "low"}] $record
        }
    }
    if {[lsort [dict keys $records]] ne {high low}} {
        error "the disable records are for Z driven [dict keys $records]"
    }
    return $records
}

test char-6.1 {geral_rdrv_4's disable delays are within 2 ps of our own deck's, from each rail} -body {
    set own [own_disable_delays]
    set wrong {}
    dict for {level record} [disable_records] {
        set delay [dict get $record delay]
        puts [format "geral_rdrv_4 at tt, slew 0: disable with Z driven %s, characteriser %.2f ps, own deck %.2f ps" \
            $level [expr {$delay * 1e12}] [expr {[dict get $own $level] * 1e12}]]
        if {abs($delay - [dict get $own $level]) > 2e-12} {
            lappend wrong $level
        }
    }
    set wrong
} -result {}

test char-6.2 {a disable from Z driven high is a fall, and from Z driven low a rise} -body {
    set records [disable_records]
    list [dict get $records high edge] [dict get $records low edge]
} -result {fall rise}

# Every timing group of the Liberty file as a dict of its related pin,
# type, sense and the first entry of each delay table
proc timing_groups {path} {
    set groups {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq "timing () \{"} {
            set inside 1
            set block {}
            continue
        }
        if {$inside && $line eq "            \}"} {
            set group [dict create]
            foreach {key pattern} {
                related_pin {related_pin : "(\w+)";}
                type {timing_type : "(\w+)";}
                sense {timing_sense : "(\w+)";}
                cell_fall {cell_fall \("del_1_7_7"\) \{[^\}]*?values\("([^,"]+),}
                cell_rise {cell_rise \("del_1_7_7"\) \{[^\}]*?values\("([^,"]+),}
            } {
                if {![regexp $pattern $block -> value]} {
                    error "a timing group of $path has no $key"
                }
                dict set group $key $value
            }
            lappend groups $group
            set inside 0
            continue
        }
        if {$inside} {
            append block $line \n
        }
    }
    return $groups
}

test char-6.3 {the Liberty file gives RE's disable arc as negative unate and its enable arc as positive unate} -body {
    lassign [write_liberty [results_copy] tt_025C_1v80] code text exists path
    if {$code != 0} {
        error $text
    }
    lsort [lmap group [timing_groups $path] {
        expr {[dict get $group related_pin] eq "RE" ? [list [dict get $group type] [dict get $group sense]] : [continue]}
    }]
} -result {{three_state_disable negative_unate} {three_state_enable positive_unate}}

test char-6.4 {the Liberty file's disable cell_fall is the delay from Z driven high, and cell_rise from Z driven low} -body {
    lassign [write_liberty [results_copy] tt_025C_1v80] code text exists path
    if {$code != 0} {
        error $text
    }
    set disables [lmap group [timing_groups $path] {
        expr {[dict get $group type] eq "three_state_disable" ? $group : [continue]}
    }]
    if {[llength $disables] != 1} {
        error "the Liberty file has [llength $disables] disable arcs"
    }
    set disable [lindex $disables 0]
    set records [disable_records]
    list [expr {abs([dict get $disable cell_fall] - [dict get $records high delay] * 1e9) < 1e-9}] \
        [expr {abs([dict get $disable cell_rise] - [dict get $records low delay] * 1e9) < 1e-9}]
} -result {1 1}

# INTERNAL ENERGY
# geral_latbit_1's D rising with WE high, from its deck and log: the
# supply delivers the measured charge at vdd, of which C times the swing
# of Q went into the load, and the standing current over the window is
# left out. The control block prints its measures with no heading.
proc logged {log name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "the log gives no figure $name"
    }
    return $value
}

proc hand_energy {folder} {
    set deck [read_text [file join $folder deck.sp]]
    set log [read_text [file join $folder ngspice.log]]
    if {![regexp -line {^\* D rising \(WE 1, m 1\)\n(v(k\d+)_vpwr) \S+ 0 (\S+)$} $deck -> source instance supply]} {
        error "the deck has no copy of D rising with WE 1 and m 1"
    }
    if {![regexp -line "^c${instance}_Q \\S+ 0 (\\S+)\$" $deck -> load]} {
        error "the deck sets no load on $instance"
    }
    set number [string range $instance 1 end]
    if {![regexp -line "^meas tran (e_0_$number) integ i\\($source\\) from=(\\S+) to=(\\S+)\$" $deck -> name from to]} {
        error "the deck has no supply charge for $instance"
    }
    set charge [expr {-[logged $log $name]}]
    set standing [expr {-[logged $log r_0_$number]}]
    set swing [expr {[logged $log a_0_${number}_1] - [logged $log b_0_${number}_1]}]
    return [expr {$supply * $charge - $supply * $standing * ($to - $from) - $load * $supply * $swing}]
}

test char-7.1 {geral_latbit_1's internal energy of D rising is the hand figure within 0.1%} -body {
    set records [lmap record [job_result geral_latbit_1] {
        expr {[dict get $record input] eq "D" && [dict get $record start] == 0 ? $record : [continue]}
    }]
    if {[llength $records] != 1} {
        error "[llength $records] records of D rising"
    }
    set record [lindex $records 0]
    set energy [dict get $record energy]
    set hand [hand_energy [job_folder geral_latbit_1]]
    puts [format "geral_latbit_1 at tt, slew 0, load 0: D rising, internal energy %.4g fJ, by hand %.4g fJ" \
        [expr {$energy * 1e15}] [expr {$hand * 1e15}]]
    list [dict get $record edge] [expr {abs($energy - $hand) <= 1e-3 * abs($hand)}]
} -result {rise 1}

# CLOCK PINS
# CTS and repair_clock_inverters rewire the clock pins of their sinks, so
# only the latch enable may be one; WEB, REB and SLB never.
proc clock_pins {path} {
    set pins {}
    set library [liberty_reader::read_file $path]
    foreach cell [liberty_reader::groups $library cell] {
        foreach pin [liberty_reader::groups $cell pin] {
            if {[string trim [liberty_reader::value $pin clock false] \"] eq "true"} {
                lappend pins "[string trim [lindex [dict get $cell args] 0] \"] [string trim [lindex [dict get $pin args] 0] \"]"
            }
        }
    }
    return $pins
}

test char-8.1 {in every committed Liberty file the latch enable WE is the only clock pin} -body {
    set found {}
    foreach path [lsort [glob [file join $root lib geral__*.lib]]] {
        lappend found [file tail $path] [clock_pins $path]
    }
    set found
} -result {geral__ff_n40C_1v95.lib {{geral_latbit_1 WE} {geral_latrd_1 WE} {geral_camx_1 WE}} geral__ss_100C_1v60.lib {{geral_latbit_1 WE} {geral_latrd_1 WE} {geral_camx_1 WE}} geral__tt_025C_1v80.lib {{geral_latbit_1 WE} {geral_latrd_1 WE} {geral_camx_1 WE}}}

test char-8.2 {a Liberty file that makes WEB a clock pin shows it} -body {
    set folder [run_folder]
    set text [read_text [file join $root lib geral__tt_025C_1v80.lib]]
    set start [string first {pin ("WEB")} $text]
    set at [string first {clock : "false"} $text $start]
    set text [string replace $text $at [expr {$at + 14}] {clock : "true"}]
    write_text [file join $folder web.lib] $text
    lrange [clock_pins [file join $folder web.lib]] 0 1
} -result {{geral_latbit_1 WE} {geral_latbit_1 WEB}}

# Every background run ends before the scratch folder goes
foreach name [dict keys $jobs] {
    catch {job_result $name}
}
file delete -force $scratch
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed

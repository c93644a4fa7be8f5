package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib project.tcl]

set script [file join $root scripts pin_access.tcl]
set cases [file join $root tests cases]
set procedures_only 1
source $script

proc run_pin_access {settings} {
    run_openroad $::script $settings
}

# Table lines by kind. Any other line in the output is an error.
proc table {output} {
    set lines [dict create access {} short {} summary {}]
    foreach line [split [string trimright $output \n] \n] {
        set kind [lindex $line 0]
        if {![dict exists $lines $kind]} {
            error "unexpected output line: $line"
        }
        dict lappend lines $kind [lrange $line 1 end]
    }
    return $lines
}

proc cell_counts {lines cell} {
    set counts {}
    foreach row [dict get $lines access] {
        if {[lindex $row 0] eq $cell} {
            lappend counts [lrange $row 1 end]
        }
    }
    return $counts
}

# COUNTS FROM OPENROAD
# geral_access_one holds pin A as a single mcon-sized li1 square on a track
# crossing, geral_access_two as two such squares. OpenROAD finds 1 and 2
# access points for them in every orientation.
test pin_access-1.1 {a pin with one access point in every orientation fails} -body {
    lassign [run_pin_access [list GERAL_CELLS geral_access_one GERAL_LEF_DIR $cases]] code output errors
    set lines [table $output]
    list $code $errors [cell_counts $lines geral_access_one] [dict get $lines short] [dict get $lines summary]
} -result {1 {} {{R0 A 1} {MX A 1} {MY A 1} {R180 A 1}} {{geral_access_one A R0 1}} {{fail cells 1 pins 1 short 1 least 2}}}

test pin_access-1.2 {a pin with two access points passes, beside counted kit cells} -body {
    lassign [run_pin_access [list GERAL_CELLS geral_access_two GERAL_LEF_DIR $cases]] code output errors
    set lines [table $output]
    set kit {}
    foreach cell {sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__ebufn_1} {
        set orients {}
        foreach row [cell_counts $lines $cell] {
            lassign $row orient pin count
            if {$count < 1} {
                error "$cell $orient $pin has $count"
            }
            dict lappend orients $orient $pin
        }
        lappend kit $orients
    }
    list $code $errors [cell_counts $lines geral_access_two] $kit [dict get $lines summary]
} -result {0 {} {{R0 A 2} {MX A 2} {MY A 2} {R180 A 2}} {{R0 {D Q GATE} MX {D Q GATE} MY {D Q GATE} R180 {D Q GATE}} {R0 {A TE_B Z} MX {A TE_B Z} MY {A TE_B Z} R180 {A TE_B Z}}} {{pass cells 1 pins 1 short 0 least 2}}}

# INPUTS THAT CANNOT BE READ
test pin_access-2.1 {a missing cell LEF fails with a message naming it} -body {
    lassign [run_pin_access [list GERAL_CELLS geral_access_none GERAL_LEF_DIR $cases]] code output errors
    list $code $output [string trim $errors]
} -result [list 1 {} "pin_access: cannot read [file join $cases geral_access_none.lef]"]

test pin_access-2.2 {a kit without the platform LEF fails with a message naming it} -setup {
    set folder [scratch_folder]
} -body {
    set kit [file join $folder nokit]
    file mkdir $kit
    lassign [run_pin_access [list FLOW_HOME $kit GERAL_CELLS geral_access_two GERAL_LEF_DIR $cases]] code output errors
    list $code $output [string map [list $folder SCRATCH] [string trim $errors]]
} -cleanup {
    file delete -force $folder
} -result {1 {} {pin_access: cannot read SCRATCH/nokit/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef}}

test pin_access-2.3 {a garbled cell LEF fails with OpenROAD's error} -body {
    lassign [run_pin_access [list GERAL_CELLS geral_access_garbled GERAL_LEF_DIR $cases]] code output errors
    list $code $output [lindex [split [string trim $errors] \n] end]
} -result [list 1 {} "pin_access: cannot read [file join $cases geral_access_garbled.lef]: ODB-0292"]

test pin_access-2.4 {a cell with no signal pins fails} -body {
    lassign [run_pin_access [list GERAL_CELLS geral_access_rails GERAL_LEF_DIR $cases]] code output errors
    list $code $output [string trim $errors]
} -result {1 {} {pin_access: no signal pins in geral_access_rails}}

# LOG OF A STOPPED RUN
set placed [dict create \
    row0_left {master sky130_fd_sc_hd__dlxtp_1 orient R0 pins {D Q GATE}} \
    row0_cell {master geral_access_one orient R0 pins A} \
    row1_cell {master geral_access_one orient MX pins A}]

set stopped {[INFO DRT-0149] Reading tech and libs.
[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported. Skipping for layer mcon

Units:                1000
Number of layers:     13

[INFO DRT-0164] Number of unique instances = 6.
[INFO DRT-0165] Start pin access.
[ERROR DRT-0073] No access point for row0_cell/A (geral_access_one).
[ERROR DRT-0073] No access point for row1_cell/A (geral_access_one).
}

test pin_access-3.1 {the pins named by DRT-0073 are read} -body {
    parse_failure DRT-0073 $stopped $placed
} -result {{row0_cell A} {row1_cell A}}

set index 1
foreach {name from to refusal} {
    {a DRT-0073 line cut short}
        {row1_cell/A (geral_access_one).} {row1_cell/A}
        {unexpected line*}
    {a mangled message tag}
        {[ERROR DRT-0073] No access point for row1} {[ERR DRT-0073] No access point for row1}
        {unexpected line*}
    {another error}
        {[ERROR DRT-0073] No access point for row1_cell/A (geral_access_one).} {[ERROR DRT-0085] Valid access pattern combination not found for row1_cell}
        {unexpected line*}
    {an unknown instance}
        {row1_cell/A} {row9_cell/A}
        {pin_access names an unknown instance*}
    {a pin that the master does not have}
        {row1_cell/A} {row1_cell/B}
        {pin_access names a pin that row1_cell does not have*}
    {the wrong master}
        {row1_cell/A (geral_access_one)} {row1_cell/A (geral_access_two)}
        {pin_access names row1_cell as an instance of geral_access_two*}
} {
    test pin_access-3.[incr index] "a log with $name is refused" -body {
        parse_failure DRT-0073 [string map [list $from $to] $stopped] $placed
    } -returnCodes error -match glob -result $refusal
}

test pin_access-3.[incr index] {a DRT-0073 stop that names no pin is refused} -body {
    parse_failure DRT-0073 [join [lrange [split $stopped \n] 0 7] \n] $placed
} -returnCodes error -result {pin_access stopped with DRT-0073 but no pin was named in its log}

test pin_access-3.[incr index] {a stop for any other reason is refused} -body {
    parse_failure DRT-0085 $stopped $placed
} -returnCodes error -result {pin_access stopped with "DRT-0085"}

# LEAST COUNTS
proc orient_rows {cell pin counts} {
    lmap orient {R0 MX MY R180} count $counts {list $cell $orient $pin $count}
}

test pin_access-4.1 {the least count in the first orientation is reported} -body {
    least_over_orients [least_by_orient [orient_rows c A {1 3 3 3}]] c {R0 MX MY R180}
} -result {{c A R0 1}}

test pin_access-4.2 {the least count in the last orientation is reported} -body {
    least_over_orients [least_by_orient [orient_rows c A {3 3 3 1}]] c {R0 MX MY R180}
} -result {{c A R180 1}}

test pin_access-4.3 {of two placements in one orientation the lesser stands, in both orders} -body {
    set first [least_by_orient {{k R0 D 7} {k R0 D 9}}]
    set last [least_by_orient {{k R0 D 9} {k R0 D 7}}]
    list [dict get $first {k R0 D}] [dict get $last {k R0 D}]
} -result {7 7}

test pin_access-4.4 {one access point is short and two are not} -body {
    set least [least_by_orient [concat [orient_rows c A {2 2 2 2}] [orient_rows c B {2 1 2 2}]]]
    short_pins $least c {R0 MX MY R180} 2
} -result {{c B MX 1}}

test pin_access-4.5 {an orientation without a count is an error, not a skip} -body {
    least_over_orients [least_by_orient [lrange [orient_rows c A {2 2 2 2}] 0 2]] c {R0 MX MY R180}
} -returnCodes error -result {no count for c A in R180}

test pin_access-4.6 {a count that is not a number is an error} -body {
    least_by_orient {{c R0 A {}}}
} -returnCodes error -result {bad count "" for c R0 A}

test pin_access-4.7 {a cell with no counted pins is an error} -body {
    least_over_orients [least_by_orient [orient_rows c A {2 2 2 2}]] {c d} {R0 MX MY R180}
} -returnCodes error -result {no pins counted for d}

# AGREEMENT WITH THE GENERATOR
# Every free crossing of the layout summary is a legal access point: an mcon
# inside the pin's li1 with a met1 landing clear of other nets. OpenROAD
# should therefore find at least as many. Its counts of 3 or more are not
# full counts, because pin_access stops at the first cost level that gives
# 3 points, so both counts are taken up to 3. OpenROAD may also find points
# off the crossings, but where both counts are under 3 they must lie within
# a factor of 2.
proc access_agrees {openroad free} {
    foreach {what count} [list OpenROAD $openroad generator $free] {
        if {![string is integer -strict $count] || $count < 0} {
            error "bad $what count \"$count\""
        }
    }
    if {min($openroad, 3) < min($free, 3)} {
        return "OpenROAD $openroad below the generator's $free"
    }
    if {$openroad < 3 && $free < 3 && max($openroad, $free) > 2 * min($openroad, $free)} {
        return "OpenROAD $openroad and the generator's $free differ by more than a factor of 2"
    }
    return agrees
}

test pin_access-5.1 {equal counts agree, one fewer from OpenROAD does not} -body {
    list [access_agrees 2 2] [access_agrees 1 2]
} -result {agrees {OpenROAD 1 below the generator's 2}}

test pin_access-5.2 {counts of 3 or more agree whatever their size} -body {
    list [access_agrees 3 7] [access_agrees 7 3] [access_agrees 3 3]
} -result {agrees agrees agrees}

test pin_access-5.3 {an OpenROAD count under 3 is held to a larger free count} -body {
    access_agrees 2 5
} -result {OpenROAD 2 below the generator's 5}

test pin_access-5.4 {twice the free count agrees, more does not} -body {
    list [access_agrees 2 1] [access_agrees 2 0] [access_agrees 1 0]
} -result {agrees {OpenROAD 2 and the generator's 0 differ by more than a factor of 2} {OpenROAD 1 and the generator's 0 differ by more than a factor of 2}}

test pin_access-5.5 {a missing or garbled count is refused} -body {
    list [catch {access_agrees {} 2} first] $first [catch {access_agrees 2 -1} second] $second \
        [catch {access_agrees 2 x} third] $third
} -result {1 {bad OpenROAD count ""} 1 {bad generator count "-1"} 1 {bad generator count "x"}}

# Free crossings of one pin in a layout summary (build/layout/NAME.txt)
proc summary_crossings {path pin} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set summary [dict create]
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} length] || $length != 2} {
            error "$path: garbled line: $line"
        }
        dict set summary {*}$line
    }
    return [llength [dict get $summary crossings $pin]]
}

test pin_access-5.6 {a garbled summary, a missing one and a missing pin are refused} -body {
    set garbled [file join $cases geral_summary_garbled.txt]
    list [catch {summary_crossings $garbled D} first] [string map [list $cases CASES] $first] \
        [catch {summary_crossings [file join $cases geral_summary_none.txt] D} second] \
        [catch {summary_crossings [file join $root build layout geral_latbit_1.txt] Z} third] $third
} -result {1 {CASES/geral_summary_garbled.txt: garbled line: columns 7 8} 1 1 {key "Z" not known in dictionary}}

test pin_access-5.7 {OpenROAD agrees with the generator on geral_latbit_1 pin D in R0} -body {
    set free [summary_crossings [file join $root build layout geral_latbit_1.txt] D]
    lassign [run_pin_access [list GERAL_CELLS geral_latbit_1 GERAL_LEF_DIR [file join $root build lef]]] code output errors
    set counts [cell_counts [table $output] geral_latbit_1]
    set row [lsearch -inline -index 0 -exact [lsearch -all -inline -index 1 -exact $counts D] R0]
    if {$row eq {}} {
        return "no R0 count for D (exit $code): $errors"
    }
    access_agrees [lindex $row 2] $free
} -result agrees

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed

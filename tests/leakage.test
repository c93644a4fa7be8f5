package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
source [file join $here lib ngspice.tcl]
source [file join $here lib project.tcl]
set procedures_only 1
source [file join $root bench leakage.tcl]

set bench [file join $root bench leakage.tcl]
set cases [file join $here cases]
set extracted [file join $root build extracted]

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

# TYPICAL CORNER
# The header stands in for the one that signoff writes
set process tt
set vdd 1.8
set temp 25
set header [file join $scratch header.spice]
write_text $header "[ngspice_kit_models $process]\n.param vdd=$vdd\n.temp $temp\n"

# The cell and its kit cells from build/extracted, as signoff gathers them
# for a bench that names them
proc netlist {cell} {
    global extracted scratch
    set path [file join $scratch $cell.spice]
    set text ""
    foreach name [concat $cell [dict keys [leakage::kit_cells $cell]]] {
        append text [read_text [file join $extracted $name.spice]] \n
    }
    write_text $path $text
    return $path
}

proc settings {cell} {
    global header vdd temp process
    return [dict create SIGNOFF_HEADER $header SIGNOFF_NETLIST [netlist $cell] \
        SIGNOFF_CORNER ${process}_025C_1v80 SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp]
}

# The bench in a run folder of its own
proc run_bench {arguments changes {path {}}} {
    global bench
    return [run_command_bench $bench [run_folder] $arguments $changes $path]
}

# A failed bench exits non-zero and prints no figure
proc failure {result} {
    lassign $result code output errors
    if {$code == 0 || [regexp -line {^\w+ = } $output]} {
        error "the bench did not fail: exit $code, output: $output"
    }
    return [string trim $errors]
}

proc printed {result name} {
    lassign $result code output errors
    if {$code != 0 || ![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "the bench printed no $name: exit $code, $errors"
    }
    return $value
}

# State lines, as text -> {cell kit}
proc printed_states {output} {
    set states [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(.*): (\S+), kit (\S+)$} $line -> text cell kit]} {
            dict set states $text [list $cell $kit]
        }
    }
    return $states
}

# HELD STATES
proc state_texts {cell} {
    global root
    set model [balance::load_description $cell [file join $root cells $cell.tcl]]
    return [lmap state [leakage::states $model] {dict get $state text}]
}

test leakage-1.1 {geral_latbit_1 holds each stored value with WE low and D at either level, and follows D with WE high} -body {
    join [state_texts geral_latbit_1] \n
} -result [join {
    {D 0, WE 0, m 0}
    {D 0, WE 0, m 1}
    {D 0, WE 1, m 1}
    {D 1, WE 0, m 0}
    {D 1, WE 0, m 1}
    {D 1, WE 1, m 0}
} \n]

test leakage-1.2 {geral_rdrv_4's Z is held at each rail while RE is low, and driven while RE is high} -body {
    join [state_texts geral_rdrv_4] \n
} -result [join {
    {A 0, RE 0, Z held low}
    {A 0, RE 0, Z held high}
    {A 0, RE 1}
    {A 1, RE 0, Z held low}
    {A 1, RE 0, Z held high}
    {A 1, RE 1}
} \n]

test leakage-1.3 {the state counts of the four cells} -body {
    lmap cell {geral_latbit_1 geral_latrd_1 geral_rdrv_4 geral_camx_1} {
        set texts [state_texts $cell]
        list [llength $texts] [llength [lsearch -all $texts {*held*}]]
    }
} -result {{6 0} {18 12} {6 4} {12 0}}

test leakage-1.4 {an output that floats is held only where it is a pin} -body {
    set model [balance::load_description geral_rdrv_4 [file join $root cells geral_rdrv_4.tcl]]
    dict set model pins [dict remove [dict get $model pins] Z]
    dict set model pins Y output
    leakage::states $model
} -returnCodes error -match glob -result {net Z of geral_rdrv_4 floats in a legal state: A 0, RE 0*}

# The source on an output held high delivers what leaks through the off
# pull-down, so it counts with the supply; one held low only sinks what
# the supply already delivered
test leakage-1.5 {the current of a copy adds its output source's only where the output is held high} -body {
    global header
    set model [balance::load_description geral_rdrv_4 [file join $root cells geral_rdrv_4.tcl]]
    set states [leakage::states $model]
    set deck [leakage::deck $model $states [balance::paths $model] [netlist geral_rdrv_4] $header tt_025C_1v80 1.8]
    set found {}
    foreach state $states number [geral::network::indices [llength $states]] {
        incr number
        foreach prefix {g k} copy {geral kit} {
            if {![regexp -line "^\\.meas tran ${copy}_$number avg par\\('-1e12\\*\\((.*)\\)'\\)" $deck -> sum]} {
                error "no current measure for copy $copy of state $number"
            }
            lappend found "[dict get $state text]: $sum"
        }
    }
    join $found \n
} -result [join {
    {A 0, RE 0, Z held low: i(vg1)}
    {A 0, RE 0, Z held low: i(vk1)}
    {A 0, RE 0, Z held high: i(vg2) + i(vg2_Z)}
    {A 0, RE 0, Z held high: i(vk2) + i(vk2_Z)}
    {A 0, RE 1: i(vg3)}
    {A 0, RE 1: i(vk3)}
    {A 1, RE 0, Z held low: i(vg4)}
    {A 1, RE 0, Z held low: i(vk4)}
    {A 1, RE 0, Z held high: i(vg5) + i(vg5_Z)}
    {A 1, RE 0, Z held high: i(vk5) + i(vk5_Z)}
    {A 1, RE 1: i(vg6)}
    {A 1, RE 1: i(vk6)}
} \n]

# HAND CALCULATION
# Current in pA from a rail at vdd through one device held off, with vdd
# from drain to source. The device has no junction area, so only its
# channel leaks.
proc off_current {model w l nf} {
    global process vdd temp
    if {[string match *pfet* $model]} {
        set terminals {0 rail rail rail}
    } else {
        set terminals {rail 0 0 0}
    }
    set deck [join [list \
        "* one $model off" \
        [ngspice_models $process] \
        ".param vdd=$vdd" \
        ".temp $temp" \
        ".option gmin=1e-15 abstol=1e-15" \
        "vrail rail 0 {vdd}" \
        "xdevice $terminals $model w=$w l=$l nf=$nf" \
        ".tran 1n 10n" \
        ".meas tran off avg par('-1e12*i(vrail)') from=5n to=10n" \
        ".end"] \n]
    return [ngspice_figure [ngspice_figures [ngspice_run [run_folder] $deck]] off]
}

# Holding 0 with D high (D 1, WE 0, m 1), m is at vdd, qi and Q are at 0,
# WE is low and WEB high. Four devices are off with a rail across them:
#   pfet, gate m   VPWR to qi (the qi inverter)
#   pfet, gate m   VPWR to Q (the Q inverter)
#   nfet, gate WE  m at vdd to n1, which the D nfet holds at 0
#   nfet, gate qi  n2 to VGND
# so the state draws Ip(qi) + Ip(Q) + In(WE) + In(qi). Every other device
# is on, or has both ends at one level. n2 is charged through the WEB nfet
# to only about vdd - Vt, so In(qi) at full vdd overstates it, but the
# nfets leak far less than the pfets and the sum is close to Ip(qi) + Ip(Q).
proc hand_sum {netlist} {
    set groups {
        sky130_fd_pr__pfet_01v8 m
        sky130_fd_pr__nfet_01v8 WE
        sky130_fd_pr__nfet_01v8 qi
    }
    set sum 0.0
    set sizes [dict create]
    foreach {model gate} $groups {
        set found 0
        foreach device [spice_devices $netlist geral_latbit_1] {
            if {[dict get $device type] ne $model || [dict get $device g] ne $gate} {
                continue
            }
            set size [list $model [dict get $device w] [dict get $device l] [dict get $device nf]]
            if {![dict exists $sizes $size]} {
                dict set sizes $size [off_current {*}$size]
            }
            set sum [expr {$sum + [dict get $device m] * [dict get $sizes $size]}]
            incr found
        }
        if {$found == 0} {
            error "$netlist: no $model with its gate on $gate"
        }
    }
    return $sum
}

set latbit [run_bench geral_latbit_1 [settings geral_latbit_1]]

test leakage-2.1 {geral_latbit_1 holding 0 with D high draws the sum of its off devices within 30%} -body {
    set figure [lindex [dict get [printed_states [lindex $latbit 1]] {D 1, WE 0, m 1}] 0]
    set expected [hand_sum [file join $extracted geral_latbit_1.spice]]
    set ratio [expr {$figure / $expected}]
    if {$ratio < 0.7 || $ratio > 1.3} {
        error [format "the state draws %.4g pA, the hand sum %.4g pA" $figure $expected]
    }
    return ok
} -result ok

test leakage-2.2 {the printed worsts are the largest state figures, and the ratio is theirs} -body {
    lassign $latbit code output
    set states [printed_states $output]
    set cells [lmap {text pair} $states {lindex $pair 0}]
    set kits [lmap {text pair} $states {lindex $pair 1}]
    set worst [printed $latbit worst]
    set kitWorst [printed $latbit kit_worst]
    list [dict size $states] \
        [expr {abs($worst - [tcl::mathfunc::max {*}$cells]) < 1e-3 * $worst}] \
        [expr {abs($kitWorst - [tcl::mathfunc::max {*}$kits]) < 1e-3 * $kitWorst}] \
        [expr {abs([printed $latbit ratio] - $worst / $kitWorst) < 1e-5}]
} -result {6 1 1 1}

set latrd [run_bench geral_latrd_1 [settings geral_latrd_1]]

# The read port off with Z held low is the state that the review found
# at 445 pA; the kit's buffer, off in the same state, leaks far less
test leakage-2.3 {geral_latrd_1 measures its read port off with Z held at either rail, and the kit pair in the same states} -body {
    lassign $latrd code output errors
    set states [printed_states $output]
    list $code [dict size $states] [llength [lsearch -all [dict keys $states] {*Z held low}]] \
        [llength [lsearch -all [dict keys $states] {*Z held high}]]
} -result {0 18 6 6}

# WORST STATE
proc records {pairs} {
    set records {}
    set number 0
    foreach {cell kit} $pairs {
        lappend records [dict create text state[incr number] geral $cell kit $kit]
    }
    return $records
}

test leakage-3.1 {the worst of the cell is the largest, first} -body {
    dict get [leakage::worst [records {9.0 1.0 2.0 3.0}] geral] text
} -result state1

test leakage-3.2 {the worst of the cell is the largest, last} -body {
    dict get [leakage::worst [records {2.0 3.0 9.0 1.0}] geral] text
} -result state2

test leakage-3.3 {the worst of the kit is the largest, first} -body {
    dict get [leakage::worst [records {1.0 9.0 3.0 2.0}] kit] text
} -result state1

test leakage-3.4 {the worst of the kit is the largest, last} -body {
    dict get [leakage::worst [records {3.0 2.0 1.0 9.0}] kit] text
} -result state2

# LIMITS
# The levels of a state are read within 10% of vdd of the logic's level,
# and every copy must draw current
proc geral_latbit {} {
    global root
    return [balance::load_description geral_latbit_1 [file join $root cells geral_latbit_1.tcl]]
}

# Level figures of the first state of geral_latbit_1, every probe at its
# level but the one named, which is moved by the offset
proc levels {probed offset} {
    global vdd
    set model [geral_latbit]
    set state [lindex [leakage::states $model] 0]
    set figures [dict create]
    set points [leakage::probes $model [leakage::kit_cells geral_latbit_1] 1]
    foreach probe $points index [geral::network::indices [llength $points]] {
        lassign $probe copy net
        set value [expr {[dict get $state values $net] * $vdd}]
        if {[list $copy $net] eq $probed} {
            set value [expr {$value + $offset}]
        }
        dict set figures level_1_$index [list $value {} {}]
    }
    leakage::check_levels $model [list $state] $figures $vdd
    return ok
}

test leakage-4.1 {a high level 1 mV inside its margin is taken} -body {
    levels {{kit cells} Q} [expr {-0.1 * $vdd + 0.001}]
} -result ok

test leakage-4.2 {a high level 1 mV past its margin is refused} -body {
    levels {{kit cells} Q} [expr {-0.1 * $vdd - 0.001}]
} -returnCodes error -result {the kit cells left Q at 1.619 V, not 1.8 V, in the state D 0, WE 0, m 0}

test leakage-4.3 {a low level 1 mV inside its margin is taken} -body {
    levels {cell m} [expr {0.1 * $vdd - 0.001}]
} -result ok

test leakage-4.4 {a low level 1 mV past its margin is refused} -body {
    levels {cell m} [expr {0.1 * $vdd + 0.001}]
} -returnCodes error -result {the cell left m at 0.181 V, not 0 V, in the state D 0, WE 0, m 0}

proc currents {cell kit} {
    set state [dict create text {D 0, WE 0, m 0}]
    set figures [dict create geral_1 [list $cell {} {}] kit_1 [list $kit {} {}]]
    return [dict get [lindex [leakage::currents [list $state] $figures] 0] geral]
}

test leakage-4.5 {a current just above zero is a figure} -body {
    currents 1e-6 5.0
} -result 1e-6

test leakage-4.6 {a cell copy that draws no current is refused} -body {
    currents 0.0 5.0
} -returnCodes error -result {the geral copy draws 0.0 pA in the state D 0, WE 0, m 0}

test leakage-4.7 {a kit copy that returns current is refused} -body {
    currents 5.0 -0.2
} -returnCodes error -result {the kit copy draws -0.2 pA in the state D 0, WE 0, m 0}

# The preparation must end before the averaging window opens
proc deck_with_phase {phase} {
    global header
    set saved $leakage::phase
    set leakage::phase $phase
    set model [geral_latbit]
    set status [catch {leakage::deck $model [leakage::states $model] [balance::paths $model] \
        [netlist geral_latbit_1] $header tt_025C_1v80 1.8} result]
    set leakage::phase $saved
    if {$status} {
        error $result
    }
    return [regexp -line {^\.tran } $result]
}

test leakage-4.8 {a preparation that ends just before the window is taken} -body {
    set longest [tcl::mathfunc::max {*}[lmap path [dict values [balance::paths [geral_latbit]]] {llength $path}]]
    deck_with_phase [expr {$leakage::from / $longest * 0.999}]
} -result 1

test leakage-4.9 {a preparation that reaches the window is refused} -body {
    set longest [tcl::mathfunc::max {*}[lmap path [dict values [balance::paths [geral_latbit]]] {llength $path}]]
    deck_with_phase [expr {$leakage::from / $longest * 1.001}]
} -returnCodes error -match glob -result {the preparation of * s reaches into the window from 0.05 s}

# MISSING AND GARBLED INPUTS
test leakage-5.1 {a missing netlist stops the bench} -body {
    failure [run_bench geral_latbit_1 [dict merge [settings geral_latbit_1] \
        [dict create SIGNOFF_NETLIST [file join $scratch none.spice]]]]
} -match glob -result {leakage: no file */none.spice}

test leakage-5.2 {a netlist without the kit cell stops the bench} -body {
    set path [file join $scratch alone.spice]
    write_text $path [read_text [file join $extracted geral_latbit_1.spice]]
    failure [run_bench geral_latbit_1 [dict merge [settings geral_latbit_1] [dict create SIGNOFF_NETLIST $path]]]
} -match glob -result {leakage: */alone.spice has no .subckt sky130_fd_sc_hd__dlxtp_1}

test leakage-5.3 {a cell with no kit cells named stops the bench} -body {
    failure [run_bench {geral_nand2_1 tests/cases/geral_nand2_1.tcl} [settings geral_latbit_1]]
} -result {leakage: no kit cells are named for geral_nand2_1}

test leakage-5.4 {a kit pin that the kit cell lacks stops the deck} -body {
    set saved $leakage::kits
    dict set leakage::kits geral_latbit_1 cells sky130_fd_sc_hd__dlxtp_1 {D D GATE_N WE Q Q}
    set model [geral_latbit]
    set status [catch {leakage::deck $model [leakage::states $model] [balance::paths $model] \
        [netlist geral_latbit_1] $header tt_025C_1v80 1.8} result]
    set leakage::kits $saved
    list $status $result
} -result {1 {the .subckt of sky130_fd_sc_hd__dlxtp_1 has no port GATE_N}}

test leakage-5.5 {an unset corner stops the bench} -body {
    failure [run_bench geral_latbit_1 [dict merge [settings geral_latbit_1] [dict create SIGNOFF_VDD {}]]]
} -result {leakage: SIGNOFF_VDD is not set}

# CANNED LOGS
# The deck of the real run with a stand-in ngspice that prints the log of
# that run, edited. Each edit must match exactly once.
set canned_log [read_text [file join [lindex $latbit 3] ngspice.log]]

proc edit {text pattern replacement} {
    if {[regsub -line -- $pattern $text $replacement text] != 1} {
        error "the pattern $pattern is not in the log exactly once"
    }
    return $text
}

proc canned_run {edits {status 0}} {
    global canned_log env
    set text $canned_log
    foreach {pattern replacement} $edits {
        set text [edit $text $pattern $replacement]
    }
    set folder [run_folder]
    write_text [file join $folder canned.log] $text
    write_text [file join $folder ngspice] "#!/bin/sh\ncat '[file join $folder canned.log]'\nexit $status\n"
    file attributes [file join $folder ngspice] -permissions 0755
    return [run_bench geral_latbit_1 [settings geral_latbit_1] $folder:$env(PATH)]
}

test leakage-6.1 {the unedited log gives the real run's figures} -body {
    expr {[printed [canned_run {}] worst] == [printed $latbit worst]}
} -result 1

test leakage-6.2 {a failed current measure stops the bench} -body {
    failure [canned_run {{^(geral_3\s+=\s+)\S+.*$} {\1failed}}]
} -match glob -result {leakage: the measure geral_3 is not a number*}

test leakage-6.3 {a garbled number stops the bench} -body {
    failure [canned_run {{^(kit_2\s+=\s+\S+?)e} {\1x}}]
} -match glob -result {leakage: the measure kit_2 is not a number*}

test leakage-6.4 {a missing current stops the bench} -body {
    failure [canned_run {{^geral_5\s+=.*\n} {}}]
} -result {leakage: ngspice printed no geral_5}

test leakage-6.5 {a missing level stops the bench} -body {
    failure [canned_run {{^level_4_0\s+=.*\n} {}}]
} -result {leakage: ngspice printed no level_4_0}

test leakage-6.6 {a line among the measures that is no figure stops the bench} -body {
    failure [canned_run [list {^(level_2_1\s+=.*)$} "\\1\nwarning: the transient step was cut"]]
} -match glob -result {leakage: garbled line among the measures: warning*}

test leakage-6.7 {an error in the log stops the bench} -body {
    failure [canned_run [list {^(geral_1\s+=.*)$} "\\1\nError: no such vector vg1"]]
} -match glob -result {leakage: ngspice: Error: no such vector vg1*}

test leakage-6.8 {an ngspice that exits non-zero stops the bench} -body {
    failure [canned_run {} 1]
} -match glob -result {leakage: ngspice did not run to its end*}

test leakage-6.9 {a log without measures stops the bench} -body {
    failure [canned_run {{^\s*Measurements for Transient Analysis.*$} {}}]
} -result {leakage: ngspice printed no measurements}

file delete -force $scratch
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed

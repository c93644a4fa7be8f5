package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
source [file join $here lib ngspice.tcl]
source [file join $here lib project.tcl]
set procedures_only 1
source [file join $root bench balance.tcl]

set bench [file join $root bench balance.tcl]
set cases [file join $here cases]
set netlists [file join $root build extracted]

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

# TYPICAL CORNER
# The header stands in for the one that signoff writes, with the fet
# files only
set vdd 1.8
set header [file join $scratch header.spice]
write_text $header "[ngspice_models tt]\n.param vdd=$vdd\n.temp 25\n"

proc settings {cell} {
    global header netlists vdd
    return [dict create SIGNOFF_HEADER $header SIGNOFF_NETLIST [file join $netlists $cell.spice] \
        SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_VDD $vdd SIGNOFF_TEMP 25]
}

# The bench in a run folder of its own
proc run_bench {arguments changes {path {}}} {
    global scratch runs bench
    set folder [file join $scratch run[incr runs]]
    file mkdir $folder
    return [run_command_bench $bench $folder $arguments $changes $path]
}

# A failed bench exits non-zero and prints no figure
proc failure {result} {
    lassign $result code output errors
    if {$code == 0 || [regexp -line {^imbalance = } $output]} {
        error "the bench did not fail: exit $code, output: $output"
    }
    return [string trim $errors]
}

proc imbalance {result} {
    lassign $result code output errors
    if {$code != 0 || ![regexp -line {^imbalance = (\S+)$} $output -> value]} {
        error "the bench failed: exit $code, $errors"
    }
    return $value
}

# Printed arc lines, as {input output} -> {rise_ps fall_ps ratio heavier}
proc printed_arcs {output} {
    set arcs [dict create]
    set pattern {^(\S+) -> (\S+): rise ([0-9.]+) ps \(.*\), fall ([0-9.]+) ps \(.*\), ratio ([0-9.]+) (rise over fall|fall over rise)$}
    foreach line [split $output \n] {
        if {[regexp $pattern $line -> input output rise fall ratio heavier]} {
            dict set arcs [list $input $output] [list $rise $fall $ratio $heavier]
        }
    }
    return $arcs
}

# ARC FINDING
# Each measurement as INPUT START -> OUTPUT EDGE (SIDE STATE)
proc arcs_of {cell {folder {}}} {
    global root
    if {$folder eq {}} {
        set folder [file join $root cells]
    }
    set model [balance::load_description $cell [file join $folder $cell.tcl]]
    set found {}
    foreach measurement [balance::measurements $model] {
        set input [balance::input_name [lindex [dict get $model inputs] [dict get $measurement input]]]
        foreach edge [dict get $measurement edges] {
            lappend found "$input [dict get $measurement start] -> [join $edge] ([dict get $measurement side])"
        }
    }
    return $found
}

test balance-1.1 {geral_latbit_1 has D and WE arcs of both edges, and no arc of WE falling} -body {
    join [arcs_of geral_latbit_1] \n
} -result [join {
    {D 0 -> Q rise (WE 1, m 1)}
    {D 1 -> Q fall (WE 1, m 0)}
    {WE/WEB 0 -> Q fall (D 0, m 0)}
    {WE/WEB 0 -> Q rise (D 1, m 1)}
} \n]

test balance-1.2 {geral_latrd_1 has the enable arc from every state that leaves the opposite level on Z} -body {
    join [arcs_of geral_latrd_1] \n
} -result [join {
    {D 0 -> Z fall (WE 1, RE 1, m 1, Z 1)}
    {D 1 -> Z rise (WE 1, RE 1, m 0, Z 0)}
    {WE/WEB 0 -> Z rise (D 0, RE 1, m 0, Z 0)}
    {WE/WEB 0 -> Z fall (D 1, RE 1, m 1, Z 1)}
    {RE/REB 0 -> Z fall (D 0, WE 0, m 0, Z 1)}
    {RE/REB 0 -> Z rise (D 0, WE 0, m 1, Z 0)}
    {RE/REB 0 -> Z rise (D 0, WE 1, m 1, Z 0)}
    {RE/REB 0 -> Z fall (D 1, WE 0, m 0, Z 1)}
    {RE/REB 0 -> Z rise (D 1, WE 0, m 1, Z 0)}
    {RE/REB 0 -> Z fall (D 1, WE 1, m 0, Z 1)}
} \n]

test balance-1.3 {a NAND2 switches each input with the other one high} -body {
    join [arcs_of geral_nand2_1 $cases] \n
} -result [join {
    {A 0 -> Y fall (B 1)}
    {A 1 -> Y rise (B 1)}
    {B 0 -> Y fall (A 1)}
    {B 1 -> Y rise (A 1)}
} \n]

test balance-1.4 {a pair output has data arcs while enabled and an enable arc from the level it held} -body {
    join [arcs_of geral_pair_1 $cases] \n
} -result [join {
    {A 0 -> Z fall (RE 1, Z 1)}
    {A 1 -> Z rise (RE 1, Z 0)}
    {RE/REB 0 -> Z rise (A 0, Z 0)}
    {RE/REB 0 -> Z fall (A 1, Z 1)}
} \n]

test balance-1.5 {a pair stage pulls up on 00, down on 11, holds on 10 and fights on 01} -body {
    set stage [dict create kind pair options {pullup P pulldown N}]
    lmap gates {{0 0} {1 1} {1 0} {0 1} {X 0}} {
        balance::drive $stage [dict create P [lindex $gates 0] N [lindex $gates 1]]
    }
} -result {1 0 off X X}

test balance-1.6 {the disable arc of a three-state output is named as left out} -body {
    set model [balance::load_description geral_latrd_1 [file join $root cells geral_latrd_1.tcl]]
    balance::three_state_notes $model [balance::measurements $model]
} -result {{RE/REB -> Z disable: left out, because Z floats and has no rise or fall}}

test balance-1.7 {both forms of a legal expression give the same pairs} -body {
    set model [balance::load_description geral_latrd_1 [file join $root cells geral_latrd_1.tcl]]
    list [balance::pairs $model] [balance::pairs [dict replace $model legal {(WE ^ WEB) & (RE ^ REB)}]]
} -result {{WE WEB RE REB} {WE WEB RE REB}}

test balance-1.8 {a legal expression that is not a set of pairs is refused} -body {
    set model [balance::load_description geral_latrd_1 [file join $root cells geral_latrd_1.tcl]]
    balance::pairs [dict replace $model legal {WE ^ WEB | RE}]
} -returnCodes error -result {legal 'WE ^ WEB | RE' is not a set of complement pairs}

# PORT ORDER
proc nand2_netlist {ports} {
    global scratch
    set path [file join $scratch nand2_[incr ::runs].spice]
    write_text $path "* nand2\n.subckt geral_nand2_1 [lrange $ports 0 2]\n+ [lrange $ports 3 end]\n.ends\n"
    return $path
}

test balance-2.1 {ports are connected in the order of the .subckt line} -body {
    set model [balance::load_description geral_nand2_1 [file join $cases geral_nand2_1.tcl]]
    set ports [balance::ports [nand2_netlist {Y VPWR A VGND B VNB VPB}] geral_nand2_1]
    balance::connections $model $ports k1
} -result {k1_Y vpwr k1_A 0 k1_B 0 vpwr}

test balance-2.2 {a port that is neither a pin nor a supply is refused} -body {
    set model [balance::load_description geral_nand2_1 [file join $cases geral_nand2_1.tcl]]
    balance::connections $model [balance::ports [nand2_netlist {A B C VGND VNB VPB VPWR Y}] geral_nand2_1] k1
} -returnCodes error -result {port C of geral_nand2_1 is neither a pin nor a supply}

test balance-2.3 {a pin that the .subckt lacks is refused} -body {
    set model [balance::load_description geral_nand2_1 [file join $cases geral_nand2_1.tcl]]
    balance::connections $model [balance::ports [nand2_netlist {A VGND VNB VPB VPWR Y}] geral_nand2_1] k1
} -returnCodes error -result {the .subckt of geral_nand2_1 has no port B}

# SETTLING LIMIT
# A chain of inverters written from its output back settles one stage a
# pass, so a chain of N stages needs N + 1 passes
proc chain {count} {
    set lines [list "drive 1" "pins {A input Y output}"]
    for {set index $count} {$index >= 1} {incr index -1} {
        set net [expr {$index == $count ? "Y" : "n$index"}]
        set input [expr {$index == 1 ? "A" : "n[expr {$index - 1}]"}]
        lappend lines "stage $net static {pulldown $input}"
    }
    return "geral::cell geral_chain_$count {\n    [join $lines "\n    "]\n}\n"
}

proc chain_file {count} {
    global scratch
    set path [file join $scratch geral_chain_$count.tcl]
    write_text $path [chain $count]
    return $path
}

proc chain_output {count} {
    set model [balance::load_description geral_chain_$count [chain_file $count]]
    set values [balance::settle $model [balance::apply $model {0} [balance::unknown $model]]]
    dict get $values Y
}

test balance-3.1 "a chain of [expr {$balance::passes - 1}] stages settles within $balance::passes passes" -body {
    chain_output [expr {$balance::passes - 1}]
} -result [expr {($balance::passes - 1) % 2}]

test balance-3.2 "a chain of $balance::passes stages does not settle" -body {
    chain_output $balance::passes
} -returnCodes error -result "the logic of geral_chain_$balance::passes does not settle within $balance::passes passes"

test balance-3.3 {a description that does not settle fails the bench} -body {
    failure [run_bench [list geral_chain_$balance::passes [chain_file $balance::passes]] [settings geral_latbit_1]]
} -match glob -result {balance: the logic of geral_chain_* does not settle within * passes}

# RATIOS
proc record {input rise fall} {
    return [list [dict create input $input output Y edge rise delay $rise side s1] \
        [dict create input $input output Y edge fall delay $fall side s2]]
}

test balance-4.1 {a rise-heavy arc is the worst over a lighter fall-heavy one} -body {
    set worst [balance::worst [balance::ratios [concat [record A 300e-12 200e-12] [record B 200e-12 260e-12]]]]
    list [dict get $worst input] [format %.4f [dict get $worst ratio]] [dict get $worst heavier]
} -result {A 1.5000 {rise over fall}}

test balance-4.2 {a fall-heavy arc is the worst over a lighter rise-heavy one} -body {
    set worst [balance::worst [balance::ratios [concat [record A 260e-12 200e-12] [record B 200e-12 300e-12]]]]
    list [dict get $worst input] [format %.4f [dict get $worst ratio]] [dict get $worst heavier]
} -result {B 1.5000 {fall over rise}}

test balance-4.3 {each edge takes its slowest side state} -body {
    set records [concat [record A 200e-12 210e-12] [record A 250e-12 100e-12]]
    set arc [lindex [balance::ratios $records] 0]
    list [format %.0f [expr {[dict get $arc rise] * 1e12}]] [format %.0f [expr {[dict get $arc fall] * 1e12}]]
} -result {250 210}

test balance-4.4 {an arc with one edge only has no ratio} -body {
    balance::ratios [lrange [record A 200e-12 210e-12] 0 0]
} -returnCodes error -result {arc A -> Y has no fall, so it has no ratio}

# HAND CALCULATION
# One real run of geral_latbit_1. Each delay measure of its deck is sorted
# by the input and output nets and the output edge that the deck gives it,
# the slowest of each edge is taken from the log, and the ratios are
# worked out here.
proc deck_delays {deck} {
    set delays [dict create]
    foreach line [split $deck \n] {
        if {[regexp {^\.meas tran (delay_\w+) trig v\(k\d+_(\w+)\) .* targ v\(k\d+_(\w+)\) .* (rise|fall)=1$} \
                $line -> name input output edge]} {
            dict set delays $name [list $input $output $edge]
        }
    }
    return $delays
}

proc hand_ratios {deck log} {
    set figures [ngspice_figures $log]
    set slowest [dict create]
    dict for {name arc} [deck_delays $deck] {
        lassign $arc input output edge
        set delay [ngspice_figure $figures $name]
        if {![dict exists $slowest $input $output $edge] || $delay > [dict get $slowest $input $output $edge]} {
            dict set slowest $input $output $edge $delay
        }
    }
    set ratios [dict create]
    dict for {input outputs} $slowest {
        dict for {output edges} $outputs {
            set rise [dict get $edges rise]
            set fall [dict get $edges fall]
            dict set ratios [list $input $output] [list $rise $fall [expr {max($rise / $fall, $fall / $rise)}]]
        }
    }
    return $ratios
}

set latbit [run_bench geral_latbit_1 [settings geral_latbit_1]]
set latbit_folder [lindex $latbit 3]

test balance-5.1 {every arc's printed delays and ratio, and the imbalance, are those worked out by hand} -body {
    set deck [read_text [file join $latbit_folder deck.sp]]
    set log [read_text [file join $latbit_folder ngspice.log]]
    set printed [printed_arcs [lindex $latbit 1]]
    set worst 0
    set wrong {}
    dict for {arc hand} [hand_ratios $deck $log] {
        lassign $hand rise fall ratio
        set worst [expr {max($worst, $ratio)}]
        set keys [lsearch -all -inline -glob [dict keys $printed] "[lindex $arc 0]* [lindex $arc 1]"]
        if {[llength $keys] != 1} {
            lappend wrong "$arc is printed [llength $keys] times"
            continue
        }
        lassign [dict get $printed [lindex $keys 0]] printedRise printedFall printedRatio
        if {abs($printedRise - $rise * 1e12) > 0.006 || abs($printedFall - $fall * 1e12) > 0.006
                || abs($printedRatio - $ratio) > 1e-3} {
            lappend wrong "$arc: printed $printedRise $printedFall $printedRatio, by hand [expr {$rise * 1e12}]\
                [expr {$fall * 1e12}] $ratio"
        }
    }
    list [dict size $printed] $wrong [expr {abs([imbalance $latbit] - $worst) < 1e-3}]
} -result {2 {} 1}

set latrd [run_bench geral_latrd_1 [settings geral_latrd_1]]

test balance-5.2 {geral_latrd_1's enable arcs start from the opposite level left on the floating Z} -body {
    set folder [lindex $latrd 3]
    set figures [ngspice_figures [read_text [file join $folder ngspice.log]]]
    set swings {}
    dict for {name arc} [deck_delays [read_text [file join $folder deck.sp]]] {
        if {[lindex $arc 0] eq "RE"} {
            regsub ^delay_ $name {} suffix
            set swing [expr {[ngspice_figure $figures after_$suffix] - [ngspice_figure $figures before_$suffix]}]
            lappend swings [expr {abs($swing) > 0.8 * $vdd}]
        }
    }
    list [lsort -unique $swings] [llength $swings] [dict exists [printed_arcs [lindex $latrd 1]] {RE/REB Z}] \
        [regexp -line {^RE/REB -> Z disable: left out} [lindex $latrd 1]] [string is double -strict [imbalance $latrd]]
} -result {1 6 1 1 1}

# OWN DECK
# The D -> Q arc of geral_latbit_1 in a deck written here, so that a wrong
# ramp, load or threshold in the bench moves its printed delays off these.
# With WE high and WEB low the latch is transparent, and m follows D from
# the operating point, so each edge has exactly one side state.
proc subckt_ports {path cell} {
    foreach {number text} [spice_lines $path] {
        set words [regexp -all -inline {\S+} $text]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            return [lsearch -all -inline -not -regexp [lrange $words 2 end] =]
        }
    }
    error "$path has no .subckt $cell"
}

proc transparent_delays {netlist} {
    global scratch runs vdd
    set drive 1
    set ramp [expr {0.1e-9 / 0.6}]      ;# 0.1 ns from 20 to 80%
    set load [expr {$drive * 9e-15}]
    set half [expr {0.5 * $vdd}]
    set start 2e-9
    set stop 4e-9

    set lines [list "* geral_latbit_1 D to Q with WE high" [ngspice_models tt] ".temp 25" ".include $netlist" "" \
        "vpwr vpwr 0 $vdd" "vwe we 0 $vdd" "vweb web 0 0"]
    set measures {}
    foreach edge {rise fall} from [list 0 $vdd] to [list $vdd 0] {
        set nodes [dict create D d_$edge WE we WEB web VPWR vpwr VPB vpwr VGND 0 VNB 0 Q q_$edge]
        set connections {}
        foreach port [subckt_ports $netlist geral_latbit_1] {
            if {![dict exists $nodes $port]} {
                error "port $port of geral_latbit_1 is not connected"
            }
            lappend connections [dict get $nodes $port]
        }
        lappend lines "" "vd_$edge d_$edge 0 pwl(0 $from $start $from [expr {$start + $ramp}] $to)" \
            "x$edge $connections geral_latbit_1" "c$edge q_$edge 0 $load"
        lappend measures ".meas tran $edge trig v(d_$edge) val=$half td=$start $edge=1\
            targ v(q_$edge) val=$half td=$start $edge=1"
    }
    lappend lines "" ".tran 1e-12 $stop 0 1e-12" {*}$measures ".end"

    set folder [file join $scratch run[incr runs]]
    file mkdir $folder
    set figures [ngspice_figures [ngspice_run $folder [join $lines \n]]]
    return [list [ngspice_figure $figures rise] [ngspice_figure $figures fall]]
}

test balance-5.3 {geral_latbit_1's printed D -> Q delays are within 1 ps of those of a deck written here} -body {
    set pattern {^D -> Q: rise ([0-9.]+) ps \((.*)\), fall ([0-9.]+) ps \((.*)\), ratio}
    if {![regexp -line $pattern [lindex $latbit 1] -> printedRise riseSide printedFall fallSide]} {
        error "the bench printed no D -> Q arc"
    }
    lassign [transparent_delays [file join $netlists geral_latbit_1.spice]] rise fall
    set wrong {}
    foreach edge {rise fall} printed [list $printedRise $printedFall] own [list $rise $fall] {
        if {abs($printed - $own * 1e12) > 1.0} {
            lappend wrong [format "%s: printed %.2f ps, own deck %.2f ps" $edge $printed [expr {$own * 1e12}]]
        }
    }
    list $riseSide $fallSide $wrong
} -result {{WE 1, m 1} {WE 1, m 0} {}}

# CANNED LOGS
# The deck of the real run with a stand-in ngspice that prints the log of
# that run, edited. Each edit must match exactly once.
set canned_deck [read_text [file join $latbit_folder deck.sp]]
set canned_log [read_text [file join $latbit_folder ngspice.log]]
regexp -line {^\.meas tran delay_1_1 .* td=(\S+) } $canned_deck -> arc_start

proc edit {text pattern replacement} {
    if {[regsub -line -- $pattern $text $replacement text] != 1} {
        error "the pattern $pattern is not in the log exactly once"
    }
    return $text
}

proc canned_run {edits {status 0}} {
    global canned_log scratch runs env
    set text $canned_log
    foreach {pattern replacement} $edits {
        set text [edit $text $pattern $replacement]
    }
    set folder [file join $scratch canned[incr runs]]
    file mkdir $folder
    write_text [file join $folder ngspice.log] $text
    write_text [file join $folder ngspice] "#!/bin/sh\ncat '[file join $folder ngspice.log]'\nexit $status\n"
    file attributes [file join $folder ngspice] -permissions 0755
    return [run_bench geral_latbit_1 [settings geral_latbit_1] $folder:$env(PATH)]
}

# A delay line of the log, with its targ and trig times
proc measured {name} {
    global canned_log
    if {![regexp -line "^$name\\s+=\\s+(\\S+) targ=\\s+(\\S+) trig=\\s+(\\S+)\$" $canned_log -> delay targ trig]} {
        error "no line $name in the log"
    }
    return [list $delay $targ $trig]
}

proc delay_line {name targ trig} {
    return [format "%-20s=  %.9e targ=  %.9e trig=  %.9e" $name [expr {$targ - $trig}] $targ $trig]
}

# The first rise and fall measures of geral_latbit_1's D -> Q arc
set rise_name {}
set fall_name {}
dict for {name arc} [deck_delays $canned_deck] {
    lassign $arc input output edge
    if {$input eq "D" && [set ${edge}_name] eq {}} {
        set ${edge}_name $name
    }
}

proc moved_targ {name offset} {
    global arc_start
    lassign [measured $name] delay targ trig
    set targ [expr {$arc_start + $balance::window + $offset}]
    return [list "^$name\\s+=.*\$" [delay_line $name $targ $trig]]
}

proc moved_trig {name offset} {
    global arc_start
    lassign [measured $name] delay targ trig
    set trig [expr {$arc_start + $balance::ramp + $offset}]
    return [list "^$name\\s+=.*\$" [delay_line $name $targ $trig]]
}

proc scaled {name other factor} {
    lassign [measured $name] delay targ trig
    set targ [expr {$trig + $factor * [lindex [measured $other] 0]}]
    return [list "^$name\\s+=.*\$" [delay_line $name $targ $trig]]
}

test balance-6.1 {the unedited log gives the figure of the real run} -body {
    expr {[imbalance [canned_run {}]] == [imbalance $latbit]}
} -result 1

test balance-6.2 {an output that crosses 1 ps inside the window is a delay} -body {
    string is double -strict [imbalance [canned_run [moved_targ $fall_name -1e-12]]]
} -result 1

test balance-6.3 {an output that crosses 1 ps past the window fails the bench} -body {
    failure [canned_run [moved_targ $fall_name 1e-12]]
} -match glob -result {balance: the output of D -> Q fall * past the window of 2e-09 s}

test balance-6.4 {an input that crosses 1 ps before the end of its ramp is a delay} -body {
    string is double -strict [imbalance [canned_run [moved_trig $rise_name -1e-12]]]
} -result 1

test balance-6.5 {an input that crosses 1 ps after the end of its ramp fails the bench} -body {
    failure [canned_run [moved_trig $rise_name 1e-12]]
} -match glob -result {balance: the input of D -> Q rise * off its ramp}

set before_rise "before_[string range $rise_name 6 end]"
set inside [format %.4f [expr {$balance::margin * $vdd - 0.001}]]
set outside [format %.4f [expr {$balance::margin * $vdd + 0.001}]]

test balance-6.6 "an output $inside V off its rail before the arc is at its level" -body {
    string is double -strict [imbalance [canned_run [list "^$before_rise\\s+=.*\$" "$before_rise = $inside"]]]
} -result 1

test balance-6.7 "an output $outside V off its rail before the arc fails the bench" -body {
    failure [canned_run [list "^$before_rise\\s+=.*\$" "$before_rise = $outside"]]
} -match glob -result "balance: the output of D -> Q rise * is at $outside V before the arc, not at 0 V"

test balance-6.8 {a rise-heavy arc sets the imbalance as rise over fall} -body {
    set result [canned_run [scaled $rise_name $fall_name 2.5]]
    list [imbalance $result] [lindex [dict get [printed_arcs [lindex $result 1]] {D Q}] 3]
} -result {2.5000 {rise over fall}}

test balance-6.9 {a fall-heavy arc sets the imbalance as fall over rise} -body {
    set result [canned_run [scaled $fall_name $rise_name 2.5]]
    list [imbalance $result] [lindex [dict get [printed_arcs [lindex $result 1]] {D Q}] 3]
} -result {2.5000 {fall over rise}}

# BROKEN MEASUREMENTS
# Each must fail the bench, and no imbalance may be printed
test balance-7.1 {a failed measure fails the bench} -body {
    failure [canned_run [list "^$fall_name\\s+=.*\$" \
        "Error: measure  $fall_name  trig(TARG) : out of interval\n .meas tran $fall_name failed!"]]
} -match glob -result "balance: ngspice: Error: measure  $fall_name *"

test balance-7.2 {a garbled number fails the bench} -body {
    failure [canned_run [list "^($rise_name\\s+=\\s+\[0-9.\]+)e" {\1xe}]]
} -match glob -result "balance: the measure $rise_name is not a number*"

test balance-7.3 {a missing line fails the bench} -body {
    failure [canned_run [list "^after_[string range $fall_name 6 end]\\s+=.*\n" {}]]
} -result "balance: ngspice printed no after_[string range $fall_name 6 end]"

test balance-7.4 {a line without its equals sign fails the bench} -body {
    failure [canned_run [list "^($rise_name\\s+)=" {\1}]]
} -match glob -result "balance: garbled line among the measures: $rise_name *"

test balance-7.5 {a delay line without its trig time fails the bench} -body {
    failure [canned_run [list "^($rise_name\\s+=.*) trig=.*\$" {\1}]]
} -match glob -result "balance: the measure $rise_name has no targ and trig times*"

# ngspice prints seven digits, so times past 10 ns are rounded to 0.01 ps
proc offset_delay {name offset} {
    lassign [measured $name] delay targ trig
    return [list "^$name\\s+=\\s+\\S+" [format "$name = %.9e" [expr {$targ - $trig + $offset}]]]
}

test balance-7.6 {a delay 0.01 ps off its trig and targ times is taken} -body {
    string is double -strict [imbalance [canned_run [offset_delay $rise_name 1e-14]]]
} -result 1

test balance-7.7 {a delay 0.03 ps off its trig and targ times fails the bench} -body {
    failure [canned_run [offset_delay $rise_name 3e-14]]
} -match glob -result "balance: the delay of D -> Q rise * which its trig and targ times do not give"

test balance-7.8 {a log without the measures' heading fails the bench} -body {
    failure [canned_run {{^\s*Measurements for Transient Analysis.*$} {}}]
} -result {balance: ngspice printed no measurements}

test balance-7.9 {a measure printed twice fails the bench} -body {
    failure [canned_run [list "^($rise_name\\s+=.*)\$" "\\1\n\\1"]]
} -result "balance: the measure $rise_name is printed twice"

test balance-7.10 {an ngspice that exits non-zero fails the bench} -body {
    failure [canned_run {} 1]
} -match glob -result {balance: ngspice did not run to its end*}

test balance-7.11 {a netlist without the .subckt fails the bench} -body {
    set path [file join $scratch no_subckt.spice]
    set text [read_text [file join $netlists geral_latbit_1.spice]]
    write_text $path [edit [edit $text {^\.subckt .*$} {}] {^\.ends.*$} {}]
    failure [run_bench geral_latbit_1 [dict replace [settings geral_latbit_1] SIGNOFF_NETLIST $path]]
} -result "balance: [file join $scratch no_subckt.spice] has no .subckt geral_latbit_1"

test balance-7.12 {a machine without ngspice fails the bench} -body {
    failure [run_bench geral_latbit_1 [settings geral_latbit_1] /usr/bin:/bin]
} -match glob -result {balance: ngspice did not run to its end*}

test balance-7.13 {a missing supply setting fails the bench} -body {
    failure [run_bench geral_latbit_1 [dict replace [settings geral_latbit_1] SIGNOFF_VDD {}]]
} -result {balance: SIGNOFF_VDD is not set}

test balance-7.14 {a cell without a description fails the bench} -body {
    failure [run_bench geral_missing_1 [settings geral_latbit_1]]
} -result "balance: no description [file join $root cells geral_missing_1.tcl]"

file delete -force $scratch
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed

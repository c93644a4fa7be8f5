package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib project.tcl]
set procedures_only 1
source [file join $root char verilog.tcl]

set script [file join $root char verilog.tcl]
set cases [file join $here cases]
set sample [file join $cases geral__tt_025C_1v80.lib]
set scratch [scratch_folder]
set runs 0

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

set sampleText [read_text $sample]
set cells {geral_latbit_1 geral_latrd_1 geral_rdrv_4 geral_camx_1}

# RUNS
# The command on a Liberty text, into a fresh folder. Returns the exit
# code, the output and error output together, and the output folder.
proc run_generator {text {cells {}}} {
    global scratch runs
    set folder [file join $scratch run[incr runs]]
    file mkdir $folder
    set path [file join $folder case.lib]
    write_text $path $text
    return [run_on $path [file join $folder out] $cells]
}

proc run_on {path output cells} {
    global script
    set status [catch {exec tclsh $script $path $output {*}$cells 2>@1} text options]
    regsub {\nchild process exited abnormally$} $text {} text
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error $text
        }
    }
    return [list $code [string trim $text] $output]
}

# A failed run exits 1, writes no folder and prints one message
proc failure {result} {
    lassign $result code text output
    if {$code != 1} {
        error "the generator exited $code: $text"
    }
    if {[file exists $output]} {
        error "the generator wrote $output: [folder_contents $output]"
    }
    return $text
}

# The models of a Liberty text by the procedures, as cell -> text
proc generate {text {cells {}}} {
    set verilog::source case.lib
    return [verilog::models [liberty_reader::parse $text case.lib] $cells]
}

# Specify lines of a model, without their indent
proc specify_lines {model} {
    if {![regexp {\n    specify\n(.*?)\n    endspecify\n} $model -> body]} {
        error "no specify block"
    }
    return [lmap line [split $body \n] {string trim $line}]
}

proc model_specify {text cell} {
    return [specify_lines [dict get [generate $text] $cell]]
}

# LIBERTY EDITS
# Lines are counted from 1, as the messages count them
proc line_of_text {text number} {
    return [lindex [split $text \n] $number-1]
}

# FROM must be on the line, so that an edit cannot land on a line that
# moved
proc change_line {text number from to} {
    set line [line_of_text $text $number]
    if {[string first $from $line] < 0} {
        error "line $number does not hold '$from': $line"
    }
    set line [string map [list $from $to] $line]
    return [join [lreplace [split $text \n] $number-1 $number-1 $line] \n]
}

# Makes the row on line NUMBER the last of its values table
proc end_rows {text number} {
    return [change_line $text $number "\", \\" "\");"]
}

proc drop_lines {text first last} {
    return [join [lreplace [split $text \n] $first-1 $last-1] \n]
}

proc insert_lines {text after lines} {
    return [join [linsert [split $text \n] $after {*}[split $lines \n]] \n]
}

# The timing groups of a pin in the sample, each as {line end}
proc timing_spans {cell pin} {
    global sampleText
    set library [liberty_reader::parse $sampleText sample]
    foreach group [liberty_reader::groups $library cell] {
        if {[dict get $group args] ne $cell} {
            continue
        }
        foreach pinGroup [liberty_reader::groups $group pin] {
            if {[dict get $pinGroup args] eq $pin} {
                return [lmap timing [liberty_reader::groups $pinGroup timing] {
                    list [dict get $timing line] [dict get $timing end]
                }]
            }
        }
    }
    error "no pin $pin of $cell"
}

# The text with two timing groups exchanged, the first above the second
proc swap_spans {text first second} {
    set lines [split $text \n]
    lassign $first firstStart firstEnd
    lassign $second secondStart secondEnd
    set upper [lrange $lines $firstStart-1 $firstEnd-1]
    set lower [lrange $lines $secondStart-1 $secondEnd-1]
    set lines [lreplace $lines $secondStart-1 $secondEnd-1 {*}$upper]
    set lines [lreplace $lines $firstStart-1 $firstEnd-1 {*}$lower]
    return [join $lines \n]
}

# The fourth entry of a values row as the Liberty writes it
proc fourth_entry {text number} {
    return [string trim [lindex [split [line_of_text $text $number] ,] 3] " \"\\(values"]
}

# READER
test verilog-1.1 {groups, simple and complex attributes, comments, continuations and strings are read} -body {
    set text [join [list \
        "/* a comment */ library (demo) \{" \
        "    time_unit : \"1ns\" ;" \
        "    capacitive_load_unit (1, \"pf\");" \
        "    cell (x) \{ /* a comment over" \
        "       two lines */ area : 2.5;" \
        "        values (\"1, 2\", \\" \
        "                \"3, 4\");" \
        "    \}" \
        "\}"] \n]
    set library [liberty_reader::parse $text demo]
    set cell [lindex [liberty_reader::groups $library cell] 0]
    list [liberty_reader::describe $library] [liberty_reader::value $library time_unit] \
        [liberty_reader::arguments $library capacitive_load_unit] \
        [dict get $cell line] [dict get $cell end] [liberty_reader::value $cell area] \
        [liberty_reader::arguments $cell values] [liberty_reader::line_of $cell values]
} -result {{library (demo)} 1ns {1 pf} 4 8 2.5 {{1, 2} {3, 4}} 6}

test verilog-1.2 {the sample's cells are found on their lines, past every continuation and comment} -body {
    set library [liberty_reader::parse $sampleText sample]
    lmap cell [liberty_reader::groups $library cell] {list [dict get $cell args] [dict get $cell line] [dict get $cell end]}
} -result {{geral_latbit_1 57 295} {geral_latrd_1 297 704} {geral_rdrv_4 706 983} {geral_camx_1 985 1421}}

test verilog-1.3 {a syntax error names its line} -body {
    liberty_reader::parse [change_line $sampleText 425 {function :} function] sample
} -returnCodes error -result {sample line 425: expected ':' or '(' after function, found "!IQ"}

test verilog-1.4 {an unterminated string names the line where it opens} -body {
    liberty_reader::parse [change_line $sampleText 425 {"!IQ";} {"!IQ;}] sample
} -returnCodes error -result {sample line 425: unterminated string}

test verilog-1.5 {a group that is never closed names the line where it opens} -body {
    liberty_reader::parse [string range [string trimright $sampleText] 0 end-1] sample
} -returnCodes error -result {sample line 2: the group that opens here is not closed}

test verilog-1.6 {a complex attribute without its semicolon names its line} -body {
    liberty_reader::parse [change_line $sampleText 3 {("cmos");} {("cmos")}] sample
} -returnCodes error -result "sample line 4: expected ';' or '\{' after technology (...), found delay_model"

# TABLE ENTRIES
# Line 214 is the fourth row of geral_latbit_1's D to Q cell_rise and
# line 203 that of its cell_fall
test verilog-2.1 {the entry at the stated index is the one written, as read from the Liberty by hand} -body {
    list [fourth_entry $sampleText 214] [fourth_entry $sampleText 203] \
        [lindex [model_specify $sampleText geral_latbit_1] 0]
} -result {0.2721509000 0.3134426000 {(D +=> Q) = (0.2722, 0.3134);}}

test verilog-2.2 {the model states the index and its slew and load} -body {
    set model [dict get [generate $sampleText] geral_latbit_1]
    regexp -inline {// Delays are[^\n]*\n[^\n]*} $model
} -result {{// Delays are cell_rise and cell_fall at index_1 = 4 (0.1224745 ns) and
    // index_2 = 4 (0.0063 pF) of every table, counted from 1.}}

test verilog-2.3 {the last entry of the grid is taken} -setup {
    set verilog::index {7 7}
} -body {
    lindex [model_specify $sampleText geral_latbit_1] 0
} -cleanup {
    set verilog::index {4 4}
} -result {(D +=> Q) = (1.1127, 1.0052);}

test verilog-2.4 {index_1 one past the grid fails} -setup {
    set verilog::index {8 4}
} -body {
    generate $sampleText
} -cleanup {
    set verilog::index {4 4}
} -returnCodes error -result {case.lib line 208: cell_rise of geral_latbit_1 Q from D (combinational) has 7 entries in index_1, so index_1 = 8 is outside it}

test verilog-2.5 {index_2 one past the grid fails} -setup {
    set verilog::index {4 8}
} -body {
    generate $sampleText
} -cleanup {
    set verilog::index {4 4}
} -returnCodes error -result {case.lib line 208: cell_rise of geral_latbit_1 Q from D (combinational) has 7 entries in index_2, so index_2 = 8 is outside it}

# geral_latrd_1's RE to Z cell_fall of the enable arc (line 606) cut to
# three rows, which end on line 611, and index_1 (line 607) to three
# entries
test verilog-2.6 {a table of three rows fails the command, and nothing is written} -body {
    set text [end_rows [drop_lines $sampleText 612 615] 611]
    set text [change_line $text 607 {, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000} {}]
    failure [run_generator $text]
} -match glob -result {verilog: */case.lib line 606: cell_fall of geral_latrd_1 Z from RE (three_state_enable) has 3 entries in index_1, so index_1 = 4 is outside it}

# Line 517 is the last row of geral_latrd_1's D to Z cell_fall, whose
# values open on line 511
test verilog-2.7 {a table with one row fewer than index_1 fails, and nothing is written} -body {
    failure [run_generator [end_rows [drop_lines $sampleText 517 517] 516]]
} -match glob -result {verilog: */case.lib line 511: cell_fall of geral_latrd_1 Z from D (combinational) has 6 rows for the 7 entries of index_1}

test verilog-2.8 {a row with one entry fewer than index_2 fails} -body {
    generate [change_line $sampleText 214 {0.2721509000, } {}]
} -returnCodes error -result {case.lib line 211: a row of cell_rise of geral_latbit_1 Q from D (combinational) has 6 entries for the 7 of index_2}

test verilog-2.9 {a garbled number fails, and nothing is written} -body {
    failure [run_generator [change_line $sampleText 214 0.2721509000 0.27215O9000]]
} -match glob -result {verilog: */case.lib line 211: '0.27215O9000' in values of cell_rise is not a number}

test verilog-2.10 {a garbled number in index_1 fails} -body {
    generate [change_line $sampleText 209 0.1224745000 0.12.24745]
} -returnCodes error -result {case.lib line 209: '0.12.24745' in index_1 of cell_rise is not a number}

test verilog-2.11 {a missing file fails, and nothing is written} -body {
    failure [run_on [file join $scratch missing.lib] [file join $scratch missing] {}]
} -result "verilog: no Liberty file [file join $scratch missing.lib]"

test verilog-2.12 {a cell with no timing fails, and nothing is written} -body {
    set text $sampleText
    foreach span [lreverse [timing_spans geral_rdrv_4 Z]] {
        set text [drop_lines $text {*}$span]
    }
    failure [run_generator $text]
} -match glob -result {verilog: */case.lib line 706: geral_rdrv_4 has no timing}

test verilog-2.13 {a Liberty syntax error fails the command with its line, and nothing is written} -body {
    failure [run_generator [change_line $sampleText 425 {function :} function]]
} -match glob -result {verilog: */case.lib line 425: expected ':' or '(' after function, found "!IQ"}

# Line 210 is index_2 of geral_latbit_1's D to Q cell_rise
test verilog-2.14 {tables of different loads at the index name their own on each path} -body {
    set model [dict get [generate [change_line $sampleText 210 0.0063000000 0.0064000000] geral_latbit_1] geral_latbit_1]
    list [regexp -inline {// Delays are[^\n]*\n[^\n]*} $model] [specify_lines $model]
} -result {{{// Delays are cell_rise and cell_fall at index_1 = 4 and
    // index_2 = 4 of every table, counted from 1.}} {{(D +=> Q) = (0.2722, 0.3134);  // 0.1224745 ns, 0.0064 pF and 0.1224745 ns, 0.0063 pF} {(posedge WE => (Q : D)) = (0.2514, 0.2787);  // 0.1224745 ns, 0.0063 pF}}}

# Line 668 is index_2 of geral_latrd_1's disable cell_rise
test verilog-2.15 {a three-state path names the loads of its disable tables as well} -body {
    lindex [model_specify [change_line $sampleText 668 0.0063000000 0.0064000000] geral_latrd_1] 2
} -result {(RE => Z) = (0.1243, 0.1119, 0.1243, 0.1243, 0.1119, 0.1119);  // 0.1224745 ns, 0.0063 pF and 0.1224745 ns, 0.0064 pF}

# Line 214 is the fourth row of geral_latbit_1's D to Q cell_rise
test verilog-2.16 {a negative delay fails} -body {
    generate [change_line $sampleText 214 0.2721509000 -0.2721509000]
} -returnCodes error -result {case.lib line 211: cell_rise of geral_latbit_1 Q from D (combinational) is negative at the stated index}

test verilog-2.17 {a time unit other than 1ns fails} -body {
    generate [change_line $sampleText 6 1ns 1ps]
} -returnCodes error -result {case.lib line 6: time_unit is '1ps', where 1ns is needed}

# PATHS
# geral_camx_1's D to MATCH has two groups: when SL (cell_rise row 4 on
# line 1238, cell_fall on 1227) and when !SL (1289 and 1278)
set camxPaths [list \
    {if (SL) (D +=> MATCH) = (0.3083, 0.4357);} \
    {if (~SL) (D -=> MATCH) = (0.4788, 0.3935);}]

test verilog-3.1 {the two D to MATCH groups of unequal delays each have their own path, as read by hand} -body {
    list [lmap number {1238 1227 1289 1278} {fourth_entry $sampleText $number}] \
        [lrange [model_specify $sampleText geral_camx_1] 0 1]
} -result [list {0.3083352000 0.4356871000 0.4788293000 0.3935084000} $camxPaths]

test verilog-3.2 {with the two D to MATCH groups exchanged, each keeps its own path} -body {
    lassign [timing_spans geral_camx_1 MATCH] first second
    set lines [model_specify [swap_spans $sampleText $first $second] geral_camx_1]
    list [lindex $lines 0] [lindex $lines 1]
} -result [lreverse $camxPaths]

test verilog-3.3 {with D to Z and WE to Z exchanged, each keeps its own path} -body {
    lassign [timing_spans geral_latrd_1 Z] first second
    lrange [model_specify [swap_spans $sampleText $first $second] geral_latrd_1] 0 1
} -result {{(posedge WE => (Z : D)) = (0.3423, 0.3648);} {(D -=> Z) = (0.3749, 0.3805);}}

test verilog-3.4 {a when becomes an if, and a path without one has none} -body {
    set text [change_line $sampleText 1269 {"SL"} {"SL&!SLB"}]
    set lines [model_specify $text geral_camx_1]
    list [lindex $lines 0] [lindex $lines 3]
} -result {{if (SL & ~SLB) (D +=> MATCH) = (0.3083, 0.4357);} {(SL => MATCH) = (0.1772, 0.1674);}}

test verilog-3.5 {each timing type and sense takes its form} -body {
    model_specify $sampleText geral_latrd_1
} -result {{(D -=> Z) = (0.3749, 0.3805);} {(posedge WE => (Z : D)) = (0.3423, 0.3648);} {(RE => Z) = (0.1243, 0.1119, 0.1243, 0.1243, 0.1119, 0.1119);}}

# Lines 672 and 661 are the fourth rows of geral_latrd_1's disable
# cell_rise and cell_fall, which the sample gives the enable's values
test verilog-3.6 {the disable arc fills the 0z and 1z places of the three-state path} -body {
    set text [change_line $sampleText 672 0.1243453000 0.5555000000]
    set text [change_line $text 661 0.1119088000 0.6666000000]
    lindex [model_specify $text geral_latrd_1] 2
} -result {(RE => Z) = (0.1243, 0.1119, 0.5555, 0.1243, 0.6666, 0.1119);}

test verilog-3.7 {an enable arc without a disable arc gives a rise and a fall} -body {
    lassign [timing_spans geral_latrd_1 Z] first second enable disable
    lindex [model_specify [drop_lines $sampleText {*}$disable] geral_latrd_1] 2
} -result {(RE => Z) = (0.1243, 0.1119);}

test verilog-3.8 {a disable arc without its enable arc fails} -body {
    lassign [timing_spans geral_latrd_1 Z] first second enable disable
    generate [drop_lines $sampleText {*}$enable]
} -returnCodes error -result {case.lib line 605: three_state_disable timing of geral_latrd_1 Z from RE has no three_state_enable beside it}

test verilog-3.9 {two groups of one path fail} -body {
    lassign [timing_spans geral_latbit_1 Q] first
    set lines [lrange [split $sampleText \n] [lindex $first 0]-1 [lindex $first 1]-1]
    generate [insert_lines $sampleText [lindex $first 1] [join $lines \n]]
} -returnCodes error -result {case.lib line 245: timing of geral_latbit_1 Q from D (combinational) repeats the path of line 196}

test verilog-3.10 {a timing type that the generator does not model fails} -body {
    generate [change_line $sampleText 292 rising_edge min_pulse_width]
} -returnCodes error -result {case.lib line 292: timing_type min_pulse_width of geral_latbit_1 Q is not modelled by the generator}

# SETUP AND HOLD
# A constraint table whose entry at row R and column C is
# BASE + R / 100 + C / 1000
proc constraint_table {name base} {
    set axis {"0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000"}
    set rows {}
    for {set row 1} {$row <= 7} {incr row} {
        set entries {}
        for {set column 1} {$column <= 7} {incr column} {
            lappend entries [format %.10f [expr {$base + $row / 100.0 + $column / 1000.0}]]
        }
        lappend rows "\"[join $entries {, }]\""
    }
    return [join [list \
        "                $name (\"vio_7_7\") \{" \
        "                    index_1($axis);" \
        "                    index_2($axis);" \
        "                    values([join $rows ", \\\n                           "]);" \
        "                \}"] \n]
}

proc constraint_group {type base {when {}}} {
    set lines [list "            timing () \{" \
        [constraint_table rise_constraint $base] \
        [constraint_table fall_constraint [expr {$base + 0.5}]] \
        "                related_pin : \"WE\";" \
        "                timing_type : \"$type\";"]
    if {$when ne {}} {
        lappend lines "                when : \"$when\";"
    }
    lappend lines "            \}"
    return [join $lines \n]
}

# The template goes after line 38, the groups into geral_latbit_1's pin D
# before its closing brace on line 117
proc with_constraints {groups} {
    global sampleText
    set template [join [list \
        "    lu_table_template (\"vio_7_7\") \{" \
        "        variable_1 : \"related_pin_transition\";" \
        "        variable_2 : \"constrained_pin_transition\";" \
        "        index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2(\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}"] \n]
    set text [insert_lines $sampleText 116 [join $groups \n]]
    return [insert_lines $text 38 $template]
}

test verilog-4.1 {setup and hold become $setup and $hold checks at the stated index} -body {
    set text [with_constraints [list [constraint_group setup_falling 0.1] [constraint_group hold_falling 0.2]]]
    lrange [model_specify $text geral_latbit_1] 2 end
} -result {{$setup(posedge D, negedge WE, 0.1440);  // rise_constraint at 0.1224745 ns and 0.1224745 ns} {$setup(negedge D, negedge WE, 0.6440);  // fall_constraint at 0.1224745 ns and 0.1224745 ns} {$hold(negedge WE, posedge D, 0.2440);  // rise_constraint at 0.1224745 ns and 0.1224745 ns} {$hold(negedge WE, negedge D, 0.7440);  // fall_constraint at 0.1224745 ns and 0.1224745 ns}}

test verilog-4.2 {a constraint with a when is conditioned on its reference edge} -body {
    set text [with_constraints [list [constraint_group setup_rising 0.1 !WEB]]]
    lindex [model_specify $text geral_latbit_1] 2
} -result {$setup(posedge D, posedge WE &&& ~WEB, 0.1440);  // rise_constraint at 0.1224745 ns and 0.1224745 ns}

test verilog-4.3 {a negative limit fails, because $hold takes none} -body {
    generate [with_constraints [list [constraint_group hold_falling -0.2]]]
} -returnCodes error -result {case.lib line 127: rise_constraint of geral_latbit_1 D from WE (hold_falling) is -0.1560 ns at the stated index, and $hold takes no negative limit}

test verilog-4.4 {a constraint table on a template of delay variables fails} -body {
    set text [with_constraints [list [constraint_group setup_falling 0.1]]]
    generate [change_line $text 40 related_pin_transition input_net_transition]
} -returnCodes error -result {case.lib line 40: variable_1 of template vio_7_7 is 'input_net_transition', which rise_constraint cannot take}

# MODELS
# The ports of the models that were written by hand before the generator
set ports {
    geral_latbit_1 {
        {input  wire D,} {input  wire WE,} {input  wire WEB,}
        `ifdef {inout  wire VPWR,} {inout  wire VGND,} {inout  wire VPB,} {inout  wire VNB,} `endif
        {output reg  Q}
    }
    geral_latrd_1 {
        {input  wire D,} {input  wire WE,} {input  wire WEB,} {input  wire RE,} {input  wire REB,}
        `ifdef {inout  wire VPWR,} {inout  wire VGND,} {inout  wire VPB,} {inout  wire VNB,} `endif
        {output wire Z}
    }
    geral_rdrv_4 {
        {input  wire A,} {input  wire RE,} {input  wire REB,}
        `ifdef {inout  wire VPWR,} {inout  wire VGND,} {inout  wire VPB,} {inout  wire VNB,} `endif
        {output wire Z}
    }
    geral_camx_1 {
        {input  wire D,} {input  wire WE,} {input  wire WEB,} {input  wire SL,} {input  wire SLB,}
        `ifdef {inout  wire VPWR,} {inout  wire VGND,} {inout  wire VPB,} {inout  wire VNB,} `endif
        {output wire MATCH}
    }
}

proc header_of {model} {
    if {![regexp {^([^\n]*)\n`timescale 1ns / 1ps\n`default_nettype none\n\nmodule (\S+) \(\n(.*?)\n\);\n} $model -> first name body]} {
        error "no module header"
    }
    set lines [lmap line [split $body \n] {
        expr {[string match `* $line] ? [lindex $line 0] : [string trim $line]}
    }]
    return [list $first $name $lines]
}

test verilog-5.1 {each model keeps the module, ports and directives of the hand-written one} -body {
    set models [generate $sampleText]
    set differences {}
    foreach cell $cells {
        lassign [header_of [dict get $models $cell]] first name lines
        if {$name ne $cell || $lines ne [lrange [dict get $ports $cell] 0 end]} {
            lappend differences "$cell: $name $lines"
        }
        if {![string match "*\n\nendmodule\n\n`default_nettype wire\n" [dict get $models $cell]]} {
            lappend differences "$cell: ending"
        }
    }
    join $differences \n
} -result {}

test verilog-5.2 {each model's first line is one sentence naming the generator and the typical Liberty} -body {
    set models [generate $sampleText]
    lmap cell $cells {lindex [header_of [dict get $models $cell]] 0}
} -result {{// Model of a latch, generated by char/verilog.tcl from the typical Liberty.} {// Model of a latch with a three-state output, generated by char/verilog.tcl from the typical Liberty.} {// Model of a combinational cell with a three-state output, generated by char/verilog.tcl from the typical Liberty.} {// Model of a latch with output logic, generated by char/verilog.tcl from the typical Liberty.}}

# The body between the ports and the timing section
proc function_of {model} {
    regexp {\n\);\n\n(.*?)\n\n    // TIMING} $model -> body
    return $body
}

test verilog-5.3 {the function is the Liberty's, with the latch state IQ as a reg} -body {
    set models [generate $sampleText]
    join [lmap cell $cells {function_of [dict get $models $cell]}] \n--\n
} -result [join {
    {    reg IQ;}
    {}
    {    always @(*)}
    {        if (WE)}
    {            IQ = D;}
    {}
    {    always @(*)}
    {        Q = IQ;}
    --
    {    reg IQ;}
    {}
    {    always @(*)}
    {        if (WE)}
    {            IQ = D;}
    {}
    {    assign Z = RE ? ~IQ : 1'bz;}
    --
    {    assign Z = RE ? ~A : 1'bz;}
    --
    {    reg IQ;}
    {}
    {    always @(*)}
    {        if (WE)}
    {            IQ = D;}
    {}
    {    assign MATCH = ~((IQ & ~SL) | (~IQ & SL));}
} \n]

test verilog-5.4 {a three_state that is not a plain complement keeps its sense} -body {
    set text [change_line $sampleText 834 {"!RE"} {"!RE|REB"}]
    function_of [dict get [generate $text geral_rdrv_4] geral_rdrv_4]
} -result {    assign Z = (~RE | REB) ? 1'bz : ~A;}

test verilog-5.5 {a function that names an unknown pin fails} -body {
    generate [change_line $sampleText 778 {"!A"} {"!A&B"}]
} -returnCodes error -result {case.lib line 778: function of geral_rdrv_4 Z '!A&B' names B, which is not an input pin or the latch state}

test verilog-5.6 {only the named cells are written} -body {
    lassign [run_generator $sampleText {geral_rdrv_4 geral_latbit_1}] code text output
    list $code [folder_contents $output]
} -result {0 {geral_latbit_1.v geral_rdrv_4.v}}

test verilog-5.7 {an unknown cell fails, and nothing is written} -body {
    failure [run_generator $sampleText {geral_rdrv_4 geral_missing_1}]
} -match glob -result {verilog: no cell geral_missing_1 in */case.lib}

test verilog-5.8 {the committed models are the generator's output from the committed typical Liberty} -body {
    set models [generate [read_text [file join $root lib geral__tt_025C_1v80.lib]]]
    lmap cell $cells {
        expr {[dict get $models $cell] eq [read_text [file join $root verilog $cell.v]] ? "$cell same" : "$cell differs"}
    }
} -result [lmap cell $cells {list $cell same}]

# ICARUS
set icarusModels [file join $scratch icarus]
lassign [run_on $sample $icarusModels {}] icarusCode icarusText

# Icarus reads $setup and $hold but does not run them, and warns so on
# every compile. That warning is the only output let through.
proc icarus {arguments} {
    set status [catch {exec iverilog -g2005 {*}$arguments 2>@1} text]
    set lines {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {: warning: Timing checks are not supported\.$} $line]} {
            lappend lines $line
        }
    }
    return [list $status [join $lines \n]]
}

proc compile_models {folder cells} {
    global scratch
    set results {}
    foreach cell $cells {
        set path [file join $folder $cell.v]
        foreach options {{-gspecify} {} {-gspecify -DUSE_POWER_PINS} {-DUSE_POWER_PINS}} {
            lassign [icarus [list {*}$options -o [file join $scratch $cell.vvp] $path]] status text
            if {$status || $text ne ""} {
                lappend results "$cell $options: $text"
            }
        }
    }
    return [join $results \n]
}

test verilog-6.1 {every model compiles in Icarus, with and without specify and power pins} -body {
    list $icarusCode [compile_models $icarusModels $cells]
} -result {0 {}}

test verilog-6.2 {a model with setup and hold checks compiles in Icarus} -body {
    set folder [file join $scratch checks]
    file mkdir $folder
    set text [with_constraints [list [constraint_group setup_falling 0.1] [constraint_group hold_falling 0.2 WEB]]]
    write_text [file join $folder geral_latbit_1.v] [dict get [generate $text geral_latbit_1] geral_latbit_1]
    compile_models $folder geral_latbit_1
} -result {}

# The testbench takes the model's own specify entries. RE's six delays
# are 01, 10, 0z, z1, 1z and z0.
test verilog-6.3 {a testbench writes and reads geral_latrd_1, and Z keeps the specify delays} -body {
    set model [read_text [file join $icarusModels geral_latrd_1.v]]
    set lines [specify_lines $model]
    set number {([0-9.]+)}
    regexp "\\(D -=> Z\\) = \\($number, $number\\);" $lines -> dRise dFall
    regexp "\\(posedge WE => \\(Z : D\\)\\) = \\($number, $number\\);" $lines -> weRise weFall
    regexp "\\(RE => Z\\) = \\($number, $number, $number, $number, $number, $number\\);" $lines \
        -> - - offFrom0 reRise offFrom1 reFall
    set parameters {}
    foreach {name value} [list D_RISE $dRise D_FALL $dFall WE_RISE $weRise WE_FALL $weFall \
            RE_RISE $reRise RE_FALL $reFall OFF_FROM_0 $offFrom0 OFF_FROM_1 $offFrom1] {
        lappend parameters -P geral_latrd_1_tb.$name=$value
    }
    set program [file join $scratch latrd.vvp]
    lassign [icarus [list -gspecify {*}$parameters -o $program [file join $icarusModels geral_latrd_1.v] \
        [file join $cases geral_latrd_1_tb.v]]] status text
    if {$status} {
        error $text
    }
    set output [exec vvp -n $program]
    lmap line [split $output \n] {expr {[regexp {^(ok|FAIL|failures)} $line] ? $line : [continue]}}
} -result {{ok read 1, Z falls} {ok read 1 ends} {ok read 0, Z rises} {ok read 0 ends} {ok D rises, Z falls} {ok D falls, Z rises} {ok WE writes 1, Z falls} {ok WE writes 0, Z rises} {failures = 0}}

file delete -force $scratch
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed

namespace eval verilog {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable index {4 4}                    ;# index_1 and index_2 of every table, counted from 1
    variable source {}                      ;# the Liberty file, for messages
    variable unsupported {ff ff_bank latch_bank statetable bus bundle test_cell}
}
source [file join $verilog::root char liberty_reader.tcl]

proc verilog::fail {line message} {
    variable source
    error "$source line $line: $message"
}

# COMMAND
proc verilog::main {arguments} {
    variable source
    if {[llength $arguments] < 2} {
        error "usage: tclsh char/verilog.tcl LIBERTY OUTPUT_FOLDER ?CELL ...?"
    }
    set names [lassign $arguments path folder]
    set source $path
    set library [liberty_reader::read_file $path]
    set models [models $library $names]

    # Every model is made before the first file is written
    file mkdir $folder
    dict for {name text} $models {
        set target [file join $folder $name.v]
        set channel [open $target w]
        puts -nonewline $channel $text
        close $channel
        puts $target
    }
}

# The text of each model, by cell name, for the named cells or for all
proc verilog::models {library names} {
    variable source
    units $library

    set cells [dict create]
    foreach cell [liberty_reader::groups $library cell] {
        dict set cells [lindex [dict get $cell args] 0] $cell
    }
    if {[llength $names] == 0} {
        set names [dict keys $cells]
    }
    if {[llength $names] == 0} {
        fail [dict get $library line] "the library has no cell"
    }

    set models [dict create]
    foreach name $names {
        if {![dict exists $cells $name]} {
            error "no cell $name in $source"
        }
        dict set models $name [model $library [dict get $cells $name]]
    }
    return $models
}

# Delays are printed in ns and loads named in pF
proc verilog::units {library} {
    set time [liberty_reader::value $library time_unit {}]
    if {$time ne "1ns"} {
        fail [liberty_reader::line_of $library time_unit] "time_unit is '$time', where 1ns is needed"
    }
    set load [liberty_reader::arguments $library capacitive_load_unit {}]
    if {[llength $load] != 2 || ![is_number [lindex $load 0]] || [lindex $load 0] != 1
        || [string tolower [lindex $load 1]] ne "pf"} {
        fail [liberty_reader::line_of $library capacitive_load_unit] \
            "capacitive_load_unit is ([join $load {, }]), where (1, pf) is needed"
    }
}

# CELL
proc verilog::model {library cell} {
    set name [lindex [dict get $cell args] 0]
    set line [dict get $cell line]
    foreach group [liberty_reader::groups $cell] {
        if {[dict get $group name] in $verilog::unsupported} {
            fail [dict get $group line] "$name has a [dict get $group name] group, which the generator does not model"
        }
    }

    # Pins
    set inputs {}
    set outputs {}
    set pins [dict create]
    foreach pin [liberty_reader::groups $cell pin] {
        foreach pinName [dict get $pin args] {
            set direction [liberty_reader::value $pin direction {}]
            switch -- $direction {
                input {lappend inputs $pinName}
                output {lappend outputs $pinName}
                default {
                    fail [liberty_reader::line_of $pin direction] "pin $pinName of $name has direction '$direction'"
                }
            }
            dict set pins $pinName $pin
        }
    }
    if {[llength $outputs] == 0} {
        fail $line "$name has no output pin"
    }
    set supplies [supplies $cell]

    # Storage
    set names [dict create]
    foreach pinName $inputs {
        dict set names $pinName [list name $pinName]
    }
    set latches [liberty_reader::groups $cell latch]
    if {[llength $latches] > 1} {
        fail [dict get [lindex $latches 1] line] "$name has more than one latch"
    }
    set latch {}
    if {[llength $latches]} {
        set latch [latch [lindex $latches 0] $names $name]
        lassign [dict get [lindex $latches 0] args] state complement
        dict set names $state [list name $state]
        if {$complement ne {}} {
            dict set names $complement [list not [list name $state]]
        }
    }

    # Outputs
    set functions [dict create]
    set enables [dict create]
    foreach pinName $outputs {
        set pin [dict get $pins $pinName]
        if {![liberty_reader::has $pin function]} {
            fail [dict get $pin line] "output $pinName of $name has no function"
        }
        dict set functions $pinName [expression [liberty_reader::value $pin function] $names \
            [liberty_reader::line_of $pin function] "function of $name $pinName"]
        if {[liberty_reader::has $pin three_state]} {
            dict set enables $pinName [expression [liberty_reader::value $pin three_state] $names \
                [liberty_reader::line_of $pin three_state] "three_state of $name $pinName"]
        }
    }

    set timing [timing $library $cell $name $inputs $outputs $pins $latch]

    # TEXT
    set text "// [summary $latch $functions $enables], generated by char/verilog.tcl from the typical Liberty.\n"
    append text "`timescale 1ns / 1ps\n`default_nettype none\n\nmodule $name (\n"
    foreach pinName $inputs {
        append text "    input  wire $pinName,\n"
    }
    if {[llength $supplies]} {
        append text "`ifdef USE_POWER_PINS\n"
        foreach supply $supplies {
            append text "    inout  wire $supply,\n"
        }
        append text "`endif\n"
    }
    set registers {}
    foreach pinName $outputs {
        set kind wire
        if {$latch ne {} && ![dict exists $enables $pinName]
                && [dict get $functions $pinName] eq [list name [dict get $latch state]]} {
            set kind "reg "
            lappend registers $pinName
        }
        set separator [expr {$pinName eq [lindex $outputs end] ? "" : ","}]
        append text "    output $kind $pinName$separator\n"
    }
    append text ");\n"

    if {$latch ne {}} {
        set state [dict get $latch state]
        append text "\n    reg $state;\n\n"
        append text "    always @(*)\n        if ([dict get $latch enable])\n            $state = [dict get $latch data];\n"
    }
    foreach pinName $registers {
        append text "\n    always @(*)\n        $pinName = [text [dict get $functions $pinName]];\n"
    }
    set assigns {}
    foreach pinName $outputs {
        if {$pinName in $registers} {
            continue
        }
        set value [text [dict get $functions $pinName]]
        if {[dict exists $enables $pinName]} {
            set off [dict get $enables $pinName]
            if {[lindex $off 0] eq "not"} {
                set value "[condition [lindex $off 1]] ? $value : 1'bz"
            } else {
                set value "[condition $off] ? 1'bz : $value"
            }
        }
        lappend assigns "    assign $pinName = $value;"
    }
    if {[llength $assigns]} {
        append text \n[join $assigns \n]\n
    }

    append text "\n    // TIMING\n"
    append text [join [dict get $timing notes] \n]\n
    append text "    specify\n"
    foreach line [dict get $timing lines] {
        append text "        $line\n"
    }
    append text "    endspecify\n\nendmodule\n\n`default_nettype wire\n"
    return $text
}

# What the first line says the cell is
proc verilog::summary {latch functions enables} {
    set parts {}
    if {$latch eq {}} {
        set text "Model of a combinational cell"
    } else {
        set text "Model of a latch"
        set state [list name [dict get $latch state]]
        foreach function [dict values $functions] {
            if {$function ni [list $state [list not $state]]} {
                lappend parts "output logic"
                break
            }
        }
    }
    switch [dict size $enables] {
        0 {}
        1 {lappend parts "a three-state output"}
        default {lappend parts "three-state outputs"}
    }
    if {[llength $parts]} {
        append text " with [join $parts { and }]"
    }
    return $text
}

# Supply ports in the order of the kit's models
proc verilog::supplies {cell} {
    set order {primary_power primary_ground nwell pwell}
    set found [dict create]
    foreach pin [liberty_reader::groups $cell pg_pin] {
        set kind [liberty_reader::value $pin pg_type {}]
        if {$kind ni $order} {
            fail [liberty_reader::line_of $pin pg_type] "pg_pin [lindex [dict get $pin args] 0] has pg_type '$kind'"
        }
        dict set found $kind [lindex [dict get $pin args] 0]
    }
    set supplies {}
    foreach kind $order {
        if {[dict exists $found $kind]} {
            lappend supplies [dict get $found $kind]
        }
    }
    return $supplies
}

# The latch as {state NAME enable VERILOG data VERILOG}
proc verilog::latch {group names cell} {
    set line [dict get $group line]
    foreach statement [dict get $group body] {
        if {[dict get $statement name] ni {data_in enable}} {
            fail [dict get $statement line] "the latch of $cell has [dict get $statement name], which the generator does not model"
        }
    }
    foreach attribute {data_in enable} {
        if {![liberty_reader::has $group $attribute]} {
            fail $line "the latch of $cell has no $attribute"
        }
    }
    set data [expression [liberty_reader::value $group data_in] $names \
        [liberty_reader::line_of $group data_in] "data_in of $cell"]
    set enable [expression [liberty_reader::value $group enable] $names \
        [liberty_reader::line_of $group enable] "enable of $cell"]
    return [dict create state [lindex [dict get $group args] 0] enable [text $enable] data [text $data]]
}

# TIMING
# The specify lines of a cell and the notes above them
proc verilog::timing {library cell name inputs outputs pins latch} {
    variable index
    lassign $index row column

    set paths {}
    set checks {}
    set states [dict create]
    set seen [dict create]
    set points [dict create]
    set count 0
    set names [dict create]
    foreach input $inputs {
        dict set names $input [list name $input]
    }

    # A path may depend on the stored value, which the model keeps in a reg
    if {$latch ne {}} {
        dict set names [dict get $latch state] [list name [dict get $latch state]]
    }
    foreach pinName [concat $inputs $outputs] {
        set pin [dict get $pins $pinName]
        foreach group [liberty_reader::groups $pin timing] {
            incr count
            set line [dict get $group line]
            set type [liberty_reader::value $group timing_type combinational]
            set related [liberty_reader::value $group related_pin {}]
            if {[llength $related] == 0} {
                fail $line "timing of $name $pinName has no related_pin"
            }
            foreach from $related {
                if {$from ni $inputs} {
                    fail [liberty_reader::line_of $group related_pin] "related_pin $from of $name $pinName is not an input"
                }
            }
            set when {}
            if {[liberty_reader::has $group when]} {
                set when [expression [liberty_reader::value $group when] $names \
                    [liberty_reader::line_of $group when] "when of $name $pinName"]
            }
            set context "$name $pinName from [join $related {, }] ($type)"

            switch -- $type {
                combinational - rising_edge - falling_edge -
                three_state_enable - three_state_disable {
                    if {$pinName ni $outputs} {
                        fail $line "$type timing on input $pinName of $name"
                    }
                    set rise [entry $library $group cell_rise $context delay]
                    set fall [entry $library $group cell_fall $context delay]
                    set groupPoints {}
                    foreach {table entry} [list cell_rise $rise cell_fall $fall] {
                        if {[dict get $entry value] < 0} {
                            fail [dict get $entry line] "$table of $context is negative at the stated index"
                        }
                        dict set points [dict get $entry point] 1
                        if {[dict get $entry point] ni $groupPoints} {
                            lappend groupPoints [dict get $entry point]
                        }
                    }
                }
                setup_rising - setup_falling - hold_rising - hold_falling {
                    if {$pinName ni $inputs} {
                        fail $line "$type timing on output $pinName of $name"
                    }
                }
                default {
                    fail [liberty_reader::line_of $group timing_type] \
                        "timing_type $type of $name $pinName is not modelled by the generator"
                }
            }

            foreach from $related {
                switch -- $type {
                    combinational - rising_edge - falling_edge {
                        set sense [liberty_reader::value $group timing_sense {}]
                        set senses {positive_unate + negative_unate - non_unate {}}
                        if {![dict exists $senses $sense]} {
                            fail [liberty_reader::line_of $group timing_sense] "timing of $context has timing_sense '$sense'"
                        }
                        set polarity [dict get $senses $sense]
                        if {$type eq "combinational"} {
                            set head "($from $polarity=> $pinName)"
                            set edge {}
                        } else {
                            if {$latch eq {}} {
                                fail $line "$type timing of $name $pinName needs a latch for its data"
                            }
                            set edge [expr {$type eq "rising_edge" ? "posedge" : "negedge"}]
                            set head "($edge $from => ($pinName $polarity: [dict get $latch data]))"
                        }
                        unique seen [list $when $edge $from $pinName] $line $context
                        lappend paths [dict create when $when head $head points $groupPoints \
                            delays [list [dict get $rise value] [dict get $fall value]]]
                    }
                    three_state_enable - three_state_disable {
                        # One path carries both kinds, so each is kept by
                        # its key until every group is read
                        set key [list $when $from $pinName]
                        set kind [expr {$type eq "three_state_enable" ? "enable" : "disable"}]
                        if {[dict exists $states $key $kind]} {
                            fail $line "a second $type timing of $context"
                        }
                        if {![dict exists $states $key]} {
                            unique seen [list $when {} $from $pinName] $line $context
                            lappend paths [dict create when $when head "($from => $pinName)" \
                                points {} three_state $key]
                        }
                        dict set states $key $kind [list [dict get $rise value] [dict get $fall value] $line $groupPoints]
                    }
                    default {
                        lappend checks {*}[constraint $library $group $type $from $pinName $when $context]
                    }
                }
            }
        }
    }
    if {$count == 0} {
        fail [dict get $cell line] "$name has no timing"
    }

    # SPECIFY LINES
    set lines {}
    set uniform [expr {[dict size $points] == 1}]
    foreach path $paths {
        # Liberty's disable rise is the output leaving 0 for Z and its fall
        # leaving 1, so they fill the 0z and 1z places of Verilog's six
        # delays. The 01 and 10 places, which an enable pin never causes,
        # take the enable's rise and fall.
        if {[dict exists $path three_state]} {
            set kinds [dict get $states [dict get $path three_state]]
            if {![dict exists $kinds enable]} {
                lassign [dict get $path three_state] when from pinName
                fail [lindex [dict get $kinds disable] 2] \
                    "three_state_disable timing of $name $pinName from $from has no three_state_enable beside it"
            }
            lassign [dict get $kinds enable] rise fall - pathPoints
            if {[dict exists $kinds disable]} {
                lassign [dict get $kinds disable] offRise offFall - offPoints
                dict set path delays [list $rise $fall $offRise $rise $offFall $fall]
                foreach point $offPoints {
                    if {$point ni $pathPoints} {
                        lappend pathPoints $point
                    }
                }
            } else {
                dict set path delays [list $rise $fall]
            }
            dict set path points $pathPoints
        }
        set line ""
        if {[dict get $path when] ne {}} {
            append line "if ([text [dict get $path when]]) "
        }
        append line "[dict get $path head] = ([join [lmap delay [dict get $path delays] {format %.4f $delay}] {, }]);"
        if {!$uniform} {
            append line "  // [join [lmap point [dict get $path points] {format "%s ns, %s pF" {*}$point}] { and }]"
        }
        lappend lines $line
    }
    lappend lines {*}$checks

    if {$uniform} {
        lassign [lindex [dict keys $points] 0] slew load
        set notes [list \
            "    // Delays are cell_rise and cell_fall at index_1 = $row ($slew ns) and" \
            "    // index_2 = $column ($load pF) of every table, counted from 1."]
    } else {
        set notes [list \
            "    // Delays are cell_rise and cell_fall at index_1 = $row and" \
            "    // index_2 = $column of every table, counted from 1."]
    }
    return [dict create lines $lines notes $notes]
}

proc verilog::unique {variable key line context} {
    upvar 1 $variable seen
    if {[dict exists $seen $key]} {
        fail $line "timing of $context repeats the path of line [dict get $seen $key]"
    }
    dict set seen $key $line
}

# Setup and hold as $setup and $hold, one check for each constraint table
proc verilog::constraint {library group type from pinName when context} {
    lassign [split $type _] kind edge
    set reference "[expr {$edge eq "rising" ? "posedge" : "negedge"}] $from"
    if {$when ne {}} {
        append reference " &&& [condition $when]"
    }
    set checks {}
    foreach {table data} {rise_constraint posedge fall_constraint negedge} {
        if {[llength [liberty_reader::groups $group $table]] == 0} {
            continue
        }
        set entry [entry $library $group $table $context constraint]
        set limit [dict get $entry value]
        if {$limit < 0} {
            fail [dict get $entry line] "$table of $context is [format %.4f $limit] ns at the stated index,\
                and \$$kind takes no negative limit"
        }
        lassign [dict get $entry point] first second
        set event "$data $pinName"
        if {$kind eq "setup"} {
            set arguments "$event, $reference"
        } else {
            set arguments "$reference, $event"
        }
        lappend checks "\$$kind\($arguments, [format %.4f $limit]);  // $table at $first ns and $second ns"
    }
    if {[llength $checks] == 0} {
        fail [dict get $group line] "$type timing of $context has neither rise_constraint nor fall_constraint"
    }
    return $checks
}

# TABLES
# One entry of a two-dimensional table at the stated index, as
# {value V point {INDEX_1 INDEX_2} line L}, after the whole table is
# checked: every number, the row count against index_1 and each row
# against index_2
proc verilog::entry {library group name context use} {
    variable index
    lassign $index row column

    set tables [liberty_reader::groups $group $name]
    if {[llength $tables] == 0} {
        fail [dict get $group line] "timing of $context has no $name"
    }
    if {[llength $tables] > 1} {
        fail [dict get [lindex $tables 1] line] "timing of $context has a second $name"
    }
    set table [lindex $tables 0]
    set line [dict get $table line]
    set template [template $library [lindex [dict get $table args] 0]]

    set wanted [dict get {
        delay {input_net_transition total_output_net_capacitance}
        constraint {related_pin_transition constrained_pin_transition}
    } $use]
    if {$template ne {}} {
        foreach variable {variable_1 variable_2} {
            set meaning [liberty_reader::value $template $variable {}]
            if {$meaning ni $wanted} {
                fail [liberty_reader::line_of $template $variable] \
                    "$variable of template [lindex [dict get $template args] 0] is '$meaning', which $name cannot take"
            }
        }
        if {$use eq "delay" && [liberty_reader::value $template variable_1] ne [lindex $wanted 0]} {
            fail [liberty_reader::line_of $template variable_1] \
                "template [lindex [dict get $template args] 0] has the load as index_1, where $name needs the slew"
        }
    }

    set axes {}
    foreach axis {index_1 index_2} {
        set where $table
        if {![liberty_reader::has $table $axis]} {
            if {$template eq {} || ![liberty_reader::has $template $axis]} {
                fail $line "$name of $context has no $axis"
            }
            set where $template
        }
        lappend axes [numbers [join [liberty_reader::arguments $where $axis] ,] \
            [liberty_reader::line_of $where $axis] "$axis of $name"]
    }
    lassign $axes first second

    if {![liberty_reader::has $table values]} {
        fail $line "$name of $context has no values"
    }
    set rows [liberty_reader::arguments $table values]
    set valuesLine [liberty_reader::line_of $table values]
    if {[llength $rows] != [llength $first]} {
        fail $valuesLine "$name of $context has [llength $rows] rows for the [llength $first] entries of index_1"
    }
    set grid {}
    foreach text $rows {
        set numbers [numbers $text $valuesLine "values of $name"]
        if {[llength $numbers] != [llength $second]} {
            fail $valuesLine "a row of $name of $context has [llength $numbers] entries for the [llength $second] of index_2"
        }
        lappend grid $numbers
    }

    foreach {axis place size} [list index_1 $row [llength $first] index_2 $column [llength $second]] {
        if {$place < 1 || $place > $size} {
            fail $line "$name of $context has $size entries in $axis, so $axis = $place is outside it"
        }
    }
    set value [lindex $grid $row-1 $column-1]
    return [dict create value $value line $valuesLine \
        point [list [trimmed [lindex $first $row-1]] [trimmed [lindex $second $column-1]]]]
}

proc verilog::template {library name} {
    foreach kind {lu_table_template} {
        foreach template [liberty_reader::groups $library $kind] {
            if {[lindex [dict get $template args] 0] eq $name} {
                return $template
            }
        }
    }
    return {}
}

proc verilog::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# A comma-separated list of numbers
proc verilog::numbers {text line what} {
    set found {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![is_number $item]} {
            fail $line "'$item' in $what is not a number"
        }
        lappend found $item
    }
    return $found
}

# An index value as the Liberty writes it, less its trailing zeros
proc verilog::trimmed {number} {
    if {[string first . $number] >= 0 && ![string match -nocase *e* $number]} {
        set number [string trimright [string trimright $number 0] .]
    }
    return $number
}

# EXPRESSIONS
# A Liberty function, three_state or when to a tree of {name X}, {const 0},
# {not A}, {and A B ...}, {or ...} and {xor ...}. NAMES maps each name
# that the expression may use to its tree.
proc verilog::expression {text names line what} {
    set tokens {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|[!'^&*|+()]|\s+|.} $text] {
        if {![string is space $token]} {
            lappend tokens $token
        }
    }
    set state [dict create tokens $tokens position 0 names $names line $line what "$what '$text'"]
    set tree [or_term state]
    if {[dict get $state position] < [llength $tokens]} {
        fail $line "$what '$text' has '[lindex $tokens [dict get $state position]]' where it should end"
    }
    return $tree
}

proc verilog::next_token {stateVariable} {
    upvar 1 $stateVariable state
    return [lindex [dict get $state tokens] [dict get $state position]]
}

proc verilog::advance {stateVariable} {
    upvar 1 $stateVariable state
    dict incr state position
}

proc verilog::operation {kind operands} {
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    return [list $kind {*}$operands]
}

proc verilog::or_term {stateVariable} {
    upvar 1 $stateVariable state
    set operands [list [and_term state]]
    while {[next_token state] in {| +}} {
        advance state
        lappend operands [and_term state]
    }
    return [operation or $operands]
}

# A factor that follows another with no operator between them is ANDed
proc verilog::and_term {stateVariable} {
    upvar 1 $stateVariable state
    set operands [list [xor_term state]]
    while 1 {
        set token [next_token state]
        if {$token in {& *}} {
            advance state
        } elseif {$token eq "" || $token in {| + ) ^ '}} {
            break
        }
        lappend operands [xor_term state]
    }
    return [operation and $operands]
}

proc verilog::xor_term {stateVariable} {
    upvar 1 $stateVariable state
    set operands [list [factor state]]
    while {[next_token state] eq "^"} {
        advance state
        lappend operands [factor state]
    }
    return [operation xor $operands]
}

proc verilog::factor {stateVariable} {
    upvar 1 $stateVariable state
    set token [next_token state]
    set what [dict get $state what]
    set line [dict get $state line]
    advance state

    if {$token eq "!"} {
        set tree [list not [factor state]]
    } elseif {$token eq "("} {
        set tree [or_term state]
        if {[next_token state] ne ")"} {
            fail $line "$what has no closing parenthesis"
        }
        advance state
    } elseif {$token in {0 1}} {
        set tree [list const $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        if {![dict exists $state names $token]} {
            fail $line "$what names $token, which is not an input pin or the latch state"
        }
        set tree [dict get $state names $token]
    } elseif {$token eq ""} {
        fail $line "$what ends where an operand was expected"
    } else {
        fail $line "$what has '$token' where an operand was expected"
    }

    while {[next_token state] eq "'"} {
        advance state
        set tree [list not $tree]
    }
    return $tree
}

# A tree as Verilog, with every inner operation in parentheses
proc verilog::text {tree} {
    set operands [lrange $tree 1 end]
    switch -- [lindex $tree 0] {
        name {return [lindex $tree 1]}
        const {return "1'b[lindex $tree 1]"}
        not {
            set inner [lindex $operands 0]
            if {[lindex $inner 0] in {name const not}} {
                return "~[text $inner]"
            }
            return "~([text $inner])"
        }
    }
    set operator [dict get {and & or | xor ^} [lindex $tree 0]]
    set parts {}
    foreach operand $operands {
        if {[lindex $operand 0] in {and or xor}} {
            lappend parts "([text $operand])"
        } else {
            lappend parts [text $operand]
        }
    }
    return [join $parts " $operator "]
}

# A condition for a ternary, an if or a timing check
proc verilog::condition {tree} {
    if {[lindex $tree 0] in {and or xor}} {
        return "([text $tree])"
    }
    return [text $tree]
}

# A test sets ::procedures_only before it sources this file
if {![info exists ::procedures_only]} {
    if {[catch {verilog::main $::argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
    exit 0
}

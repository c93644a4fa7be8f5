namespace eval liberty_reader {
    # One alternative for each token. A string ends on its own line unless
    # a backslash continues it. The last alternative takes a single
    # character that no other accepts, so that the scan never skips text
    # and the parser can name what it found.
    variable token {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\\n]|\\.)*"|\\[ \t]*\r?\n|[ \t\r\n]+|[(){}:;,]|(?:[^\s(){}:;,"\\/]|/(?!\*))+|.}

    variable kinds {}
    variable texts {}
    variable lines {}
    variable position 0
    variable source {}
}

# READING
# A whole file or text to its top group, as nested dicts:
#   group:   kind group name NAME args ARGS line L end L body STATEMENTS
#   simple:  kind simple name NAME value VALUE line L
#   complex: kind complex name NAME args ARGS line L
# Anything that does not parse is an error that names its line, and no
# data is returned.
proc liberty_reader::read_file {path} {
    if {![file exists $path]} {
        error "no Liberty file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse $text $path]
}

proc liberty_reader::parse {text {name text}} {
    variable kinds
    variable texts
    variable lines
    variable position
    variable source $name

    tokenize $text
    set position 0
    try {
        lassign [statements 0] statements
    } finally {
        set kinds {}
        set texts {}
        set lines {}
    }

    if {[llength $statements] == 0} {
        error "$name holds no group"
    }
    if {[llength $statements] > 1} {
        set second [lindex $statements 1]
        error "$name line [dict get $second line]: [dict get $second name] follows the top group"
    }
    set top [lindex $statements 0]
    if {[dict get $top kind] ne "group"} {
        error "$name line [dict get $top line]: [dict get $top name] is not a group"
    }
    return $top
}

# TOKENS
proc liberty_reader::tokenize {text} {
    variable token
    variable kinds
    variable texts
    variable lines
    variable source

    set kinds {}
    set texts {}
    set lines {}
    set line 1
    foreach piece [regexp -all -inline -- $token $text] {
        set first [string index $piece 0]
        if {$first eq "/" && [string length $piece] > 1 && [string index $piece 1] eq "*"} {
            incr line [regexp -all \n $piece]
            continue
        }
        if {[string is space $first]} {
            incr line [regexp -all \n $piece]
            continue
        }
        switch -- $first {
            "\"" {
                if {[string length $piece] == 1} {
                    error "$source line $line: unterminated string"
                }
                lappend kinds string
                lappend texts [regsub -all {\\\r?\n} [string range $piece 1 end-1] {}]
                lappend lines $line
                incr line [regexp -all \n $piece]
            }
            "\\" {
                if {[string length $piece] == 1} {
                    error "$source line $line: backslash that does not end its line"
                }
                incr line
            }
            "/" {
                if {$piece eq "/"} {
                    error "$source line $line: unterminated comment"
                }
                lappend kinds word
                lappend texts $piece
                lappend lines $line
            }
            "\{" - "\}" {
                lappend kinds [expr {$piece eq "\{" ? "open" : "close"}]
                lappend texts $piece
                lappend lines $line
            }
            "(" - ")" - ":" - ";" - "," {
                lappend kinds $piece
                lappend texts $piece
                lappend lines $line
            }
            default {
                lappend kinds word
                lappend texts $piece
                lappend lines $line
            }
        }
    }
}

proc liberty_reader::peek {} {
    variable kinds
    variable position
    return [lindex $kinds $position]
}

# The next token as {kind text line}, or an error naming what was wanted
proc liberty_reader::take {wanted} {
    variable kinds
    variable texts
    variable lines
    variable position
    variable source

    if {$position >= [llength $kinds]} {
        set last [expr {[llength $lines] ? [lindex $lines end] : 1}]
        error "$source line $last: the file ends where $wanted was expected"
    }
    set found [list [lindex $kinds $position] [lindex $texts $position] [lindex $lines $position]]
    incr position
    return $found
}

proc liberty_reader::expect {accepted wanted} {
    variable source
    lassign [take $wanted] kind text line
    if {$kind ni $accepted} {
        set shown [expr {$kind eq "string" ? "\"$text\"" : $text}]
        error "$source line $line: expected $wanted, found $shown"
    }
    return [list $kind $text $line]
}

# STATEMENTS
# Up to the closing brace of a group that opens on line OPENED, or to the
# end of the text at the top (OPENED 0). Returns the statements and the
# line of the closing brace.
proc liberty_reader::statements {opened} {
    variable kinds
    variable position
    variable source

    set body {}
    while 1 {
        if {$position >= [llength $kinds]} {
            if {$opened} {
                error "$source line $opened: the group that opens here is not closed"
            }
            return [list $body {}]
        }
        if {[peek] eq "close"} {
            lassign [take "'\}'"] kind text line
            if {!$opened} {
                error "$source line $line: closing brace without a group"
            }
            return [list $body $line]
        }
        lappend body [statement]
    }
}

proc liberty_reader::statement {} {
    variable source

    lassign [expect word "an attribute or group name"] kind name line
    lassign [expect {: (} "':' or '(' after $name"] kind
    if {$kind eq ":"} {
        lassign [expect {word string} "a value for $name"] kind value
        expect ";" "';' after the value of $name"
        return [dict create kind simple name $name value $value line $line]
    }

    set arguments {}
    if {[peek] eq ")"} {
        take ")"
    } else {
        while 1 {
            lassign [expect {word string} "an argument of $name"] kind value
            lappend arguments $value
            lassign [expect {, )} "',' or ')' in the arguments of $name"] kind
            if {$kind eq ")"} {
                break
            }
        }
    }

    lassign [expect {; open} "';' or '\{' after $name (...)"] kind
    if {$kind eq ";"} {
        return [dict create kind complex name $name args $arguments line $line]
    }
    lassign [statements $line] body end
    return [dict create kind group name $name args $arguments line $line end $end body $body]
}

# LOOK-UP
proc liberty_reader::groups {group {name {}}} {
    set found {}
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq "group" && ($name eq {} || [dict get $statement name] eq $name)} {
            lappend found $statement
        }
    }
    return $found
}

proc liberty_reader::has {group name} {
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] ne "group" && [dict get $statement name] eq $name} {
            return 1
        }
    }
    return 0
}

# A simple attribute's value. Without a default, a missing attribute is an
# error that names the group.
proc liberty_reader::value {group name args} {
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq "simple" && [dict get $statement name] eq $name} {
            return [dict get $statement value]
        }
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    error "line [dict get $group line]: [describe $group] has no $name"
}

# A complex attribute's arguments, as for value
proc liberty_reader::arguments {group name args} {
    foreach statement [dict get $group body] {
        if {[dict get $statement kind] eq "complex" && [dict get $statement name] eq $name} {
            return [dict get $statement args]
        }
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    error "line [dict get $group line]: [describe $group] has no $name"
}

# The line of an attribute, or of the group where it is missing
proc liberty_reader::line_of {group name} {
    foreach statement [dict get $group body] {
        if {[dict get $statement name] eq $name} {
            return [dict get $statement line]
        }
    }
    return [dict get $group line]
}

proc liberty_reader::describe {group} {
    set text [dict get $group name]
    if {[llength [dict get $group args]]} {
        append text " ([join [dict get $group args] {, }])"
    }
    return $text
}

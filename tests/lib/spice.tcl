# NUMBERS
proc spice_number {text} {
    set number {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$}
    if {![regexp $number $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set suffix [string tolower $suffix]
    set exponents {meg 6 mil {} t 12 g 9 k 3 m -3 u -6 n -9 p -12 f -15 a -18}
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {prefix exponent} $exponents {
        if {[string match $prefix* $suffix]} {
            if {$prefix eq "mil"} {
                return [expr {$mantissa * 25.4e-6}]
            }
            return [expr {$mantissa * 10.0 ** $exponent}]
        }
    }
    error "unknown suffix in $text"
}

# Magic writes 420000u for 0.42 um because the kit simulates with
# scale=1e-6, while a deck without scale writes 0.42u in metres. No sky130
# device is below 1 nm, so a value under 1e-3 is taken as metres.
proc spice_length {text} {
    set value [spice_number $text]
    if {$value != 0 && abs($value) < 1e-3} {
        set value [expr {$value * 1e6}]
    }
    return [expr {round($value * 1e6) / 1e6}]
}

proc spice_count {text} {
    set value [spice_number $text]
    if {$value != entier($value)} {
        error "not a whole number: $text"
    }
    return [expr {entier($value)}]
}

# LOGICAL LINES
# Returns a flat list of line number and text, with continuation lines
# joined and comments dropped.
proc spice_lines {path} {
    set channel [open $path r]
    set physical [split [read $channel] \n]
    close $channel

    set lines {}
    set number 0
    foreach text $physical {
        incr number
        set text [string trim $text]
        regsub {\s+[$;].*$} $text {} text
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[string index $text 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path:$number: continuation line with nothing to continue"
            }
            lset lines end "[lindex $lines end] [string range $text 1 end]"
            continue
        }
        lappend lines $number $text
    }
    return $lines
}

# DEVICE LINE
proc spice_device {text} {
    regsub -all {\s*=\s*} $text = text
    set word {(?:[^\s'"\{\}]+|'[^']*'|"[^"]*"|\{[^\}]*\})+}
    set tokens [regexp -all -inline $word $text]

    set positional {}
    set parameters {}
    foreach token $tokens {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $token -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters] > 0} {
            error "stray token $token after parameters"
        } else {
            lappend positional $token
        }
    }
    if {[llength $positional] != 6} {
        error "expected name, drain, gate, source, body and model"
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "no [string toupper $key]="
        }
    }

    lassign $positional name d g s b type
    set device [dict create name $name type $type d $d g $g s $s b $b]
    dict set device w [spice_length [dict get $parameters w]]
    dict set device l [spice_length [dict get $parameters l]]
    dict set device nf 1
    dict set device m 1
    if {[dict exists $parameters nf]} {
        dict set device nf [spice_count [dict get $parameters nf]]
    }
    foreach key {mult m} {
        if {[dict exists $parameters $key]} {
            dict set device m [spice_count [dict get $parameters $key]]
        }
    }
    return $device
}

# SUBCIRCUIT DEVICES
proc spice_devices {path cell} {
    set devices {}
    set found 0
    set depth 0
    foreach {number text} [spice_lines $path] {
        set words [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $words 0]]
        if {!$found} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                set found 1
            }
            continue
        }
        switch -- $keyword {
            .subckt {
                incr depth
                continue
            }
            .ends {
                if {$depth == 0} {
                    return $devices
                }
                incr depth -1
                continue
            }
        }
        if {$depth > 0 || ![string match -nocase {[xm]*} $text]} {
            continue
        }
        if {[catch {spice_device $text} result]} {
            error "$path:$number: cannot parse device line ($result): $text"
        }
        lappend devices $result
    }
    if {$found} {
        error "$path: .subckt $cell has no .ends"
    }
    error "$path: no .subckt $cell"
}

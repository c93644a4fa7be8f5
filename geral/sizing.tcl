namespace eval geral::sizing {}

# SERIES COUNT
# N of a device is the number of series devices on the longest path
# between the stage's two nodes that runs through it.

proc geral::sizing::depth {tree} {
    switch -- [lindex $tree 0] {
        leaf {return 1}
        series {
            set total 0
            foreach child [lindex $tree 1] {
                incr total [depth $child]
            }
            return $total
        }
        parallel {
            set most 0
            foreach child [lindex $tree 1] {
                set most [expr {max($most, [depth $child])}]
            }
            return $most
        }
    }
}

proc geral::sizing::series_counts {tree {extra 0}} {
    switch -- [lindex $tree 0] {
        leaf {return [list [expr {1 + $extra}]]}
        parallel {
            set counts {}
            foreach child [lindex $tree 1] {
                lappend counts {*}[series_counts $child $extra]
            }
            return $counts
        }
        series {
            set depths {}
            foreach child [lindex $tree 1] {
                lappend depths [depth $child]
            }
            set total [tcl::mathop::+ {*}$depths]
            set counts {}
            foreach child [lindex $tree 1] childDepth $depths {
                lappend counts {*}[series_counts $child [expr {$extra + $total - $childDepth}]]
            }
            return $counts
        }
    }
}

# WIDTHS
# Equivalent-inverter widths in leaf order: X * Wref * N. A size of min
# gives every device the reference width, which makes a stack of two a
# half-strength reference with the same n to p ratio. A stage with series
# measured takes the stack factor that bench/reference measured in place
# of N.

proc geral::sizing::factor {count strip series} {
    variable measured_factor
    if {$series eq "lecture" || $count == 1} {
        return $count
    }
    if {$series ne "measured"} {
        error "series '$series' is neither lecture nor measured"
    }
    if {![info exists measured_factor] || ![dict exists $measured_factor $strip $count]} {
        error "no measured factor for a $strip stack of $count (geral/stack_factors.tcl)"
    }
    return [dict get $measured_factor $strip $count]
}

proc geral::sizing::widths {tree strip size {options {}}} {
    set key [expr {$strip eq "n" ? "wn" : "wp"}]
    set reference [expr {$strip eq "n" ? $geral::tech::wn : $geral::tech::wp}]
    set series lecture
    if {[dict exists $options series]} {
        set series [dict get $options series]
    }
    set widths {}
    foreach count [series_counts $tree] {
        if {[dict exists $options $key]} {
            set width [dict get $options $key]
        } elseif {$size eq "min"} {
            set width $reference
        } elseif {[string is double -strict $size] && $size > 0} {
            set width [expr {$size * $reference * [factor $count $strip $series]}]
            if {$series eq "measured"} {
                set width [Buildable $width $strip]
            }
        } else {
            error "size '$size' is neither a drive nor min"
        }
        lappend widths [geral::tech::snap $width]
    }
    return $widths
}

# LENGTHS
# A stage may set ln or lp. The contact beside a gate keeps licon.11 at
# the 0.24 contact gap only up to L = 0.20 um.

proc geral::sizing::length {strip options} {
    set key [expr {$strip eq "n" ? "ln" : "lp"}]
    set value [expr {$strip eq "n" ? $geral::tech::ln : $geral::tech::lp}]
    if {[dict exists $options $key]} {
        set value [dict get $options $key]
    }
    if {![string is double -strict $value] || $value < $geral::tech::length_min - 1e-9 || $value > 0.20 + 1e-9} {
        error "$key '$value' is outside 0.15 to 0.20 um"
    }
    return [geral::tech::snap $value]
}

# A measured width that no equal split can draw takes the nearer of the two
# widths around it that can be drawn: one finger fewer at the strip limit,
# or as many fingers at the kit's minimum.

proc geral::sizing::Buildable {width strip} {
    set limit [expr {$strip eq "n" ? $geral::tech::nfinger_max : $geral::tech::pfinger_max}]
    set minimum $geral::tech::width_min
    set count [expr {max(1, int(ceil($width / $limit - 1e-9)))}]
    if {$width / $count >= $minimum - 1e-9} {
        return $width
    }
    set below [expr {($count - 1) * $limit}]
    set above [expr {$count * $minimum}]
    if {$count > 1 && $width - $below < $above - $width} {
        return $below
    }
    return $above
}

# FINGERS
# A width above the strip limit is split into equal fingers.

proc geral::sizing::fingers {width strip} {
    set limit [expr {$strip eq "n" ? $geral::tech::nfinger_max : $geral::tech::pfinger_max}]
    if {![string is double -strict $width]} {
        error "width '$width' is not a number"
    }
    if {$width < $geral::tech::width_min - 1e-9} {
        error "width $width um is below the kit's minimum of $geral::tech::width_min um"
    }
    set count [expr {max(1, int(ceil($width / $limit - 1e-9)))}]
    set finger [geral::tech::snap [expr {double($width) / $count}]]
    if {$finger < $geral::tech::width_min - 1e-9} {
        error "width $width um has no legal split: $count $strip fingers of at most $limit um would be $finger um, below the kit's minimum of $geral::tech::width_min um"
    }
    return [list $count $finger]
}

# CELL BOUNDARY
# Rects of a .mag on the drawing layers that lie outside its FIXED_BBOX, as
# {layer x1 y1 x2 y2} in the file's 5 nm units. The rails are centred on the
# bottom and top edges, so locali within 0.085 um of an edge, metal1 within
# 0.24 um and the rail cuts (viali) within 0.085 um may cross them.
set drawing_layers {nmos pmos ndiff pdiff ndiffc pdiffc poly polycont locali viali metal1}
set other_layers {checkpaint nwell pwell labels properties end}
set rail_reach {locali 17 viali 17 metal1 48}

proc file_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc mag_outside {path} {
    return [mag_outside_text [file_text $path] $path]
}

proc mag_outside_text {text path} {
    global drawing_layers other_layers rail_reach
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "$path: magscale is not 1 2"
    }
    if {![regexp -line {^string FIXED_BBOX 0 0 (\d+) (\d+)$} $text -> width height]} {
        error "$path: no FIXED_BBOX"
    }
    set layer {}
    set outside {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            if {$layer ni $drawing_layers && $layer ni $other_layers} {
                error "$path: unknown layer $layer"
            }
            continue
        }
        if {$layer ni $drawing_layers} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            error "$path: garbled line under $layer: $line"
        }
        set inside [expr {$x1 >= 0 && $x2 <= $width && $y1 >= 0 && $y2 <= $height}]
        if {!$inside && [dict exists $rail_reach $layer] && $x1 >= 0 && $x2 <= $width} {
            set reach [dict get $rail_reach $layer]
            foreach edge [list 0 $height] {
                if {$y1 >= $edge - $reach && $y2 <= $edge + $reach} {
                    set inside 1
                }
            }
        }
        if {!$inside} {
            lappend outside [list $layer $x1 $y1 $x2 $y2]
        }
    }
    if {$layer ne "end"} {
        error "$path: ends without << end >>"
    }
    return $outside
}

proc lef_size {path} {
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [file_text $path] -> width height]} {
        error "$path: no SIZE"
    }
    return [list $width $height]
}

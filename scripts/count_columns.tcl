lappend auto_path [file join [pwd] geral]
package require geral

# Built cells from cells/, planned ones from doc/planned/
foreach name {geral_latbit_1 geral_latrd_1} {
    geral::load_cell $name
}
foreach file [lsort [glob -nocomplain doc/planned/*.tcl]] {
    source $file
}

puts [format "%-16s %7s %7s %6s %5s %9s" cell devices columns breaks sites area_um2]
foreach name [lsort [array names ::geral::cells]] {
    set description $::geral::cells($name)
    set candidate [lindex [geral::euler::search $description] 0]
    set plan [geral::place::plan $description $candidate]
    set sites [dict get $plan sites]
    puts [format "%-16s %7d %7d %6d %5d %9.2f" $name [llength [geral::network::devices $description]] \
        [llength [dict get $candidate columns]] [dict get $candidate breaks] $sites \
        [expr {$sites * $geral::tech::site * $geral::tech::height}]]
}

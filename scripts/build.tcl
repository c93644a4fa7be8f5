# Magic exits 0 after a script error, so every step is caught and any
# failure leaves with status 1.
if {[catch {
    lappend auto_path [file join [pwd] geral]
    package require geral

    set folder {}
    if {[info exists env(GERAL_CELL_DIR)]} {
        set folder $env(GERAL_CELL_DIR)
    }
    foreach key {GERAL_CELLS GERAL_OUT} {
        if {![info exists env($key)]} {
            error "$key is not set"
        }
    }

    set failed 0
    foreach name $env(GERAL_CELLS) {
        if {[catch {
            set start [::tcl::clock::milliseconds]
            geral::load_cell $name $folder
            set result [geral::views::build $name $env(GERAL_OUT)]
            set seconds [format %.1f [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}]]
            puts "built $name: [dict get $result plan sites] sites, [dict get $result attempts] plans tried, $seconds s"
        } message]} {
            puts stderr "error: $message\n$::errorInfo"
            set failed 1
        }
    }
} message]} {
    puts stderr "error: $message"
    set failed 1
}
if {$failed} {
    exit 1
}
quit -noprompt

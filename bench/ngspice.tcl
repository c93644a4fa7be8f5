# RUNNING
# One ngspice in batch, in its own folder and with one thread. Returns the
# log. An error line fails the run ahead of the exit status, so that the
# message names the fault.
proc ngspice_run {folder deck {settings {}}} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join [concat {{set ngbehavior=hsa} {set ng_nomodcheck} {set num_threads=1}} $settings] \n]
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel

    set log [file join $folder ngspice.log]
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp} sh $folder >& $log} result]
    set channel [open $log]
    set text [read $channel]
    close $channel

    set errors [regexp -all -inline -line {^.*(?:\mError\M|\mERROR\M|\mFatal\M|failed!|\mno such vector\M|Timestep too small|aborted).*$} $text]
    if {[llength $errors] > 0} {
        error "ngspice: [string trim [lindex $errors 0]] (see $log)"
    }
    if {$status != 0} {
        error "ngspice did not run to its end: $result (see $log)"
    }
    return $text
}

# Runs of ngspice in their own folders, side by side, each on one thread.

namespace eval run_ngspice {}

proc run_ngspice::start {folder deck} {
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    # Under signoff, SPICE_USERINIT_DIR already names a start-up file that loads the kit's OSDI models.
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        set spiceinit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
        file copy -force $spiceinit [file join $folder .spiceinit]
    }
    set pipe [open [list | sh -c "cd '$folder' && exec ngspice -b deck.sp > ngspice.log 2>&1"] r]
    return [list $folder $pipe]
}

# The first line of a log that makes the run worthless, or "" for a clean run. A run ended by its
# own 'stop when' prints an interruption too, and that one is expected, as is a failed measure
# whose name the caller lists in may_fail.
proc run_ngspice::fault {text {may_fail {}}} {
    set stopped [regexp -line {^\s*\d+\s*:\s*condition met: stop\s+when } $text]
    foreach line [split $text \n] {
        if {$stopped && [regexp {^doAnalyses: (Too many iterations without convergence|pause requested)\s*$|^\s*tran simulation interrupted} $line]} {
            continue
        }
        if {[regexp {^Error: measure\s+(\w+)\s} $line -> name] && [string tolower $name] in $may_fail} {
            continue
        }
        if {[regexp -nocase {^\s*(error\y|fatal\y)|simulation interrupted|timestep too small|doAnalyses:|simulation\(s\) aborted|time reversal|time is behind} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Waits for the run, and fails on a non-zero exit or on a fault in its log.
proc run_ngspice::finish {job {may_fail {}}} {
    lassign $job folder pipe
    if {[catch {close $pipe} message]} {
        error "ngspice failed in $folder: $message (see ngspice.log)"
    }
    set channel [open [file join $folder ngspice.log] r]
    set text [read $channel]
    close $channel
    set line [run_ngspice::fault $text $may_fail]
    if {$line ne ""} {
        error "ngspice failed in $folder: $line"
    }
    return $folder
}

# The value that a run printed as "name = number". A missing or garbled value is an error.
proc run_ngspice::figure {folder name} {
    set channel [open [file join $folder ngspice.log] r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name in $folder/ngspice.log"
    }
    return $value
}

# Whether the run in folder stopped on its time step, the one fault that a tighter tolerance may
# mend. A missing log is an error.
proc run_ngspice::stopped_on_time_step {folder} {
    set channel [open [file join $folder ngspice.log] r]
    set text [read $channel]
    close $channel
    return [regexp -nocase -line {^doAnalyses: TRAN:\s+Timestep too small} $text]
}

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
    # The shell's times after the run give ngspice's own CPU time, which the log does not hold.
    set pipe [open [list | sh -c "cd '$folder' || exit 1; ngspice -b deck.sp > ngspice.log 2>&1; status=\$?; times > cpu_times.txt; exit \$status"] r]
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

# Why a run stopped early in a way that another simulator setting may mend: "time step", "time
# reversal" (the Icarus shim behind ngspice), or "" for any other run. A missing log is an error.
proc run_ngspice::stop_cause {folder} {
    set channel [open [file join $folder ngspice.log] r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^doAnalyses: TRAN:\s+Timestep too small} $text]} {
        return "time step"
    }
    if {[regexp -nocase -line {^Error: time reversal .* in Icarus Shim} $text]} {
        return "time reversal"
    }
    return ""
}

# Runs side by side, each through a chain of simulator settings. jobs is a list of label, folder
# and chain, where make is a command prefix that takes the label and the setting's name and returns
# the deck, and finish one that takes the run folder and returns the result. A run that stops on
# its time step or on a time reversal runs again at the next setting of its chain, in a folder of
# its own. Returns a dict by label of result, setting and the settings that stopped with their
# causes. Any other failure, or the end of a chain, is an error.
proc run_ngspice::with_fallback {jobs make finish} {
    set outcome [dict create]
    set pending {}
    foreach {label folder chain} $jobs {
        dict set outcome $label [dict create stopped {}]
        lappend pending $label $folder $chain
    }
    set failures {}
    while {[llength $pending] > 0} {
        set running {}
        foreach {label folder chain} $pending {
            set setting [lindex $chain 0]
            set run_folder [expr {[dict get $outcome $label stopped] eq {} ? $folder : "${folder}_$setting"}]
            lappend running $label $folder $chain $run_folder \
                [run_ngspice::start $run_folder [{*}$make $label $setting]]
        }
        set pending {}
        foreach {label folder chain run_folder job} $running {
            set setting [lindex $chain 0]
            if {![catch {{*}$finish [run_ngspice::finish $job]} result]} {
                dict set outcome $label result $result
                dict set outcome $label setting $setting
                continue
            }
            set cause [run_ngspice::stop_cause $run_folder]
            if {$cause eq ""} {
                lappend failures "$label at $setting: $result"
            } elseif {[llength $chain] < 2} {
                lappend failures "$label stopped on its $cause at $setting, the last of its settings"
            } else {
                dict with outcome $label {
                    lappend stopped $setting $cause
                }
                lappend pending $label $folder [lrange $chain 1 end]
            }
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
    return $outcome
}

# One line a run: the setting that produced its figures and those that stopped before it
proc run_ngspice::settings_line {bench label outcome} {
    set line "$bench: $label at setting [dict get $outcome setting]"
    set stops [dict get $outcome stopped]
    if {[llength $stops] > 0} {
        append line " after " [join [lmap {setting cause} $stops {format "%s (stopped on its %s)" $setting $cause}] ", "]
    }
    return $line
}

# The simulator's own counts of a transient (rusage traniter tranpoints trantime): iterations,
# timepoints and the analysis time in seconds, which is wall time, and the CPU seconds (user and
# system) of ngspice from the shell's times. A run without them is an error.
proc run_ngspice::run_counts {folder} {
    set channel [open [file join $folder ngspice.log] r]
    set text [read $channel]
    close $channel
    set counts [dict create]
    foreach {name pattern} {iterations {Transient iterations} timepoints {Transient timepoints}
            analysis_s {Transient analysis time}} {
        if {![regexp -line "^$pattern = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "no '$pattern' in $folder/ngspice.log"
        }
        dict set counts $name $value
    }
    dict set counts cpu_s [run_ngspice::cpu_seconds [file join $folder cpu_times.txt]]
    return $counts
}

# User plus system seconds of the children from the output of the shell's times builtin
proc run_ngspice::cpu_seconds {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set pattern {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$}
    if {[llength $lines] != 2 || ![regexp $pattern [string trim [lindex $lines 1]] -> um us sm ss]} {
        error "$path holds no times of the children: [join $lines { / }]"
    }
    return [format %.2f [expr {60 * $um + $us + 60 * $sm + $ss}]]
}

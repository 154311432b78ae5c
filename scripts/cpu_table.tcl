# CPU time of every simulator and flow tool run, sampled from /proc while a run of CI goes on, and
# summed per bench.
#   tclsh scripts/cpu_table.tcl sample FILE STOPFILE   samples every 2 s until STOPFILE exists
#   tclsh scripts/cpu_table.tcl table FILE             prints CPU minutes per bench, then per bench
#                                                      and corner
# A sample line is "pid ticks folder", where ticks is user plus system time in clock ticks.

namespace eval cpu {
    variable ticks_per_second 100
    variable commands {ngspice magic klayout netgen yosys iverilog vvp openroad openroad.bin yosys.bin klayout.bin}
}

# One line a process whose command is listed.
proc cpu::snapshot {} {
    variable commands
    set lines {}
    foreach dir [glob -nocomplain -directory /proc -types d {[0-9]*}] {
        if {[catch {
            set channel [open $dir/stat r]
            set stat [read $channel]
            close $channel
            set folder [file readlink $dir/cwd]
        }]} continue
        # The command name is in parentheses and may hold spaces, so fields are counted after it.
        if {![regexp {^(\d+) \((.*)\) (.*)$} $stat -> pid name rest]} continue
        if {$name ni $commands} continue
        set fields [split $rest " "]
        set ticks [expr {[lindex $fields 11] + [lindex $fields 12]}]
        lappend lines "$pid $ticks $name $folder"
    }
    return $lines
}

proc cpu::sample {path stopfile} {
    set channel [open $path a]
    while {![file exists $stopfile]} {
        foreach line [cpu::snapshot] {
            puts $channel $line
        }
        flush $channel
        after 2000
    }
    close $channel
}

# Bench of a run folder: the folder after spec/ (or faults/), under the configuration's own.
proc cpu::bench_of {folder} {
    if {[regexp {build/signoff/([^/]+)/spec/([^/]+)} $folder -> config bench]} {
        return "$config $bench"
    }
    if {[regexp {build/signoff/([^/]+)/faults?/([^/]+)} $folder -> config fault]} {
        return "$config fault $fault"
    }
    if {[regexp {build/signoff/([^/]+)/([^/]+)} $folder -> config check]} {
        return "$config $check"
    }
    return "other"
}

# Corner of a run folder under spec/BENCH/, or "" where the folder names none. Mismatch samples
# count with their corner.
proc cpu::corner_of {folder} {
    if {[regexp {build/signoff/[^/]+/(?:spec|faults?/[^/]+/spec)/[^/]+/([^/]+)} $folder -> corner]} {
        return [regsub {_sample_\d+$} $corner ""]
    }
    return ""
}

# Minutes per bench from sample lines, or per bench and corner with by_corner. Each process counts
# once, at its largest sample.
proc cpu::table {lines {by_corner 0}} {
    variable ticks_per_second
    set largest [dict create]
    set where [dict create]
    set index 0
    foreach line $lines {
        incr index
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\d+) (\d+) (\S+) (.+)$} $line -> pid ticks name folder]} {
            error "sample line $index is not understood: $line"
        }
        set key "$pid $name"
        if {![dict exists $largest $key] || $ticks > [dict get $largest $key]} {
            dict set largest $key $ticks
            dict set where $key $folder
        }
    }
    if {[dict size $largest] == 0} {
        error "no samples"
    }
    set minutes [dict create]
    dict for {key ticks} $largest {
        set bench [cpu::bench_of [dict get $where $key]]
        if {$by_corner} {
            set corner [cpu::corner_of [dict get $where $key]]
            set bench [string trim "$bench $corner"]
        }
        if {![dict exists $minutes $bench]} {
            dict set minutes $bench 0.0
        }
        dict set minutes $bench [expr {[dict get $minutes $bench] + $ticks / 60.0 / $ticks_per_second}]
    }
    return $minutes
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv mode path stopfile
    switch -- $mode {
        sample {
            cpu::sample $path $stopfile
        }
        table {
            set channel [open $path r]
            set lines [split [read $channel] \n]
            close $channel
            set minutes [cpu::table $lines]
            set total 0.0
            foreach bench [lsort [dict keys $minutes]] {
                puts [format "%-40s %7.2f" $bench [dict get $minutes $bench]]
                set total [expr {$total + [dict get $minutes $bench]}]
            }
            puts [format "%-40s %7.2f" total $total]
            puts ""
            set by_corner [cpu::table $lines 1]
            foreach bench [lsort [dict keys $by_corner]] {
                puts [format "%-40s %7.2f" $bench [dict get $by_corner $bench]]
            }
        }
        default {
            error "usage: cpu_table.tcl sample FILE STOPFILE | table FILE"
        }
    }
}

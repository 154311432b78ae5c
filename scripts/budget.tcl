# Spread of the precise-mode error by group of devices, from the sample logs of make budget.

namespace eval budget {
    variable config makotherm_budget
    variable corner tt
    variable figures {raw_err_room_c err_hot_c err_cold_c group_devices}
}

# The log that signoff sim leaves for one sample of a group's bench, under its output root
proc budget::log_path {root group sample} {
    variable config
    variable corner
    set bench model_budget_$group
    return [file join $root $config.sim.$bench spec $bench ${corner}_sample_$sample command.log]
}

# One sample's figures as a dict. Each figure must be printed once as a finite number, and the log
# must name its own group.
proc budget::read_log {path group} {
    variable figures
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^model_precise: mismatch in group (\S+) only} $text -> named]} {
        error "$path names no group"
    }
    if {$named ne $group} {
        error "$path is a run of group $named, not $group"
    }
    set values [dict create]
    foreach name $figures {
        set lines [regexp -all -inline -line "^$name = .*\$" $text]
        if {[llength $lines] != 1} {
            error "$path prints $name [llength $lines] times, it must print it once"
        }
        set value [string trim [string range [lindex $lines 0] [string length "$name = "] end]]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$path: $name is not a number: [lindex $lines 0]"
        }
        dict set values $name $value
    }
    return $values
}

# Sample standard deviation, as signoff's sigma
proc budget::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs 2 values or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# One row for each group: group, devices, samples and the sigma of the untrimmed error at 27 C and
# of the trimmed errors at 125 and -40 C.
proc budget::summary {root groups samples} {
    set rows {}
    foreach group $groups {
        set raw {}
        set hot {}
        set cold {}
        set devices {}
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set path [log_path $root $group $sample]
            if {![file exists $path]} {
                error "group $group has no log of sample $sample of $samples ($path)"
            }
            set values [read_log $path $group]
            lappend raw [dict get $values raw_err_room_c]
            lappend hot [dict get $values err_hot_c]
            lappend cold [dict get $values err_cold_c]
            lappend devices [dict get $values group_devices]
        }
        if {[llength [lsort -unique $devices]] != 1} {
            error "the samples of group $group hold different device counts: [lsort -unique $devices]"
        }
        lappend rows [list $group [lindex $devices 0] $samples [sigma $raw] [sigma $hot] [sigma $cold]]
    }
    return $rows
}

# Markdown table, with the root sum of squares of the groups as its last row
proc budget::table {rows} {
    set lines [list "| group | devices | samples | σ untrimmed, 27 C (C) | σ trimmed, 125 C (C) | σ trimmed, −40 C (C) |" \
        "|---|---|---|---|---|---|"]
    set squares {0.0 0.0 0.0}
    foreach row $rows {
        lassign $row group devices samples raw hot cold
        lappend lines [format "| %s | %d | %d | %.3f | %.3f | %.3f |" $group $devices $samples $raw $hot $cold]
        set squares [lmap square $squares value [list $raw $hot $cold] {expr {$square + $value ** 2}}]
    }
    lappend lines [format "| root sum of squares | | | %.3f | %.3f | %.3f |" {*}[lmap square $squares {expr {sqrt($square)}}]]
    return [join $lines \n]
}

# COMMAND LINE
# tclsh scripts/budget.tcl ROOT SAMPLES OUTPUT: ROOT is signoff's output folder (build/signoff)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] mismatch_group.tcl]
    if {[llength $argv] != 3 || ![string is integer -strict [lindex $argv 1]]} {
        puts stderr "usage: tclsh scripts/budget.tcl ROOT SAMPLES OUTPUT"
        exit 2
    }
    lassign $argv root samples output
    if {[catch {budget::summary $root $mismatch_group::names $samples} rows]} {
        puts stderr "budget: $rows"
        exit 1
    }
    set text "Precise-mode error by source: model_precise at $budget::corner with mismatch in one group of\
        devices at a time, $samples samples a group, sigma in C.\n\n[budget::table $rows]\n"
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts -nonewline $text
}
